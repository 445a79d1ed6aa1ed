CORNER ?= tt
# ngspice runs at once in the sweeps, one thread each
JOBS ?= 2
SIGNOFF = signoff sim signoff/oramp.toml
RUNS = build/signoff/oramp.sim

# the drawn cells that signoff/oramp.toml simulates from their extraction; every target that
# simulates the macro needs them and the controller's RTL
LAYOUT_CELLS = oramp_pump oramp_divider oramp_clkgen oramp_comparator oramp_cout
LAYOUTS = $(LAYOUT_CELLS:%=build/layout/%.gds)
MACRO = rtl $(LAYOUTS)

.PHONY: all rtl passives test main enable regulation_fast regulation_slow supply_ripple \
	comparator_offset comparator_tran clkgen speed gate_drive reverse_charge node_margin node_sweep signoff ci clean \
	stress crossings supply_sweep load_step flow offset_histogram

all: rtl test

rtl: build/rtl/oramp_speed.vvp

build/rtl/oramp_speed.vvp: rtl/oramp_speed.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

passives:
	python3 cells/gen_passives.py

test:
	python3 -m pytest -q tests

# start-up from enable at tt, with its plot
main: $(MACRO)
	$(SIGNOFF) enable --corner tt
	python3 oramp/plot.py $(RUNS).enable/spec/enable/tt/enable.txt doc/enable_tt.png

enable regulation_fast regulation_slow supply_ripple comparator_offset comparator_tran clkgen speed: $(MACRO)
	$(SIGNOFF) $@ --corner $(CORNER)

# each switch's gate drive in both phases and the open-circuit output, ss_cold
gate_drive: $(LAYOUTS)
	$(SIGNOFF) pump_open --corner ss_cold

# over a sweep of the plate gap at ss_cold: the loaded output of the extracted pump, and the
# charge each switch returns per firing, which needs device names and so the schematic
reverse_charge: $(LAYOUTS)
	for gap in -1n -0.5n -0.3n 0 0.3n 0.5n 1n; do \
	  echo "gap $$gap"; \
	  $(SIGNOFF) pump_open --corner ss_cold --at gap=$$gap --at rl=112.5k | head -1; \
	  $(SIGNOFF) pump_reverse --corner ss_cold --schematic --at gap=$$gap | head -1; \
	done

# the loaded pump at ss_cold with 2.5 pF more on n1, n2 and n3 than the 0.4 pF wire
# estimate of the undrawn stage, as a drawn pump might add: run on a copy in build/margin
node_margin:
	rm -rf build/margin && mkdir -p build/margin
	git ls-files | tar cf - -T - | tar xf - -C build/margin
	sed -i 's/^\.ends oramp_stage/cwire out VSS 2.9p\n&/' build/margin/cells/oramp_stage.spice
	grep -q '^cwire out VSS 2.9p' build/margin/cells/oramp_stage.spice
	cd build/margin && $(MAKE) -s rtl passives && $(SIGNOFF) pump_reverse --corner ss_cold --schematic | head -1

# regulation_fast at ss_cold with 0 to 2.5 pF more on each of n1, n2 and n3, one copy and
# one ngspice run for each step, all six at once
SWEEP_PF = 0 0.5 1.0 1.5 2.0 2.5
node_sweep:
	rm -rf build/sweep && mkdir -p build/sweep
	for added in $(SWEEP_PF); do \
	  copy=build/sweep/c$$added; mkdir -p $$copy; \
	  git ls-files | tar cf - -T - | tar xf - -C $$copy; \
	  total=$$(python3 -c "print(round(0.4 + $$added, 3))"); \
	  sed -i "s/^\.ends oramp_stage/cwire out VSS $${total}p\n&/" $$copy/cells/oramp_stage.spice; \
	  grep -q "^cwire out VSS $${total}p" $$copy/cells/oramp_stage.spice; \
	  (cd $$copy && $(MAKE) -s rtl passives >/dev/null && \
	   $(SIGNOFF) regulation_fast --corner ss_cold --schematic > ../c$$added.log 2>&1) & \
	done; wait
	@echo "| added pF | mean V | ripple mV | firing density | efficiency % |"
	@for added in $(SWEEP_PF); do \
	  line=$$(grep '^regulation_fast ss_cold:' build/sweep/c$$added.log) || { echo "no figures for $$added pF"; exit 1; }; \
	  echo "$$line" | tr ',' '\n' | sed 's/.*: //; s/^ *//' | \
	    awk -F= -v added=$$added '{v[$$1]=$$2} END {printf "| %s | %s | %s | %s | %s |\n", added, v["vout_mean"], v["ripple_mv"], v["firing_density"], v["efficiency_pct"]}'; \
	done

# automatic mode through load steps between 4 and 40 uA, both extremes at once
load_step: $(MACRO)
	rm -rf build/load_step && mkdir -p build/load_step
	for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) load_step --corner $$corner --out build/load_step/$$corner > build/load_step/$$corner.log 2>&1 & \
	done; wait
	@for corner in ss_cold ff_hot; do grep "^load_step $$corner:" build/load_step/$$corner.log || { echo "no figures at $$corner"; exit 1; }; done
	python3 oramp/plot_load_step.py doc/load_step.png \
	  $(foreach corner,ss_cold ff_hot,$(corner)=build/load_step/$(corner)/spec/load_step/$(corner)/load_step.txt)

# comparator offset over 40 mismatch samples at tt, as a histogram
offset_histogram: $(LAYOUTS)
	$(SIGNOFF) comparator_offset --corner tt --samples 40 -j $(JOBS) --out build/offset
	python3 oramp/plot_offset.py build/offset/spec/comparator_offset doc/offset_histogram.png

# the speed controller through the stock OpenROAD flow, with its figures
flow:
	python3 flow/run.py

# every configuration, one after another (CI runs the drawn blocks beside the macro)
signoff: $(MACRO) passives
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

ci:
	bash .ci/run

clean:
	rm -rf build

.PHONY: layout layout_png node_cap

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# each drawn cell from its script and the kit's device generators; magic exits at the end of
# its input even when the script stops on an error, so the written GDS is the test
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -f $@ build/layout/$*.mag
	$(MAGIC) $< </dev/null
	test -s $@ && test -s build/layout/$*.mag

build/layout/oramp_divider.gds: cells/oramp_divider.counts

# the top cell places every drawn cell and the routed controller, and writes the LEF abstract
TOP = build/layout/oramp.gds
$(TOP): layout/oramp.tcl layout/draw.tcl $(LAYOUTS) build/layout/oramp_speed.gds
	rm -f $@ build/layout/oramp.mag build/layout/oramp.lef
	$(MAGIC) $< </dev/null
	test -s $@ && test -s build/layout/oramp.mag && test -s build/layout/oramp.lef

# the speed controller, routed by the flow in a folder of its own and copied out, because the flow
# bench empties build/flow during sign-off; it is rerouted only when its sources change
CONTROLLER = build/layout/oramp_speed.gds build/layout/oramp_speed.v
GATES = build/layout/oramp_speed_gates.spice

$(CONTROLLER) &: rtl/oramp_speed.sv flow/config.mk flow/constraint.sdc flow/run.py
	python3 flow/run.py --gds build/layout/oramp_speed.gds --verilog build/layout/oramp_speed.v

$(GATES): build/layout/oramp_speed.v flow/gate_netlist.py
	python3 flow/gate_netlist.py $< -o $@

# every drawn cell afresh, whatever the times of its sources, so that a patched copy is redrawn;
# the controller only when it is older than its sources
layout:
	rm -f $(LAYOUTS) $(TOP)
	$(MAKE) --no-print-directory $(LAYOUTS) build/layout/oramp_speed.gds $(GATES) $(TOP)

layout_png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_pump.gds doc/oramp_pump_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_divider.gds doc/oramp_divider_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_comparator.gds doc/oramp_comparator_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_clkgen.gds doc/oramp_clkgen_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_speed.gds doc/oramp_speed_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp_cout.gds doc/oramp_cout_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/oramp.gds doc/oramp_layout.png

# parasitic capacitance of the pump nodes in the extracted pump, and what the layout adds to FB
# in the extracted divider beyond its MIM units' own, each unit extracted alone
DIVIDER_UNITS = build/layout/divider_unit.spice build/layout/divider_trim.spice
node_cap: layout
	signoff extract signoff/oramp_pump.toml oramp_pump
	signoff extract signoff/oramp_divider.toml oramp_divider
	rm -f $(DIVIDER_UNITS)
	$(MAGIC) layout/divider_units.tcl </dev/null
	python3 oramp/node_cap.py build/extracted/oramp_pump.spice --pockets build/layout/oramp_pump_pockets.txt \
	  --divider build/extracted/oramp_divider.spice --units $(DIVIDER_UNITS)

# coupling from the switching nets onto FB and VREF in the whole macro's extraction, with the
# bench's 1 pF on VREF
.PHONY: coupling
coupling: $(TOP) $(GATES)
	signoff extract signoff/oramp_macro.toml oramp
	python3 oramp/coupling.py build/extracted/oramp.spice --load VREF=1p

# antenna check of one cell from its gds, the whole macro by default; magic exits at the end of
# its input even when the script stops, so the parser needs the run's own sign of completion
ANTENNA_CELL ?= oramp
.PHONY: antenna
antenna: build/layout/$(ANTENNA_CELL).gds
	mkdir -p build/antenna
	ANTENNA_CELL=$(ANTENNA_CELL) $(MAGIC) layout/antenna.tcl </dev/null > build/antenna/$(ANTENNA_CELL).log 2>&1
	python3 oramp/antenna.py build/antenna/$(ANTENNA_CELL).log --cell $(ANTENNA_CELL)

# the whole macro at ss_cold and ff_hot and its light-load supply current at tt, with the controller
# as transistors; the same decks at tt on the five extracted blocks joined by the schematic, with the
# controller as kit cells (gates) and in d_cosim (five), give the top level's and the controller's shares
MACRO_RECORDS = whole_tt:extracted:macro_auto:tt whole_ss_cold:extracted:macro_auto:ss_cold \
	whole_ff_hot:extracted:macro_auto:ff_hot whole_light_tt:extracted:macro_light:tt \
	gates_tt:gates:macro_auto:tt gates_light_tt:gates:macro_light:tt \
	five_tt:five:macro_auto:tt five_light_tt:five:macro_light:tt
.PHONY: macro_corners
macro_corners: $(TOP) $(MACRO) $(GATES)
	rm -rf build/macro_corners && mkdir -p build/macro_corners
	printf '%s\n' $(MACRO_RECORDS) | tr ':' ' ' | xargs -P$(JOBS) -L1 sh -c \
	  'config=benches/macro_records.toml; [ $$1 = extracted ] || config=benches/macro_$$1.toml; \
	   /usr/bin/time -f "%U" -o build/macro_corners/$$0.cpu signoff sim $$config $$2 --corner $$3 \
	     --out build/macro_corners/$$0 > build/macro_corners/$$0.log 2>&1; true'
	python3 oramp/macro_records.py build/macro_corners --runs $(MACRO_RECORDS) \
	  --share whole_tt gates_tt --share whole_light_tt gates_light_tt \
	  --share gates_tt five_tt --share gates_light_tt five_light_tt | tee build/macro_corners/table.md

# device stress: regulated at 40 uA (the regulation_fast deck) and without load at ff_hot and
# at ss, -40 C, 1.98 V, and with the loop open at ff_hot; two runs at a time, then one table
STRESS_RUNS = "regulation_fast ff_hot" "stress_idle ff_hot" "stress_open ff_hot" \
	"regulation_fast ss_cold 1.98" "stress_idle ss_cold 1.98"
STRESS_FIGURES = vgs_max_v vgd_max_v vgb_max_v vds_max_v mim_c1_v mim_c2_v mim_c3_v mim_boost_top_v \
	mim_boost_bottom_v mim_cout_v mim_feed_v mim_tap_v mim_max_v forward_max_v n3_max_v nb_max_v vout_max_v window_firings
stress: $(MACRO)
	rm -rf build/stress && mkdir -p build/stress
	printf '%s\n' $(STRESS_RUNS) | xargs -P$(JOBS) -L1 sh -c \
	  'run=build/stress/$$0_$$1$${2:+_$$2}; \
	   /usr/bin/time -f "%U" -o $$run.cpu $(SIGNOFF) $$0 --corner $$1 $${2:+--at vdd=$$2} --out $$run > $$run.log 2>&1; \
	   true'
	@status=0; header="| figure"; \
	for run in $(STRESS_RUNS); do \
	  set -- $$run; name=build/stress/$$1_$$2$${3:+_$$3}; header="$$header | $${1#stress_} $$2$${3:+ $$3 V}"; \
	  grep "^$$1 $$2.*: " $$name.log | grep -v "no line" | sed 's/^[^:]*: //' | tr ',' '\n' | sed 's/^ *//' \
	    > $$name.figures || { echo "no figures from $$1 at $$2 $$3, see $$name.log"; status=1; }; \
	  echo "cpu_s=$$(tail -1 $$name.cpu)" >> $$name.figures; \
	done; \
	echo "$$header |"; \
	for figure in $(STRESS_FIGURES) cpu_s; do \
	  row="| $$figure"; \
	  for run in $(STRESS_RUNS); do \
	    set -- $$run; value=$$(grep "^$$figure=" build/stress/$$1_$$2$${3:+_$$3}.figures | cut -d= -f2); \
	    row="$$row | $${value:-missing}"; \
	  done; \
	  echo "$$row |"; \
	done; exit $$status

# shortest benches at the crossings
CROSSINGS = ss_cold_1v98 ff_hot_1v62 ss_hot_1v62 ss_cold_rc_high ff_hot_rc_low
CROSSING_BENCHES = pump_loaded clkgen comparator_tran speed divider
crossings: $(MACRO)
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P$(JOBS) -n2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 -j 1 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; true'
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  table=build/crossings/$$bench.$$corner/spec/table.md; echo; echo "$$bench at $$corner"; echo; \
	  if [ -s $$table ]; then cat $$table; else echo "no table, see build/crossings/$$bench.$$corner.log"; status=1; fi; \
	done; done > build/crossings/tables.md; cat build/crossings/tables.md; exit $$status

# supply edge across the cycle
SWEEP_NS = 0 5 10 15 20 25 30 35 40 45
SUPPLY_SWEEP = signoff sim signoff/oramp.toml supply_sweep -j 1
supply_sweep: $(MACRO)
	rm -rf build/supply_sweep && mkdir -p build/supply_sweep
	for position in $(SWEEP_NS); do echo tt $$position; done | \
	  xargs -P$(JOBS) -n2 sh -c '$(SUPPLY_SWEEP) --corner $$0 --at offset=$${1}n \
	    --out build/supply_sweep/$$0.$$1 > build/supply_sweep/$$0.$$1.log 2>&1; true'
	worst=$$(python3 oramp/sweep.py worst build/supply_sweep --positions $(SWEEP_NS)) && \
	for corner in ss_cold ff_hot; do echo $$corner $$worst; done | \
	  xargs -P$(JOBS) -n2 sh -c '$(SUPPLY_SWEEP) --corner $$0 --at offset=$${1}n \
	    --out build/supply_sweep/$$0.$$1 > build/supply_sweep/$$0.$$1.log 2>&1; true'
	python3 oramp/sweep.py table build/supply_sweep --positions $(SWEEP_NS) --corners ss_cold ff_hot \
	  --table build/supply_sweep/table.txt
	python3 oramp/plot_sweep.py build/supply_sweep/table.txt doc/supply_sweep.png

.PHONY: logic

# speed controller: self-checking bench and reset test in Icarus; a run that stops before its
# figure fails here, so that a crash never reads as a missing zero
LOGIC = build/logic
logic:
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $(LOGIC)/bench.vvp rtl/oramp_speed_tb.sv rtl/oramp_speed.sv
	iverilog -g2012 -o $(LOGIC)/reset.vvp rtl/oramp_speed_reset_tb.sv rtl/oramp_speed.sv
	vvp -n $(LOGIC)/bench.vvp > $(LOGIC)/bench.log; status=$$?; cat $(LOGIC)/bench.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC)/bench.log
	vvp -n $(LOGIC)/reset.vvp > $(LOGIC)/reset.log; status=$$?; cat $(LOGIC)/reset.log; \
	  test $$status -eq 0 && grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC)/reset.log

# the same two on the routed netlist with the kit's cell models; a netlist keeps no parameters,
# so the bench gets the RTL's thresholds as defines
.PHONY: logic_gates
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
CELL_MODELS = $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
THRESHOLDS = $(foreach name,WINDOW_CYCLES SLOW_MAX_FIRINGS FAST_RUN,-D$(name)=$(shell \
	sed -n 's/^ *parameter int $(name) *= *\([0-9][0-9]*\),\{0,1\} *$$/\1/p' rtl/oramp_speed.sv))
logic_gates: build/layout/oramp_speed.v
	mkdir -p $(LOGIC)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 $(THRESHOLDS) -o $(LOGIC)/bench_gates.vvp \
	  rtl/oramp_speed_tb.sv $< $(CELL_MODELS)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC)/reset_gates.vvp \
	  rtl/oramp_speed_reset_tb.sv $< $(CELL_MODELS)
	vvp -n $(LOGIC)/bench_gates.vvp > $(LOGIC)/bench_gates.log; status=$$?; cat $(LOGIC)/bench_gates.log; \
	  test $$status -eq 0 && grep -q '^failures = [0-9][0-9]*$$' $(LOGIC)/bench_gates.log
	vvp -n $(LOGIC)/reset_gates.vvp > $(LOGIC)/reset_gates.log; status=$$?; cat $(LOGIC)/reset_gates.log; \
	  test $$status -eq 0 && grep -q '^reset_unknowns = [0-9][0-9]*$$' $(LOGIC)/reset_gates.log

# cycle model records: parameters from a model bench run at each corner (kept until
# build/model is removed), transistor points from regulation_fast and regulation_slow runs
MODEL_CORNERS = tt ss_cold ff_hot
.PHONY: model_runs load_sweep mode_switch
model_runs: $(MACRO)
	mkdir -p build/model
	printf '%s\n' $(MODEL_CORNERS) | xargs -P$(JOBS) -I{} sh -c \
	  'test -s build/model/{}/spec/model/{}/model_parameters.json || \
	   $(SIGNOFF) model --corner {} --out build/model/{} > build/model/{}.log 2>&1; true'
	@for corner in $(MODEL_CORNERS); do \
	  test -s build/model/$$corner/spec/model/$$corner/model_parameters.json || \
	    { echo "no model parameters at $$corner, see build/model/$$corner.log"; exit 1; }; \
	done

load_sweep: model_runs
	mkdir -p build/load_sweep
	for bench in regulation_fast regulation_slow; do for corner in $(MODEL_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P$(JOBS) -n2 sh -c 'test -s build/load_sweep/$$0.$$1/spec/$$0/$$1/regulation.txt || \
	    $(SIGNOFF) $$0 --corner $$1 --out build/load_sweep/$$0.$$1 > build/load_sweep/$$0.$$1.log 2>&1; true'
	python3 oramp/model_records.py load_sweep build/model build/load_sweep \
	  --png doc/load_sweep.png --table build/load_sweep/table.md

mode_switch: model_runs
	mkdir -p build/mode_switch
	python3 oramp/model_records.py mode_switch build/model --png doc/mode_switch.png --table build/mode_switch/table.md
