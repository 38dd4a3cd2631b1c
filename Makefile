# Khafil: 2 MHz fully differential active-RC low-pass filter, IHP SG13G2

SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The kit's PCells write fixed files under /tmp, so two KLayout runs that draw at once break each
# other (signoff builds its planted faults side by side): every run here takes one lock.
KLAYOUT := flock /tmp/khafil-klayout.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all sim check test signoff plots gds top lef netlist layout-plot plan-case crossings code-step drift clean

all: build/rtl/khafil_cal_ctrl

# the calibration logic compiled for d_cosim in the cal bench
build/rtl/khafil_cal_ctrl: rtl/khafil_cal_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# f-3dB and THD at typical, on the drawn core, with no mismatch samples
sim: netlist
	signoff sim signoff/khafil.toml ac thd --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests

signoff: all netlist top
	@for config in $(CONFIGS); do signoff run $$config || exit $$?; done

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Datasheet plots in doc/, from the extracted core. On revision 1 this took 41 CPU-minutes at
# commit a894e86, most of them in the THD sweep, and the model runs about 8 more; the runs of
# revision 2 were not timed. Each run folder keeps the command that filled it, for the plots' metadata.
plots: all netlist
	@mkdir -p build/plots
	git describe --always --dirty > build/plots/commit
	@run() { folder=$$1; shift; command="signoff sim $$* -j 2 --out build/plots/$$folder"; \
	  echo "$$command"; $$command && echo "$$command" > build/plots/$$folder/command; }; \
	run tt signoff/khafil.toml ac thd noise --corner tt --samples 0 && \
	run trim signoff/khafil.toml trim --corner tt,ss_cold,ss_hot,ff_cold && \
	run loop signoff/khafil.toml loop --corner tt,ff_cold && \
	run thd_sweep signoff/plots/khafil_plots.toml thd_sweep --corner tt,ss_hot && \
	run miller signoff/khafil.toml miller --corner tt,ss_hot && \
	run model signoff/khafil.toml model --corner tt,ss_cold,ss_hot,ff_cold
	$(PYTHON) -m doc.plots build/plots doc
	$(PYTHON) -m doc.model_plots build/plots doc

# The drawn leaves, rebuilt every time since they take seconds. The kit's PCells fail when two
# KLayout runs draw them at once, so they are drawn one after the other.
LEAVES := khafil_core khafil_bias khafil_trim khafil_rnet khafil_cal
gds:
	@for leaf in $(LEAVES); do echo "$(KLAYOUT) -r layout/$$leaf.py"; $(KLAYOUT) -r layout/$$leaf.py || exit 1; done

# The logic's block through the stock flow, for the top level (the flow bench reruns it)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/khafil_cal_ctrl/base
$(FLOW_RESULTS)/6_final.gds: rtl/khafil_cal_ctrl.sv $(wildcard flow/khafil_cal_ctrl/*)
	$(PYTHON) benches/flow/run.py

# The top level from the drawn leaves and the logic's block, with its LEF, and the netlist that its
# LVS matches: the logic as the flow's standard cells, and the filter without its estimated wire
# loads, which the top's extraction replaces
top: gds $(FLOW_RESULTS)/6_final.gds
	@mkdir -p build/lvs
	$(PYTHON) flow/netlist.py $(FLOW_RESULTS)/6_final.v build/lvs/khafil_cal_ctrl.sp
	sed '/^cw_/d' spice/khafil_lpf.sp > build/lvs/khafil_lpf.sp
	sed '/^cw_/d' spice/khafil_lpf_cal.sp > build/lvs/khafil_lpf_cal.sp
	$(KLAYOUT) -r layout/khafil_lpf_cal.py

lef: top

# The netlist that the benches simulate in place of the core: Magic's extraction, matched to the
# schematic, with each group of parallel fingers as one device (signoff/khafil.toml, extracted)
netlist: gds
	signoff extract signoff/khafil_core.toml khafil_core
	$(PYTHON) layout/merge_fingers.py build/extracted/khafil_core.spice build/extracted/khafil_core_merged.spice

layout-plot: top
	$(KLAYOUT) -r doc/layout_plot.py

# The plan's NMOS second stage, at the crossings where its input pair loses drain headroom
PLAN_CORNERS := tt:27:1.2:0.80 ff:105:1.32:0.85 ff:105:1.08:0.75 ss:-40:1.08:0.75
plan-case:
	@mkdir -p build/plan
	@for model in $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done > build/plan/.spiceinit
	@for corner in $(PLAN_CORNERS); do \
	  IFS=: read process temp supply gate <<< "$$corner"; \
	  models=$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models; \
	  printf '.lib %s/cornerMOSlv.lib mos_%s\n.temp %s\n.param vdd=%s vg=%s\n' $$models $$process $$temp $$supply $$gate > build/plan/header.sp; \
	  echo "$$corner: $$(cd build/plan && ngspice -b ../../tests/cases/plan_nmos_driver.sp 2>&1 | grep -E 'pair_vds|vdss|gm ' | tr -s ' ' | tr '\n' ' ')"; \
	done

# Crossings of the operating range outside the locked corners, recorded in the design review: the
# filter's benches, the calibration where transistors and passives cross, and the code step. Every
# crossing runs even where one misses a row, and the target then fails.
CROSSINGS := ss_cold_high ss_fast_passives ss_cold_fast_passives ff_slow_passives ff_hot_slow_passives
CAL_CROSSINGS := ss_hot_typical_passives ss_fast_passives ff_slow_passives ff_hot_fast_passives
crossings: all netlist code-step
	@missed=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/crossings/khafil_crossings.toml loop trim thd headroom --corner $$corner --samples 0 --out build/crossings/$$corner || missed=1; \
	done; \
	for corner in $(CAL_CROSSINGS); do \
	  signoff sim signoff/crossings/khafil_crossings.toml cal --corner $$corner --samples 0 --out build/crossings/cal_$$corner || missed=1; \
	done; \
	exit $$missed

# The trim pins stepped from code 0 to 15 with cal_en low, fast and hot at 1.08 V
code-step: all netlist
	signoff sim signoff/crossings/khafil_crossings.toml code_step --corner ff_hot_fast_passives --at step=1 --samples 0 --out build/crossings/code_step

# f-3dB at every code at the typical process, 1.2 V, -40 and 105 C: the drift at a fixed code
drift: all netlist
	signoff sim signoff/crossings/khafil_crossings.toml trim --corner typical_cold,typical_hot --samples 0 --out build/crossings/drift

clean:
	rm -rf build
