# ORIVA build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/oriva.toml
BLOCKS := $(wildcard blocks/*.spice)

.PHONY: all build cosim stress test logic-bench reset-test signoff typical power-order crossings trim-range clean layout pump-stress pump-plot

all: build

build: cosim stress pump-stress

# Trim search RTL for d_cosim
cosim: build/cosim/oriva_cal.vvp build/cosim/oriva_cal_short.vvp

build/cosim/oriva_cal.vvp: rtl/oriva_cal.sv benches/cosim/oriva_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Shorter waits for the top testbench, which CI runs at every corner
build/cosim/oriva_cal_short.vvp: rtl/oriva_cal.sv benches/cosim/oriva_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Poriva_cal_cosim.START_WAIT=40 -Poriva_cal_cosim.BIT_WAIT=12 -o $@ $^

# Stress measures for every device of the top level
# Plan from the netlists that the top testbench simulates: the pump from its extraction,
# and the interface buffers from the kit's layout.
PUMP_NETLIST := build/extracted/pump.spice
BUFFER_NETLIST := build/extracted/sky130_fd_sc_hd__buf_2.spice
STRESS_NETLISTS := $(filter-out blocks/pump.spice,$(BLOCKS)) $(PUMP_NETLIST) $(BUFFER_NETLIST)

stress: build/stress/top.inc build/stress/top_saves.inc build/stress/cmpstress.inc

build/stress/top_saves.inc: build/stress/top.inc

build/stress/top.inc: scripts/stress.py $(STRESS_NETLISTS)
	$(PYTHON) scripts/stress.py plan --top oriva --instance xdut \
	  --nodes "vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready" \
	  --out $@ --saves build/stress/top_saves.inc $(STRESS_NETLISTS)

# The reduced bench around the comparator, planned from its own front-end cell
CMPSTRESS_NETLISTS := benches/cmpstress.sp blocks/bias.spice blocks/comp.spice blocks/tdac.spice blocks/gmctrl.spice blocks/divider.spice $(BUFFER_NETLIST)

build/stress/cmpstress.inc: scripts/stress.py $(CMPSTRESS_NETLISTS)
	$(PYTHON) scripts/stress.py plan --top cmpstress_front --instance xdut \
	  --nodes "vdda vdd18 0 vref vout ictl ib_drv cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready" \
	  --out $@ $(CMPSTRESS_NETLISTS)

$(BUFFER_NETLIST):
	$(SIGNOFF) extract $(CONFIG) sky130_fd_sc_hd__buf_2

# Logic testbenches in Icarus
logic-bench:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/oriva_cal_tb.vvp rtl/oriva_cal.sv benches/logic/oriva_cal_tb.sv
	vvp -n build/logic/oriva_cal_tb.vvp

reset-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/oriva_cal_reset_tb.vvp rtl/oriva_cal.sv benches/logic/oriva_cal_reset_tb.sv
	vvp -n build/logic/oriva_cal_reset_tb.vvp

test:
	$(PYTHON) -m pytest -v tests

signoff: build
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pump.toml

# Power-up and calibration at typical, with its results
typical: build
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# Late VDDA and late VDD18 at tt and ff_hot
power-order: build
	$(SIGNOFF) sim $(CONFIG) top --corner tt,ff_hot --at vdda_delay=200u --at tend=350u
	$(SIGNOFF) sim $(CONFIG) top --corner tt,ff_hot --at vdd18_delay=200u --at tend=350u

# Each block's shortest bench at the crossings, outside CI
CROSSING_CORES ?= 2
crossings: build
	$(PYTHON) scripts/crossings.py -j $(CROSSING_CORES)

# Model's trim range at the slow crossings, outside CI
trim-range: build
	$(PYTHON) model/trim_range.py -j $(CROSSING_CORES)

# Pump layout from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pump.gds

build/layout/pump.gds: layout/pump.tcl
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pump.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep -q "pump: wrote" build/layout.log || (tail -20 build/layout.log; exit 1)
	@echo "layout: build/layout/pump.gds"

# Picture of the pump layout for the notes
LAYOUT_PYTHON ?= $(PYTHON_EXE)

pump-plot: build/layout/pump.gds
	$(LAYOUT_PYTHON) layout/plot_pump.py build/layout/pump.gds doc/pump_layout.png

# Stress measures for the extracted pumps of the pumpstress testbench
pump-stress: build/stress/pumpstress.inc

build/extracted/pump.spice: build/layout/pump.gds blocks/pump.spice signoff/pump.toml
	$(SIGNOFF) extract signoff/pump.toml pump

build/stress/pumpstress.inc: scripts/stress.py benches/pumpstress.sp build/extracted/pump.spice
	$(PYTHON) scripts/stress.py plan --top pumpstress_trio --instance xdut \
	  --out $@ benches/pumpstress.sp build/extracted/pump.spice

clean:
	rm -rf build
