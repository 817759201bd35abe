# itadel: netlists, controller, closed loop at tt, tests and sign-off
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
XSCHEM ?= xschem
CELLS := rx div8 coarse fine drv tree pd rxload
CORNER ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup netlists rtl line model loop test pytest signoff clean

all: netlists rtl loop

setup: $(VENV)/ready

# python3-venv is the only system package beyond the machine's EDA tools
$(VENV)/ready: requirements.txt
	@if ! dpkg -s python3-venv >/dev/null 2>&1; then apt-get update && apt-get install -y python3-venv; fi
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

netlists: $(CELLS:%=build/cells/%.spice) build/spice/core.spice

# xschem exits without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym cells/devices/*.sym) itadel/netlist.py | $(VENV)/ready
	@mkdir -p build/xschem build/cells $(HOME)/.xschem
	$(XSCHEM) --rcfile cells/xschemrc --tcl "set undo_type memory" -n -s -q -x -o build/xschem -N $*.spice $<
	test -s build/xschem/$*.spice
	$(PYTHON) -m itadel.netlist build/xschem/$*.spice --source $< > $@.tmp
	mv $@.tmp $@

build/spice/%.spice: spice/%.spice itadel/netlist.py | $(VENV)/ready
	@mkdir -p build/spice
	$(PYTHON) -m itadel.netlist $< --source $< > $@.tmp
	mv $@.tmp $@

rtl: build/rtl/cosim_ctrl.vvp build/rtl/logic.txt

build/rtl/cosim_ctrl.vvp: rtl/itadel_ctrl.sv tb/cosim_ctrl.v
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s cosim_ctrl -o $@ tb/cosim_ctrl.v rtl/itadel_ctrl.sv

build/rtl/logic.txt: rtl/itadel_ctrl.sv $(wildcard tb/*.sv) tb/run_logic.py | $(VENV)/ready
	@mkdir -p build/rtl
	$(PYTHON) tb/run_logic.py --run build/rtl/logic > $@.tmp
	mv $@.tmp $@
	cat $@

# line bench at one corner (CORNER=ss), figures in build/line_CORNER.txt
line: netlists
	$(PYTHON) benches/line.py --corner $(CORNER) | tee build/line_$(CORNER).txt

# the model bench of sign-off at one corner
model: netlists
	bash -o pipefail -c '$(PYTHON) benches/model_bench.py --corner $(CORNER) | tee build/model_$(CORNER).txt'

# the loop bench of sign-off at one corner
loop: netlists rtl
	bash -o pipefail -c '$(PYTHON) benches/loop.py --corner $(CORNER) | tee build/loop_$(CORNER).txt'

pytest: | $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	signoff run signoff/itadel.toml

test: pytest signoff

clean:
	rm -rf build

# recorded runs, too long for CI; figures in build/NAME_CORNER.txt, run folders under build/runs
.PHONY: codestep offset search swaps lockstep table fineload finestep loopfull loopsearch loopstep finemargin

# whole closed loop on transistors at 4.0 GHz, started two coarse codes from lock, with its lock plot
loopfull: netlists rtl
	bash -o pipefail -c '$(PYTHON) benches/loop_full.py --corner $(CORNER) --stop 90e-9 \
	  --run build/runs/loopsettle_$(CORNER) --plot doc/plots/lock_full_$(CORNER).png | tee build/loopsettle_$(CORNER).txt'

# whole settle on transistors after the loop bench's step of five fine codes from its settled codes
# (STEP=coarse,fine,ratio), compared with the model on the loop bench's table (build/loop_CORNER.txt)
loopstep: netlists rtl
	bash -o pipefail -c '$(PYTHON) benches/loop_full.py --corner $(CORNER) --preset $(STEP) --stop 75e-9 \
	  --table build/loop_$(CORNER).txt --run build/runs/loopstep_$(CORNER) | tee build/loopstep_$(CORNER).txt'

# the model on a model bench's tables with the fine step scaled down, at one corner
FIGURES ?= build/model_$(CORNER).txt
finemargin: | $(VENV)/ready
	bash -o pipefail -c '$(PYTHON) studies/fine_margin.py $(FIGURES) | tee build/finemargin_$(CORNER).txt'

# search from reset on transistors (GHZ=2.5 or 4.0), lock held for three decisions
SEARCH_PERIOD = $(if $(filter 2.5,$(GHZ)),400e-12,250e-12)
SEARCH_STOP = $(if $(filter 2.5,$(GHZ)),250e-9,160e-9)
loopsearch: netlists rtl
	bash -o pipefail -c '$(PYTHON) benches/loop_full.py --corner $(CORNER) --search --preset 16,16,4 \
	  --period $(SEARCH_PERIOD) --stop $(SEARCH_STOP) --run build/runs/loopsearch_$(CORNER)_$(GHZ) \
	  --plot doc/plots/search_$(CORNER)_$(GHZ).png | tee build/loopsearch_$(CORNER)_$(GHZ).txt'

# COARSE, RATIO, STRIDE, ROUNDS and ONLY pass to the code-step bench when set; a part run alone
# (ONLY=search) writes build/codestep_CORNER_search.txt, so parts can run side by side
comma := ,
CODESTEP_ARGS := $(if $(COARSE),--coarse $(COARSE)) $(if $(RATIO),--ratio $(RATIO)) \
	$(if $(STRIDE),--stride $(STRIDE)) $(if $(ROUNDS),--rounds $(ROUNDS)) $(if $(ONLY),--only $(ONLY))
CODESTEP_OUT = build/codestep_$(CORNER)$(if $(ONLY),_$(subst $(comma),_,$(ONLY))).txt
codestep: netlists
	bash -o pipefail -c '$(PYTHON) studies/codestep.py --corner $(CORNER) $(CODESTEP_ARGS) | tee $(CODESTEP_OUT)'

offset: netlists
	$(PYTHON) studies/offset.py --corner $(CORNER) --seeds 1,2,3,4,5 | tee build/offset_$(CORNER).txt

search: netlists
	$(PYTHON) studies/search.py --corner $(CORNER) | tee build/search_$(CORNER).txt

# stand-ins fitted to the line bench at the same corner, then swapped to transistors one at a time
swaps: netlists rtl
	$(PYTHON) benches/line.py --corner $(CORNER) > build/line_$(CORNER).txt
	$(PYTHON) studies/swaps.py --corner $(CORNER) --fit build/line_$(CORNER).txt | tee build/swaps_$(CORNER).txt

lockstep: netlists rtl
	$(PYTHON) studies/lockstep.py --corner $(CORNER) --lock 10,15 | tee build/lockstep_$(CORNER).txt

# code-to-delay table in two halves, one core each (WIRESCALE=2 for doubled wire loads)
TABLE = build/table_$(CORNER)$(if $(WIRESCALE),_w$(WIRESCALE))
table: netlists
	$(PYTHON) studies/table.py --corner $(CORNER) --part low $(if $(WIRESCALE),--wirescale $(WIRESCALE)) > $(TABLE)_low.txt & low=$$!; \
	$(PYTHON) studies/table.py --corner $(CORNER) --part high $(if $(WIRESCALE),--wirescale $(WIRESCALE)) > $(TABLE)_high.txt & high=$$!; \
	wait $$low && wait $$high
	cat $(TABLE)_low.txt $(TABLE)_high.txt

# fine line code loads over the upd phase at 4.0 GHz, and its step at wirescale 1 and 2
fineload: netlists
	$(PYTHON) studies/fine_load.py --corner $(CORNER) | tee build/fine_load_$(CORNER).txt

finestep: netlists
	$(PYTHON) studies/fine_step.py --corner $(CORNER) --wirescale 1,2 | tee build/fine_step_$(CORNER).txt

.PHONY: jitter jitter-kicks jitter-plot

# jitter bench at one corner, its check against charge kicks, and the phase noise plot from the ss run
jitter: netlists
	$(PYTHON) benches/jitter.py --corner $(CORNER) --run build/runs/jitter_$(CORNER) | tee build/jitter_$(CORNER).txt

jitter-kicks: netlists
	$(PYTHON) studies/jitter_kicks.py --corner $(CORNER) --run build/runs/jitter_kicks_$(CORNER) | tee build/jitter_kicks_$(CORNER).txt

jitter-plot:
	$(PYTHON) studies/jitter_plot.py --run build/runs/jitter_ss --output doc/plots/phase_noise_by_source.png

# duty bench at one corner, and again with mismatch on one block of the chain at a time (figures in
# build/duty_CORNER_BLOCK.txt)
DUTY_BLOCKS := rx div8 coarse fine drv tree
.PHONY: duty dutyblocks
duty: netlists
	bash -o pipefail -c '$(PYTHON) benches/duty.py --corner $(CORNER) --run build/runs/duty_$(CORNER) | tee build/duty_$(CORNER).txt'

dutyblocks: netlists
	for block in $(DUTY_BLOCKS); do \
	  bash -o pipefail -c "$(PYTHON) benches/duty.py --corner $(CORNER) --blocks $$block \
	    --run build/runs/duty_$(CORNER)_$$block | tee build/duty_$(CORNER)_$$block.txt" || exit 1; \
	done

# power bench at one corner, outside signoff; DECISIONS=4 runs a longer held loop
.PHONY: power crossing wire2
power: netlists
	bash -o pipefail -c '$(PYTHON) benches/power.py --corner $(CORNER) $(if $(DECISIONS),--decisions $(DECISIONS)) \
	  --run build/runs/power_$(CORNER)$(if $(DECISIONS),_d$(DECISIONS)) | tee build/power_$(CORNER)$(if $(DECISIONS),_d$(DECISIONS)).txt'

# a bench under signoff at a crossing of the specification's ranges (BENCH=model CASE=ss_cold);
# signoff's folder is copied to build/runs/crossing_BENCH_CASE, since its next run of the bench replaces it
CROSSING_ss_cold := --corner ss --at temp=-40 --at vdd=0.665
CROSSING_ff_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_ff_slow_rc := --corner ff --at rspread=1.15 --at cspread=1.15
CROSSING_ss_fast_rc := --corner ss --at rspread=0.85 --at cspread=0.85
crossing: netlists rtl
	@test -n "$(BENCH)" -a -n "$(CROSSING_$(CASE))" || \
	  { echo "give BENCH and CASE, one of ss_cold ff_hot_low ff_slow_rc ss_fast_rc"; exit 2; }
	bash -o pipefail -c 'signoff sim signoff/itadel.toml $(BENCH) $(CROSSING_$(CASE)) | tee build/crossing_$(BENCH)_$(CASE).txt'; \
	status=$$?; rm -rf build/runs/crossing_$(BENCH)_$(CASE); mkdir -p build/runs; \
	cp -r build/signoff/itadel.sim.$(BENCH) build/runs/crossing_$(BENCH)_$(CASE); exit $$status

# a bench under signoff with doubled wire loads (BENCH=line CORNER=ss)
wire2: netlists rtl
	@test -n "$(BENCH)" || { echo "give BENCH, for example line, model, loop or power"; exit 2; }
	bash -o pipefail -c 'signoff sim signoff/itadel.toml $(BENCH) --corner $(CORNER) --at wirescale=2 | tee build/wire2_$(BENCH)_$(CORNER).txt'; \
	status=$$?; rm -rf build/runs/wire2_$(BENCH)_$(CORNER); mkdir -p build/runs; \
	cp -r build/signoff/itadel.sim.$(BENCH) build/runs/wire2_$(BENCH)_$(CORNER); exit $$status

# the code-step row's bench at one corner (WIRESCALE=2 for doubled wire loads), held out of the sign-off
# for its cost
.PHONY: codesteprow
# RATES picks the lock codes (4g0,3g2,2g5) and CLOCK whether they run at 4.0 GHz, at their own rates, or both
codesteprow: netlists
	bash -o pipefail -c '$(PYTHON) benches/codestep_signoff.py --corner $(CORNER) $(if $(WIRESCALE),--wirescale $(WIRESCALE)) \
	  $(if $(RATES),--rates $(RATES)) $(if $(CLOCK),--clock $(CLOCK)) \
	  --run build/runs/codesteprow_$(CORNER)$(if $(WIRESCALE),_w$(WIRESCALE)) | tee build/codesteprow_$(CORNER)$(if $(WIRESCALE),_w$(WIRESCALE)).txt'

# the offset bench of the sign-off at one corner (make offset is the recorded vernier of design review R7)
.PHONY: staticerror
staticerror: netlists
	bash -o pipefail -c '$(PYTHON) benches/static_error.py --corner $(CORNER) --run build/runs/static_error_$(CORNER) | tee build/static_error_$(CORNER).txt'

# duty bench with the nominal run, for recorded runs (figures in build/duty_CORNER_nominal.txt)
.PHONY: dutynominal
dutynominal: netlists
	bash -o pipefail -c '$(PYTHON) benches/duty.py --corner $(CORNER) --nominal --run build/runs/duty_$(CORNER)_nominal | tee build/duty_$(CORNER)_nominal.txt'

# the controller through the stock OpenROAD flow with its timing and power report, as the sign-off's flow
# bench runs it (figures in build/flow.txt), and the routed layout plot of doc/plots from that run
.PHONY: flow layout-plot
FLOW_CORES ?= 1
flow: rtl
	bash -o pipefail -c '$(PYTHON) benches/flow.py --cores $(FLOW_CORES) --run build/runs/flow | tee build/flow.txt'

layout-plot:
	$(PYTHON) studies/layout_plot.py build/runs/flow/reports/asap7/itadel_ctrl/base/final_routing.webp.png \
	  doc/plots/controller_layout.png

# duty bench over seeds 1 to 40 (WIRESCALE=2 for doubled wire loads), in two processes of 20 seeds; seeds 1
# to 10 are the sign-off's own, so their figures are printed beside the 40-seed ones
.PHONY: duty40
DUTY40 = duty40_$(CORNER)$(if $(WIRESCALE),_w$(WIRESCALE))
DUTY40_ARGS = --corner $(CORNER) $(if $(WIRESCALE),--wirescale $(WIRESCALE))
duty40: netlists
	$(PYTHON) benches/duty.py $(DUTY40_ARGS) --seeds $(shell seq -s, 1 20) --run build/runs/$(DUTY40)_1to20 \
	  > build/$(DUTY40)_1to20.txt & first=$$!; \
	$(PYTHON) benches/duty.py $(DUTY40_ARGS) --seeds $(shell seq -s, 21 40) --run build/runs/$(DUTY40)_21to40 \
	  > build/$(DUTY40)_21to40.txt & second=$$!; \
	wait $$first; first_status=$$?; wait $$second; test $$first_status = 0 -a $$? = 0
	bash -o pipefail -c '$(PYTHON) studies/duty_seeds.py --signoff 10 build/$(DUTY40)_1to20.txt \
	  build/$(DUTY40)_21to40.txt | tee build/$(DUTY40).txt'

# ck_path's delay with div8 against the rxload dummy on the same receiver (WIRESCALE=2 for doubled wire loads)
.PHONY: branchload
BRANCHLOAD = branch_load_$(CORNER)$(if $(WIRESCALE),_w$(WIRESCALE))
branchload: netlists
	bash -o pipefail -c '$(PYTHON) studies/branch_load.py --corner $(CORNER) $(if $(WIRESCALE),--wirescale $(WIRESCALE)) \
	  --run build/runs/$(BRANCHLOAD) | tee build/$(BRANCHLOAD).txt'

# tracking frames at the corner's 4.0 GHz lock code (or COARSE, from fine 8 or FINE), then a restart to the
# search start code; figures in build/tracksearch_CORNER[_COARSE][_fFINE].txt
.PHONY: tracksearch
TRACKSEARCH = tracksearch_$(CORNER)$(if $(COARSE),_$(COARSE))$(if $(FINE),_f$(FINE))
tracksearch: netlists
	bash -o pipefail -c '$(PYTHON) studies/track_to_search.py --corner $(CORNER) $(if $(COARSE),--coarse $(COARSE)) \
	  $(if $(FINE),--fine $(FINE)) --run build/runs/$(TRACKSEARCH) | tee build/$(TRACKSEARCH).txt'
