# ORIVA loop and calibration model

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import integrate, linalg, optimize

VREF = 1.200
TARGET = 8.00
STAGES = 9

SEARCH_RTL = Path(__file__).resolve().parent.parent / "rtl" / "oriva_cal.sv"


def search_waits(text):
    """(START_WAIT, BIT_WAIT), the parameter defaults of the search RTL's source text."""
    waits = []
    for name in ("START_WAIT", "BIT_WAIT"):
        found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if len(found) != 1:
            raise ValueError(f"the search RTL sets {name} {len(found)} times, not once")
        waits.append(int(found[0]))
    return tuple(waits)


# Calibration sequence of the search RTL at the product's clock
CAL_CLOCK = 1e6
SYNC_CYCLES = 2
START_WAIT, BIT_WAIT = search_waits(SEARCH_RTL.read_text())
RESET_CODE = 0b01100
CODES = 32


def output_resistance(stages, clock, capacitance):
    """Dickson pump output resistance R_o = N / (f C)."""
    return stages / (clock * capacitance)


def pump_gain(load, stages, clock, capacitance):
    """dV/df of the pump output at a fixed load, I_L N / (f^2 C).

    Equation (2) of "On-Chip Charge-Pump with Continuous Frequency Regulation for Precision
    High-Voltage Generation" gives the same slope for the drop across R_o, with a minus sign.
    The output rises with the clock, so this gain is positive.
    """
    return load * stages / (clock**2 * capacitance)


def settled_clock(load, stages, capacitance, drop):
    """Clock at which the pump holds its load with a drop of V_oc - vpump, N I_L / (C dV)."""
    return stages * load / (capacitance * drop)


def step_response(num, den, times):
    """Unit step response of num/den (den[0] = 1) on evenly spaced times, exact for the held step."""
    order = len(den) - 1
    num = np.concatenate([np.zeros(len(den) - len(num)), num])

    # Controllable canonical form
    a = np.zeros((order, order))
    a[0] = -den[1:]
    a[1:, :-1] = np.eye(order - 1)
    c = num[1:] - num[0] * den[1:]

    # Discretise the state and the step input together
    block = np.zeros((order + 1, order + 1))
    block[:order, :order] = a
    block[0, order] = 1.0
    transition = linalg.expm(block * (times[1] - times[0]))
    a_step, b_step = transition[:order, :order], transition[:order, order]

    # March the state
    state = np.zeros(order)
    response = np.empty(len(times))
    for k in range(len(times)):
        response[k] = c @ state + num[0]
        state = a_step @ state + b_step
    return response


def delay_polynomials(delay):
    """Second-order Pade form of exp(-s T)."""
    return np.array([delay**2 / 12, -delay / 2, 1.0]), np.array([delay**2 / 12, delay / 2, 1.0])


@dataclass
class Pump:
    """Thevenin source V_oc behind R_o = N / (f C), characterised at a few clocks.

    The effective stage capacitance C and V_oc are taken at each clock, interpolated
    linearly between them and extrapolated by half the outer spans beyond the first and
    last clock (never below half the first clock), and held beyond that.
    """

    clocks: tuple
    open_circuit: tuple
    capacitance: tuple
    drive_slope: float = 0.0
    stages: int = STAGES

    @classmethod
    def from_held_outputs(cls, clocks, near, low, near_level=8.72, low_level=7.72, drive=None, stages=STAGES):
        """Build from the currents of pumps held at two output levels at each clock.

        drive, if given, is (rail step, current at the first clock and the near level with
        the driver rail raised by that step), for dV_oc / dvdrv.
        """
        open_circuit, capacitance = [], []
        for clock, current_near, current_low in zip(clocks, near, low):
            resistance = (near_level - low_level) / (current_low - current_near)
            if not resistance > 0:
                raise ValueError(f"pump at {clock / 1e6:g} MHz gives no positive output resistance")
            open_circuit.append(near_level + current_near * resistance)
            capacitance.append(stages / (clock * resistance))
        drive_slope = 0.0
        if drive is not None:
            step, current = drive
            drive_slope = (current - near[0]) * stages / (clocks[0] * capacitance[0]) / step
        return cls(tuple(clocks), tuple(open_circuit), tuple(capacitance), drive_slope, stages)

    def __post_init__(self):
        if len(self.clocks) < 2 or np.any(np.diff(self.clocks) <= 0):
            raise ValueError("pump clocks must be two or more, rising")

    def reach(self):
        """Clocks between which C and V_oc follow their lines."""
        clocks = self.clocks
        return (max(clocks[0] - 0.5 * (clocks[1] - clocks[0]), 0.5 * clocks[0]),
                clocks[-1] + 0.5 * (clocks[-1] - clocks[-2]))

    def _at(self, values, clock):
        clocks = self.clocks
        clock = min(max(clock, self.reach()[0]), self.reach()[1])
        k = min(max(int(np.searchsorted(clocks, clock)) - 1, 0), len(clocks) - 2)
        return values[k] + (clock - clocks[k]) / (clocks[k + 1] - clocks[k]) * (values[k + 1] - values[k])

    def stage_capacitance(self, clock):
        return self._at(self.capacitance, clock)

    def open_circuit_voltage(self, clock, shift=0.0):
        return self._at(self.open_circuit, clock) + shift

    def resistance(self, clock):
        return output_resistance(self.stages, clock, self.stage_capacitance(clock))

    def output(self, clock, load, shift=0.0):
        return self.open_circuit_voltage(clock, shift) - load * self.resistance(clock)

    def current(self, clock, vpump, shift=0.0):
        if clock <= 0:
            return 0.0
        return max((self.open_circuit_voltage(clock, shift) - vpump) / self.resistance(clock), 0.0)

    def clock_for(self, load, vpump, shift=0.0, highest=1e9):
        """Clock that holds vpump at this load, or inf where no clock can."""
        if load <= 0:
            return 0.0
        if self.output(highest, load, shift) <= vpump:
            return math.inf

        # Where C and V_oc are held, the clock follows N I_L / (C dV)
        slow = self.reach()[0]
        below = settled_clock(load, self.stages, self.stage_capacitance(slow),
                              self.open_circuit_voltage(slow, shift) - vpump)
        if 0 < below <= slow:
            return below
        return optimize.brentq(lambda clock: self.output(clock, load, shift) - vpump, slow, highest, xtol=1e-3)

    def gain(self, clock, load):
        """dV/df at this clock and load, including the clock dependence of C and V_oc."""
        step = 1e-4 * clock
        return (self.output(clock + step, load) - self.output(clock - step, load)) / (2 * step)


@dataclass
class Filter:
    """Reservoir C_o at vpump, R_f, C_f at VOUT, and the load at VOUT."""

    reservoir: float
    resistor: float
    output: float
    conductance: float
    fixed_load: float = 0.0

    def load(self, vout):
        return self.conductance * vout + self.fixed_load

    def pump_side(self, vout):
        return vout + self.resistor * self.load(vout)


@dataclass
class Divider:
    """Ratio at 8 V, and the small-signal transfer from VOUT to vfb at a set of frequencies.

    Between the points the transfer is interpolated in magnitude and phase against log
    frequency. Below the first point the phase falls in proportion to frequency.
    """

    ratio: float
    frequencies: tuple
    transfers: tuple

    def transfer(self, omega):
        """Complex transfer at angular frequency omega (scalar or array)."""
        omega = np.atleast_1d(np.asarray(omega, dtype=float))
        frequencies = np.asarray(self.frequencies)
        points = np.array([complex(re, im) for re, im in self.transfers])
        magnitude = np.log(np.abs(points))
        phase = np.unwrap(np.angle(points))
        frequency = omega / (2 * math.pi)
        above = np.log(np.maximum(frequency, frequencies[0]))
        result_magnitude = np.interp(above, np.log(frequencies), magnitude)
        result_phase = np.interp(above, np.log(frequencies), phase)
        low = frequency < frequencies[0]
        result_phase[low] = phase[0] * frequency[low] / frequencies[0]
        return np.exp(result_magnitude + 1j * result_phase)

    def small_signal(self):
        return abs(self.transfer(0.0)[0])

    def lag(self, omega):
        """Time constant of the single pole with the divider's phase at omega."""
        phase = np.angle(self.transfer(omega)[0])
        return max(math.tan(-phase), 0.0) / omega


@dataclass
class Controller:
    """Degenerated pair: Gm (VREF - vfb) plus its offset current, within its limits."""

    gm: float
    offset: float
    highest: float
    lowest: float

    def current(self, vfb, vref=VREF):
        return min(max(self.offset + self.gm * (vref - vfb), self.lowest), self.highest)


@dataclass
class Dac:
    """Offset cells, five binary bits, the half-LSB round cell, all from VREF / R_u."""

    offset: float
    bits: tuple
    round: float
    vref_slope: float
    reset_current: float

    def current(self, code, done, vref=VREF):
        total = self.offset + sum(unit for k, unit in enumerate(self.bits) if code >> k & 1)
        total += self.round if done else 0.0
        return total * (1 + self.vref_sensitivity() * (vref - VREF) / VREF)

    def vref_sensitivity(self):
        """Relative change of the DAC current over the relative change of VREF."""
        return self.vref_slope * VREF / self.reset_current


@dataclass
class Vco:
    """Frequency against control current, piecewise linear between measured points."""

    currents: tuple
    frequencies: tuple
    input_conductance: float
    input_capacitance: float

    def __post_init__(self):
        if np.any(np.diff(self.currents) <= 0) or np.any(np.diff(self.frequencies) <= 0):
            raise ValueError("VCO points must rise with current")

    def _line(self, x_points, y_points, x):
        x_points, y_points = np.asarray(x_points), np.asarray(y_points)
        if x < x_points[0]:
            slope = (y_points[1] - y_points[0]) / (x_points[1] - x_points[0])
            return y_points[0] + slope * (x - x_points[0])
        if x > x_points[-1]:
            slope = (y_points[-1] - y_points[-2]) / (x_points[-1] - x_points[-2])
            return y_points[-1] + slope * (x - x_points[-1])
        return float(np.interp(x, x_points, y_points))

    def frequency(self, current):
        return max(self._line(self.currents, self.frequencies, current), 0.0)

    def current_for(self, frequency):
        if math.isinf(frequency):
            return math.inf
        return self._line(self.frequencies, self.currents, frequency)

    def slope(self, current):
        step = 1e-9
        return (self.frequency(current + step) - self.frequency(current - step)) / (2 * step)

    def input_pole(self):
        return self.input_conductance / self.input_capacitance


@dataclass
class Comparator:
    """Decides 'above' when vfb - VREF exceeds its offset."""

    offset: float

    def above(self, vfb, vref=VREF):
        return vfb - vref > self.offset


@dataclass
class OperatingPoint:
    code: int
    done: bool
    vout: float
    vpump: float
    vfb: float
    load: float
    clock: float
    current: float


@dataclass
class Loop:
    """Small-signal loop at an operating point."""

    point: OperatingPoint
    pump_resistance: float
    pump_gain: float
    pump_transconductance: float
    kcv: float
    gain: float
    crossover: float
    phase_margin: float
    dominant_pole: float
    filter_pole: float
    reference_gain: float
    overshoot: float
    poles: list = field(default_factory=list)


@dataclass
class Calibration:
    record: list
    final_code: int
    decisions: list
    settled: OperatingPoint
    untrimmed: OperatingPoint
    vout_after: float


BLOCKS = ("pump", "filter", "divider", "controller", "dac", "vco", "comparator")


class Oriva:
    """The regulation loop and the start-up calibration."""

    def __init__(self, pump, filter, divider, controller, dac, vco, comparator, drive_reference=0.0,
                 vref=VREF, target=TARGET):
        self.pump = pump
        self.filter = filter
        self.divider = divider
        self.controller = controller
        self.dac = dac
        self.vco = vco
        self.comparator = comparator
        self.drive_reference = drive_reference
        self.vref = vref
        self.target = target

    def parameters(self):
        blocks = {name: asdict(getattr(self, name)) for name in BLOCKS}
        blocks["drive_reference"] = self.drive_reference
        return blocks

    @classmethod
    def from_parameters(cls, blocks):
        """Rebuild a model from what parameters() gave."""
        kinds = dict(zip(BLOCKS, (Pump, Filter, Divider, Controller, Dac, Vco, Comparator)))
        built = {}
        for name, kind in kinds.items():
            fields = {key: tuple(tuple(item) if isinstance(item, list) else item for item in value)
                      if isinstance(value, list) else value for key, value in blocks[name].items()}
            built[name] = kind(**fields)
        return cls(**built, drive_reference=blocks["drive_reference"])

    # Static loop
    def shift(self, vref):
        """Change of the pump's V_oc, because the driver rail follows VREF while it regulates."""
        return self.pump.drive_slope * self.drive_reference * (vref - self.vref)

    def supplied(self, vout, code, done, vref=None):
        vref = self.vref if vref is None else vref
        return self.dac.current(code, done, vref) + self.controller.current(self.divider.ratio * vout, vref)

    def required(self, vout, vref=None):
        vref = self.vref if vref is None else vref
        load = self.filter.load(vout)
        clock = self.pump.clock_for(load, self.filter.pump_side(vout), self.shift(vref))
        return self.vco.current_for(clock)

    def settle(self, code, done, vref=None):
        """Operating point where the current that the controller and DAC give runs the pump at its load."""
        vref = self.vref if vref is None else vref

        def balance(vout):
            need = self.required(vout, vref)
            return self.supplied(vout, code, done, vref) - (need if math.isfinite(need) else 1.0)

        # Highest output that the pump could reach at any clock
        top = max(self.pump.open_circuit) + self.shift(vref)
        highest = (top - self.filter.resistor * self.filter.fixed_load) / (
            1 + self.filter.resistor * self.filter.conductance)
        vout = optimize.brentq(balance, 1e-3, highest * (1 - 1e-9), xtol=1e-9)
        load = self.filter.load(vout)
        vpump = self.filter.pump_side(vout)
        clock = self.pump.clock_for(load, vpump, self.shift(vref))
        return OperatingPoint(code, bool(done), vout, vpump, self.divider.ratio * vout, load, clock,
                              self.supplied(vout, code, done, vref))

    def step_size(self, code, done=True):
        """Output step from this code to the next."""
        upper = min(code + 1, CODES - 1)
        return self.settle(upper, done).vout - self.settle(upper - 1, done).vout

    # Small-signal loop
    def loop(self, point):
        """Loop gain, crossover, margin and the reference step at an operating point.

        The loop is gm, the VCO slope and its input pole, half a pump period of delay, the
        pump as a Norton source into C_o, R_f and C_f with the load, and the divider.
        """
        f, vpump, load = point.clock, point.vpump, point.load
        filt = self.filter
        r_o = self.pump.resistance(f)
        step = 1e-4 * f
        transconductance = (self.pump.current(f + step, vpump) - self.pump.current(f - step, vpump)) / (2 * step)
        gm = self.controller.gm
        kico = self.vco.slope(point.current)
        delay = 0.5 / f
        vco_pole = self.vco.input_pole()

        # Norton current at vpump to VOUT
        g1 = 1 / r_o + 1 / filt.resistor
        g2 = 1 / filt.resistor + filt.conductance
        current_den = np.polysub(np.polymul([filt.reservoir, g1], [filt.output, g2]), [1 / filt.resistor**2])
        current_num = np.array([1 / filt.resistor])

        def forward(omega):
            s = 1j * omega
            return (gm * kico * transconductance * np.polyval(current_num, s) / np.polyval(current_den, s)
                    / (1 + s / vco_pole) * np.exp(-s * delay))

        def loop_at(omega):
            return forward(omega) * self.divider.transfer(omega)

        gain = abs(loop_at(1e-3)[0])
        omegas = np.logspace(1, 10, 3000)
        magnitude = np.abs(loop_at(omegas))
        above = np.nonzero(magnitude >= 1)[0]
        if gain < 1 or len(above) == 0:
            crossover, margin = 0.0, 180.0
        else:
            last = above[-1]
            crossover = optimize.brentq(lambda w: abs(loop_at(w)[0]) - 1, omegas[last], omegas[last + 1])
            sweep = np.logspace(1, math.log10(crossover), 600)
            margin = 180 + math.degrees(np.unwrap(np.angle(loop_at(sweep)))[-1])

        # Reference to VOUT: the controller, the DAC's share of VREF and the driver rail
        reference_current = gm + self.dac.current(point.code, point.done) * self.dac.vref_sensitivity() / self.vref
        rail = self.pump.drive_slope * self.drive_reference / r_o
        s0 = 1e-3j
        open_current = np.polyval(current_num, s0) / np.polyval(current_den, s0)
        reference_gain = abs((reference_current * kico * transconductance + rail) * open_current
                             / (1 + loop_at(1e-3)[0]))

        # Step response with the divider as the single pole of its phase at crossover
        lag = self.divider.lag(crossover) if crossover > 0 else 0.0
        delay_num, delay_den = delay_polynomials(delay)
        beta = self.divider.small_signal()
        vco_den = np.array([1 / vco_pole, 1.0])
        chain_num = np.polymul([gm * kico * transconductance], np.polymul(current_num, delay_num))
        chain_den = np.polymul(np.polymul(current_den, vco_den), delay_den)
        divider_den = np.array([lag, 1.0])
        closed_den = np.polyadd(np.polymul(chain_den, divider_den), beta * chain_num)
        # VREF enters through the controller and DAC ahead of the VCO, and through the rail at vpump
        through_controller = np.polymul(chain_num, divider_den) * (reference_current / gm)
        through_rail = np.polymul(np.polymul(current_num, np.polymul(vco_den, delay_den)), divider_den) * rail
        reference_num = np.polyadd(through_controller, through_rail)
        # Time in units of 1/w, so that the polynomials stay well scaled
        unit = crossover if crossover > 0 else 1 / 400e-6
        scaled_num = reference_num * unit ** np.arange(len(reference_num) - 1, -1, -1)
        scaled_den = closed_den * unit ** np.arange(len(closed_den) - 1, -1, -1)
        while abs(scaled_num[0]) < 1e-12 * np.abs(scaled_num).max():
            scaled_num = scaled_num[1:]
        times = np.linspace(0, 40, 4000)
        response = step_response(scaled_num / scaled_den[0], scaled_den / scaled_den[0], times)
        final = reference_num[-1] / closed_den[-1]
        overshoot = max(0.0, (response.max() / final - 1) * 100)
        poles = sorted(np.roots(closed_den), key=abs)

        plant_poles = sorted(-np.roots(current_den).real)
        return Loop(point, r_o, self.pump.gain(f, load), transconductance, gm * kico, gain, crossover / (2 * math.pi),
                    margin, plant_poles[0] / (2 * math.pi), plant_poles[-1] / (2 * math.pi), reference_gain,
                    overshoot, [complex(p) for p in poles])

    # Start-up and calibration
    def _derivative(self, code, done):
        filt = self.filter

        def derivative(_time, state):
            vpump, vout = state
            clock = self.vco.frequency(self.supplied(vout, code, done))
            pumped = self.pump.current(clock, vpump)
            through = (vpump - vout) / filt.resistor
            return [(pumped - through) / filt.reservoir, (through - filt.load(vout)) / filt.output]

        return derivative

    def _run(self, state, start, stop, code, done, record, label, points=8):
        solution = integrate.solve_ivp(self._derivative(code, done), (start, stop), state, method="LSODA",
                                       rtol=1e-9, atol=1e-9, dense_output=True)
        if not solution.success:
            raise RuntimeError(f"start-up record failed: {solution.message}")
        for time in np.linspace(start, stop, points)[1:]:
            vpump, vout = solution.sol(time)
            clock = self.vco.frequency(self.supplied(vout, code, done))
            record.append((time, label, code, int(done), vpump, vout, self.divider.ratio * vout, clock, ""))
        return list(solution.y[:, -1])

    def calibrate(self, clock=CAL_CLOCK, after=200e-6):
        """Power-up, the start wait at the reset code, five bit trials, then DONE and the round cell."""
        period = 1 / clock
        record = [(0.0, "release", RESET_CODE, 0, 0.0, 0.0, 0.0, 0.0, "")]
        state = [0.0, 0.0]
        time = (SYNC_CYCLES + START_WAIT) * period
        state = self._run(state, 0.0, time, RESET_CODE, False, record, "start wait", points=33)

        code, decisions = 0, []
        for bit in range(4, -1, -1):
            code |= 1 << bit
            strobe = time + BIT_WAIT * period
            state = self._run(state, time, strobe, code, False, record, f"trial bit {bit}")
            vfb = self.divider.ratio * state[1]
            above = bool(self.comparator.above(vfb, self.vref))
            decisions.append((bit, code, float(vfb), above))
            record.append((strobe, "strobe", code, 0, state[0], state[1], vfb,
                           self.vco.frequency(self.supplied(state[1], code, False)), "above" if above else "below"))
            time = strobe + period
            state = self._run(state, strobe, time, code, False, record, "decide", points=2)
            if above:
                code &= ~(1 << bit)

        state = self._run(state, time, time + after, code, True, record, "done", points=21)
        return Calibration(record, code, decisions, self.settle(code, True), self.settle(RESET_CODE, False), state[1])
