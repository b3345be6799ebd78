# ORIVA build and checks

VENV := build/venv
PYTHON ?= $(CURDIR)/$(VENV)/bin/python3
PYTHON_MODULES := pytest numpy scipy matplotlib
SIGNOFF ?= signoff
CONFIG := signoff/oriva.toml
BLOCKS := $(wildcard blocks/*.spice)

.PHONY: all venv build cosim stress test logic-bench reset-test signoff typical power-order crossings load-sweep loop-snapshot cal-snapshot loop-snapshot-refresh drift-snapshot curves trim-range clean layout pump-stress pump-plot

all: build

# Python environment, first on the path of every recipe
# Signoff's command benches and post scripts call python3 by name, so they find it there too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check --requirement requirements.txt
	for module in $(PYTHON_MODULES); do \
	  $(VENV)/bin/python3 -c "import $$module" || { echo "venv: $$module does not import"; exit 1; }; \
	done
	touch $@

build: venv cosim stress pump-stress

# Trim search RTL for d_cosim
# The calibration testbench starts from the loop settled at the reset code, which the power-up
# testbench shows at the end of the product's start wait, so its build waits 4 cycles instead.
CAL_QUICK_START_WAIT := 4

cosim: build/cosim/oriva_cal.vvp build/cosim/oriva_cal_quick_start.vvp build/cosim/oriva_cal_short.vvp

build/cosim/oriva_cal.vvp: rtl/oriva_cal.sv benches/cosim/oriva_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

build/cosim/oriva_cal_quick_start.vvp: rtl/oriva_cal.sv benches/cosim/oriva_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DCAL_START_WAIT=$(CAL_QUICK_START_WAIT) -o $@ $^

# The comparator stress testbench steps VOUT between decisions 13 cycles apart
build/cosim/oriva_cal_short.vvp: rtl/oriva_cal.sv benches/cosim/oriva_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DCAL_START_WAIT=40 -DCAL_BIT_WAIT=12 -o $@ $^

# Stress measures for every device of the top level
# Plan from the netlists that the top testbench simulates: the pump from its extraction,
# and the interface buffers from the kit's layout.
PUMP_NETLIST := build/extracted/pump.spice
BUFFER_NETLIST := build/extracted/sky130_fd_sc_hd__buf_2.spice
STRESS_NETLISTS := $(filter-out blocks/pump.spice,$(BLOCKS)) $(PUMP_NETLIST) $(BUFFER_NETLIST)
TOP_NODES := vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready

stress: build/stress/top.inc build/stress/top_saves.inc build/stress/ripple.inc build/stress/front.inc build/stress/front_saves.inc

build/stress/top_saves.inc: build/stress/top.inc

build/stress/top.inc: scripts/stress.py $(STRESS_NETLISTS) | $(VENV)/done
	$(PYTHON) scripts/stress.py plan --top oriva --instance xdut \
	  --nodes "$(TOP_NODES)" \
	  --out $@ --saves build/stress/top_saves.inc $(STRESS_NETLISTS)

# The ripple testbench runs the same top cell settled, so only its settled stretch differs
build/stress/ripple_saves.inc: build/stress/ripple.inc

build/stress/ripple.inc: scripts/stress.py $(STRESS_NETLISTS) | $(VENV)/done
	$(PYTHON) scripts/stress.py plan --top oriva --instance xdut --settled 4u \
	  --nodes "$(TOP_NODES)" \
	  --out $@ --saves build/stress/ripple_saves.inc $(STRESS_NETLISTS)

# The reduced benches around the comparator and the interface buffers, planned from their
# shared front-end cell
FRONT_NETLISTS := benches/front_circuit.inc blocks/bias.spice blocks/comp.spice blocks/tdac.spice blocks/gmctrl.spice blocks/divider.spice $(BUFFER_NETLIST)
FRONT_NODES := vdda vdd18 0 vref vout ictl ib_drv cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready

# One plan serves both; the interface bench runs at a fixed 2 ps step, so it saves only what the
# measures read
build/stress/front_saves.inc: build/stress/front.inc

build/stress/front.inc: scripts/stress.py $(FRONT_NETLISTS) | $(VENV)/done
	$(PYTHON) scripts/stress.py plan --top oriva_front --instance xdut \
	  --nodes "$(FRONT_NODES)" --out $@ --saves build/stress/front_saves.inc $(FRONT_NETLISTS)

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

test: venv
	$(PYTHON) -m pytest -v tests

signoff: build
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/pump.toml

# Power-up through the start wait and calibration at typical, with their results
typical: build
	$(SIGNOFF) sim $(CONFIG) topup --corner tt
	$(SIGNOFF) sim $(CONFIG) top --corner tt

# Late VDDA and late VDD18 at tt and ff_hot, through the start wait
power-order: build
	$(SIGNOFF) sim $(CONFIG) topup --corner tt,ff_hot --at vdda_delay=200u --at tend=342u
	$(SIGNOFF) sim $(CONFIG) topup --corner tt,ff_hot --at vdd18_delay=200u --at tend=342u

# Each block's shortest bench at the crossings, outside CI
CROSSING_CORES ?= 2
crossings: build
	$(PYTHON) scripts/crossings.py -j $(CROSSING_CORES)

# Settled start of the loop testbenches, outside CI
# Each corner runs from the present snapshot until it settles again, and the last point is kept.
SNAPSHOT_CORNERS := tt ss_cold ff_hot
loop-snapshot: build
	for corner in $(SNAPSHOT_CORNERS); do \
	  $(SIGNOFF) sim benches/snapshot/snapshot.toml loopsnap --corner $$corner -j 1 --out build/snapshot/$$corner & \
	done; wait
	$(PYTHON) scripts/loop_snapshot.py --out benches/loop_snapshot.inc \
	  $(foreach corner,$(SNAPSHOT_CORNERS),--$(corner) build/snapshot/$(corner)/spec/loopsnap/$(corner)/snapshot.raw)

# Settled start of the calibration testbench, outside CI
# The loop runs at the reset code 01100 with DONE low from the loop snapshot for 150 us.
CAL_SNAPSHOT_AT := --at code=12 --at done_level=0 --at settle=150u
CAL_SNAPSHOT_RUN := code_12.0_done_level_0.0_settle_150u
cal-snapshot: build
	for corner in $(SNAPSHOT_CORNERS); do \
	  $(SIGNOFF) sim benches/snapshot/snapshot.toml loopsnap --corner $$corner $(CAL_SNAPSHOT_AT) -j 1 --out build/snapshot/cal_$$corner & \
	done; wait
	$(PYTHON) scripts/loop_snapshot.py --out benches/cal_snapshot.inc \
	  --what "the calibration testbench, at the reset code with DONE low" --target cal-snapshot \
	  $(foreach corner,$(SNAPSHOT_CORNERS),--$(corner) build/snapshot/cal_$(corner)/spec/loopsnap/$(corner)_$(CAL_SNAPSHOT_RUN)/snapshot.raw)

# The loop snapshot again after a small change of the circuit, outside CI
# Each corner starts from its present snapshot and runs 40 us, about eight closed-loop time
# constants at ss_cold (loop note), instead of the 120 us of a first settling.
SNAPSHOT_REFRESH := 40u
loop-snapshot-refresh: build
	for corner in $(SNAPSHOT_CORNERS); do \
	  $(SIGNOFF) sim benches/snapshot/snapshot.toml loopsnap --corner $$corner --at settle=$(SNAPSHOT_REFRESH) -j 1 --out build/snapshot/refresh_$$corner & \
	done; wait
	$(PYTHON) scripts/loop_snapshot.py --out benches/loop_snapshot.inc --target loop-snapshot-refresh \
	  $(foreach corner,$(SNAPSHOT_CORNERS),--$(corner) build/snapshot/refresh_$(corner)/spec/loopsnap/$(corner)_settle_$(SNAPSHOT_REFRESH)/snapshot.raw)

# Settled start of the drift testbench, outside CI
# Each corner's process and supply runs at 85 C with the code of a calibration at -20 C (warmed)
# and at -20 C with the code of a calibration at 85 C (cooled), from the loop snapshot.
DRIFT_WARMED := --at temp=85 --at cal_temp=-20
DRIFT_COOLED := --at temp=-20 --at cal_temp=85
DRIFT_WARMED_RUN := cal_temp_-20.0_temp_85.0
DRIFT_COOLED_RUN := cal_temp_85.0_temp_-20.0
drift-snapshot: build
	for corner in $(SNAPSHOT_CORNERS); do \
	  $(SIGNOFF) sim benches/snapshot/snapshot.toml driftsnap --corner $$corner $(DRIFT_WARMED) -j 1 --out build/snapshot/warmed_$$corner & \
	  $(SIGNOFF) sim benches/snapshot/snapshot.toml driftsnap --corner $$corner $(DRIFT_COOLED) -j 1 --out build/snapshot/cooled_$$corner & \
	done; wait
	$(PYTHON) scripts/loop_snapshot.py --out benches/drift_snapshot.inc \
	  --what "the drift testbench, at the held code and the hold temperature" --target drift-snapshot \
	  $(foreach corner,$(SNAPSHOT_CORNERS),--warmed-$(corner) build/snapshot/warmed_$(corner)/spec/driftsnap/$(corner)_$(DRIFT_WARMED_RUN)/snapshot.raw) \
	  $(foreach corner,$(SNAPSHOT_CORNERS),--cooled-$(corner) build/snapshot/cooled_$(corner)/spec/driftsnap/$(corner)_$(DRIFT_COOLED_RUN)/snapshot.raw)

# Lowest regulated output load at tt, ss_cold and ff_hot, outside CI
LOAD_SWEEP_CORES ?= 2
load-sweep: build
	$(PYTHON) scripts/load_sweep.py -j $(LOAD_SWEEP_CORES)

# Datasheet curves, outside CI
# Each run has a folder of its own under build/curves, and scripts/curves.py draws doc/curves from
# them. A curve whose run is missing (the noise bench and the model bench, until they exist) fails
# the target after the others are drawn.
CURVES := build/curves
CURVE_STEP_CORNERS ?= tt ss_cold ff_hot
RIPPLE_SETTLE_US := 30
RIPPLE_SPAN_US := 20
MODEL_SEEDS := 20
CURVE_CORES ?= 2
LOOP_DECKS := benches/loop_fixture.inc benches/loop_snapshot.inc $(BLOCKS)

NOISE_RUN := $(if $(wildcard benches/noise.sp),$(CURVES)/noise/done)
MODEL_RUN := $(if $(shell grep -s '^name = "model"' $(CONFIG)),$(CURVES)/model/done)

curves: venv $(CURVES)/top/done $(foreach corner,$(CURVE_STEP_CORNERS),$(CURVES)/step_$(corner)/done) \
  $(CURVES)/ripple/done $(NOISE_RUN) $(MODEL_RUN)
	@$(if $(NOISE_RUN),,echo "curves: benches/noise.sp does not exist, so the noise curve has no run")
	@$(if $(MODEL_RUN),,echo "curves: $(CONFIG) has no model bench, so the error histograms have no run")
	$(PYTHON) scripts/curves.py --out doc/curves \
	  --top $(CURVES)/top --label "top=top testbench, tt, extracted pump, product bit wait" \
	  $(foreach corner,$(CURVE_STEP_CORNERS),--step $(corner)=$(CURVES)/step_$(corner)) \
	  --label "step=step testbench, extracted pump" \
	  --ripple $(CURVES)/ripple --ripple-settle $(RIPPLE_SETTLE_US)e-6 \
	  --label "ripple=ripple testbench, tt, extracted pump" \
	  --noise $(CURVES)/noise --label "noise=noise testbench, tt, schematic, .noise estimate" \
	  --model $(CURVES)/model --model-seeds $(MODEL_SEEDS) --label "model=model bench, $(MODEL_SEEDS) seeds"

# Run one bench for a curve: signoff sim, then the raw file that its curve reads
# signoff sim exits 1 when a row is missed (top misses the open ratings row at tt), so the run
# counts once its waveforms are written, and the script checks them.
define curve_run
	$(SIGNOFF) sim $(CONFIG) $(1) -j 1 --out $(@D) || echo "curves: signoff sim $(firstword $(1)) exited $$?"
	@find $(@D) -name $(2) | grep -q . || { echo "curves: $(@D) holds no $(2), so the run failed"; exit 1; }
	touch $@
endef

$(CURVES)/top/done: benches/top.sp $(BLOCKS) | build
	$(call curve_run,top --corner tt --at waves=1,top_waves.raw)

$(CURVES)/step_%/done: benches/step.sp $(LOOP_DECKS) | build
	$(call curve_run,step --corner $* --at waves=1,step_waves.raw)

$(CURVES)/ripple/done: benches/ripple.sp $(LOOP_DECKS) | build
	$(call curve_run,ripple --corner tt --at waves=1 --at settle=$(RIPPLE_SETTLE_US)u --at span=$(RIPPLE_SPAN_US)u,ripple_waves.raw)

$(CURVES)/noise/done: $(wildcard benches/noise.sp) $(BLOCKS) | build
	$(call curve_run,noise --corner tt --at waves=1,noise_waves.raw)

$(CURVES)/model/done: $(wildcard model/*.py benches/model/*.sp benches/model/*.inc) $(BLOCKS) | build
	$(SIGNOFF) sim $(CONFIG) model --samples $(MODEL_SEEDS) -j $(CURVE_CORES) --out $(@D) || echo "curves: signoff sim model exited $$?"
	@test -s $(@D)/spec/values.csv || { echo "curves: $(@D) holds no spec/values.csv, so the run failed"; exit 1; }
	touch $@

# Model's trim range at every corner and crossing, with the changes studied, outside CI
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

build/stress/pumpstress.inc: scripts/stress.py benches/pumpstress.sp build/extracted/pump.spice | $(VENV)/done
	$(PYTHON) scripts/stress.py plan --top pumpstress_trio --instance xdut \
	  --out $@ benches/pumpstress.sp build/extracted/pump.spice

clean:
	rm -rf build
