Output noise
============

The output noise of ORIVA is an estimate from ``.noise``. ngspice has no periodic noise analysis and its devices are silent in transient, so the ``noise`` testbench linearises the loop at its settled point and replaces the two clocked parts, the pump and the VCO's ring, with a linear stand-in. Every other block is its schematic, with the kit's device and resistor noise: bias, controller, trim DAC at the corner's code with DONE high, comparator with its strobe idle, driver regulator, filter and divider. The figure is the integrated noise at VOUT from 10 Hz to 10 kHz.

You run it with ``signoff sim signoff/oriva.toml noise --corner tt``. It takes about 30 s.

Model of the estimate
---------------------

The pump is a Thevenin source of (VDDA - V_d) + N (alpha vdrv - V_d) behind R_o = N/(f C), written as a current (V_oc - vpump) f C/N into vpump. Linearised, this is the pump gain (V_oc - vpump) C/N from clock frequency to current beside R_o. The drivers draw N times the pump current from vdrv plus 0.6 pF charged every period, so the regulator sees its load and its own noise reaches V_oc with a gain of N alpha.

The clock frequency is a straight line in the VCO input voltage. The testbench finds it in two steps. A first operating point with a guessed line gives the control current. A copy of the VCO is then run for 1.35 us at 8 % below and above that current, and the line through the two measured points replaces the guess before the final operating point. The run stops with an error if the settled input voltage falls outside the two points or VOUT outside 7 to 9 V. The real VCO stays in the circuit at its balanced operating point, so the controller and the DAC see its input diode, and the diode's noise reaches the clock through the line.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Reason
   * - N, C
     - 9, 1.0 pF
     - the pump schematic
   * - alpha
     - 0.92
     - 1 pF stage capacitor against about 90 fF of diode, well switch and wiring on each node
   * - V_d
     - 1.0 V
     - diode drop at tt
   * - Driver charge
     - 0.6 pF at vdrv every period
     - bottom-plate and driver switching, about 20 uA at 11 MHz
   * - Pump noise
     - 4kT/R_o across R_o
     - each stage is a switched capacitor, whose sampled kT/C noise below the clock is that of a resistor 1/(f C); a diode that ends its transfer in weak inversion leaves about kT/2C, so this is the larger size
   * - Ring tail noise
     - half the power of the VCO input diode's noise
     - each of the four tails is one unit like the two of the input diode, and the clock follows their mean current
   * - res_xhigh_po noise
     - 4kT/R current across each divider leg, the filter's 16 MOhm bias string and the VCO's 2.2 MOhm leak
     - the kit's model of this resistor makes no noise in this ngspice (see the checks)

The divider legs take their resistance from the operating point (3.40 and 0.60 MOhm). Each noise current comes from a resistor shorted by a 0 V source and is copied into the circuit by a current-controlled source, so it adds no load. The supplies and VREF are noiseless bench sources, and VREF keeps its 10 kOhm source resistance with its noise.

Left out of the estimate: the noise of the ring's loads and replica and of the clock edges (jitter), the noise of the middle-plate ties of the filter and the divider, which reaches VOUT only through the stacked capacitors, and any supply noise.

Fully-on switches
~~~~~~~~~~~~~~~~~

The kit's nfet_g5v0d10v5 gives a negative thermal noise when it is fully on at a few millivolts of Vds. In this testbench such devices are the DAC's bit, offset and round switches in series with the unit sources into ictl, the pull-downs of the DAC's level shifters, and one device of the bias block's ready path. The testbench adds up their thermal entries from the per-device totals, prints the sum (``switch_uv2``) and leaves it out of the figure. At tt the sum is 1.7e-6 uV2, against 4e4 uV2 for the whole output, because every switch sits in series with a high-impedance source. Only the two level-shifter pull-downs with no current gave negative entries (-1.3e-12 uV2 each).

Checks
------

The ``kitnoise`` testbench (``signoff sim signoff/oriva.toml kitnoise --corner tt``) puts each resistor in series with a silent 100 kOhm and reads the tap from 1 kHz to 2 kHz.

.. list-table::
   :header-rows: 1

   * - Device under test
     - Noise at the tap
   * - plain 100 kOhm
     - 20.36 nV/rtHz
   * - res_high_po, 100 kOhm
     - 20.35 nV/rtHz
   * - res_xhigh_po, 100 kOhm (divider unit)
     - 0.75 nV/rtHz, from its heads only
   * - nfet_g5v0d10v5 fully on at 3 uA, thermal entry
     - -31.7 nV2/Hz, and the total is negative

res_high_po makes thermal noise, and so did res_high_po_0p35 (the pump's plate ties) in a first check of the same kind outside the testbench. The body of res_xhigh_po is a voltage-dependent resistor, which ngspice turns into a behavioural source without noise, so the testbench adds its noise as described above. Neither poly resistor shows flicker noise in these models. In that first check a ``.noise`` run through the fully-on switch alone gave a NaN density above 100 Hz, where the negative thermal term outweighs the flicker noise.

Results
-------

Run: ``signoff sim signoff/oriva.toml noise --corner tt -j 1`` (schematic, tt, no pump in the netlist, code 12), with the DAC reference from the Vbe / R loop (bias note).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Output noise, 10 Hz to 10 kHz (stretch limit 300 uV rms)
     - 190.4 uV rms
   * - ngspice's integral before the two corrections
     - 179.5 uV rms
   * - Ring tail noise added
     - 63.3 uV rms
   * - VOUT, settled in the stand-in (code 12)
     - 8.063 V
   * - Control current, clock
     - 6.89 uA, 11.16 MHz
   * - VCO slope on the copy
     - 1.605 MHz/uA
   * - R_o at the settled clock
     - 0.806 MOhm
   * - VREF to VOUT gain at 10 Hz and 10 kHz
     - 6.95, 6.91

The VREF gain is flat up to 10 kHz, so the whole band lies within the loop's bandwidth, and the output carries the noise referred to vfb multiplied by about 1/beta. The VREF gain is above 1/beta (6.67) because VREF also sets the driver rail; the DAC's currents no longer follow it.

.. list-table::
   :header-rows: 1

   * - Source (share of ngspice's integral, before the DAC reference came from the Vbe / R loop)
     - Share
   * - Controller, mostly the flicker noise of its NMOS mirror (30 %)
     - 37.5 %
   * - VCO input diode, flicker
     - 21.9 %
   * - Bias block, mostly the NMOS reference and the DAC bias sinks
     - 21.1 %
   * - Driver regulator input pair, through vdrv into V_oc
     - 10.1 %
   * - Divider (res_xhigh_po, added)
     - 8.1 %
   * - Controller degeneration, VREF source resistance, DAC
     - 0.9 %
   * - Pump
     - below 0.01 %

A run with a weaker pump in the stand-in (alpha 0.85 and V_d 1.25 V, ``--at pump_alpha=0.85 --at pump_vd=1.25``) settles at 7.72 V with a 17.9 MHz clock and gives 236.7 uV rms, so the figure moves by under a fifth when the pump's open-circuit voltage falls by 2.8 V.

The settled clock of the stand-in, 11.16 MHz, lies 10 % below the 12.35 MHz of the ripple testbench on the extracted pump at tt, and its VOUT lies 62 mV above the step testbench's settled level at tt (8.001 V), because alpha and V_d are estimates and the stand-in has no wiring capacitance. The weaker-pump run was made before the DAC reference followed temperature. Only tt was run.
