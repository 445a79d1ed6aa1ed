CORNER ?= tt
SIGNOFF = signoff sim signoff/oramp.toml
RUNS = build/signoff/oramp.sim

.PHONY: all rtl passives test main enable regulation_fast regulation_slow supply_ripple \
	comparator_offset comparator_tran clkgen speed gate_drive reverse_charge node_margin node_sweep signoff ci clean \
	crossings supply_sweep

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
main: rtl
	$(SIGNOFF) enable --corner tt
	python3 oramp/plot.py $(RUNS).enable/spec/enable/tt/enable.txt doc/enable_tt.png

enable regulation_fast regulation_slow supply_ripple comparator_offset comparator_tran clkgen speed: rtl
	$(SIGNOFF) $@ --corner $(CORNER)

# each switch's gate drive in both phases and the open-circuit output, ss_cold
gate_drive:
	$(SIGNOFF) pump_open --corner ss_cold

# charge each switch returns per firing, over a sweep of the plate gap, ss_cold
reverse_charge:
	for gap in -1n -0.5n -0.3n 0 0.3n 0.5n 1n; do \
	  echo "gap $$gap"; \
	  $(SIGNOFF) pump_reverse --corner ss_cold --at gap=$$gap | head -1; \
	done

# the loaded pump at ss_cold with 2.5 pF more on n1, n2 and n3 than the wire
# estimate, as a drawn pump might add: run on a copy in build/margin
node_margin:
	rm -rf build/margin && mkdir -p build/margin
	git ls-files | tar cf - -T - | tar xf - -C build/margin
	sed -i 's/^cwire out VSS 0.4p/cwire out VSS 2.9p/' build/margin/cells/oramp_stage.spice
	grep -q '^cwire out VSS 2.9p' build/margin/cells/oramp_stage.spice
	cd build/margin && $(MAKE) -s rtl passives && $(SIGNOFF) pump_reverse --corner ss_cold | head -1

# regulation_fast at ss_cold with 0 to 2.5 pF more on each of n1, n2 and n3, one copy and
# one ngspice run for each step, all six at once
SWEEP_PF = 0 0.5 1.0 1.5 2.0 2.5
node_sweep:
	rm -rf build/sweep && mkdir -p build/sweep
	for added in $(SWEEP_PF); do \
	  copy=build/sweep/c$$added; mkdir -p $$copy; \
	  git ls-files | tar cf - -T - | tar xf - -C $$copy; \
	  total=$$(python3 -c "print(round(0.4 + $$added, 3))"); \
	  sed -i "s/^cwire out VSS 0.4p/cwire out VSS $${total}p/" $$copy/cells/oramp_stage.spice; \
	  grep -q "^cwire out VSS $${total}p" $$copy/cells/oramp_stage.spice; \
	  (cd $$copy && $(MAKE) -s rtl passives >/dev/null && \
	   $(SIGNOFF) regulation_fast --corner ss_cold > ../c$$added.log 2>&1) & \
	done; wait
	@echo "| added pF | mean V | ripple mV | firing density | efficiency % |"
	@for added in $(SWEEP_PF); do \
	  line=$$(grep '^regulation_fast ss_cold:' build/sweep/c$$added.log) || { echo "no figures for $$added pF"; exit 1; }; \
	  echo "$$line" | tr ',' '\n' | sed 's/.*: //; s/^ *//' | \
	    awk -F= -v added=$$added '{v[$$1]=$$2} END {printf "| %s | %s | %s | %s | %s |\n", added, v["vout_mean"], v["ripple_mv"], v["firing_density"], v["efficiency_pct"]}'; \
	done

signoff: rtl
	signoff run signoff/oramp.toml

ci:
	bash .ci/run

clean:
	rm -rf build

# shortest benches at the crossings
CROSSINGS = ss_cold_1v98 ff_hot_1v62 ss_hot_1v62 ss_cold_rc_high ff_hot_rc_low
CROSSING_BENCHES = pump_reverse clkgen comparator_tran speed divider
crossings: rtl
	rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	  xargs -P2 -n2 sh -c 'signoff sim benches/crossings.toml $$0 --corner $$1 -j 1 \
	    --out build/crossings/$$0.$$1 > build/crossings/$$0.$$1.log 2>&1; true'
	python3 oramp/crossings.py build/crossings --benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	  --table build/crossings/table.txt

# supply edge across the cycle
SWEEP_NS = 0 5 10 15 20 25 30 35 40 45
SUPPLY_SWEEP = signoff sim signoff/oramp.toml supply_sweep -j 1
supply_sweep: rtl
	rm -rf build/supply_sweep && mkdir -p build/supply_sweep
	for position in $(SWEEP_NS); do echo tt $$position; done | \
	  xargs -P2 -n2 sh -c '$(SUPPLY_SWEEP) --corner $$0 --at offset=$${1}n \
	    --out build/supply_sweep/$$0.$$1 > build/supply_sweep/$$0.$$1.log 2>&1; true'
	worst=$$(python3 oramp/sweep.py worst build/supply_sweep --positions $(SWEEP_NS)) && \
	for corner in ss_cold ff_hot; do echo $$corner $$worst; done | \
	  xargs -P2 -n2 sh -c '$(SUPPLY_SWEEP) --corner $$0 --at offset=$${1}n \
	    --out build/supply_sweep/$$0.$$1 > build/supply_sweep/$$0.$$1.log 2>&1; true'
	python3 oramp/sweep.py table build/supply_sweep --positions $(SWEEP_NS) --corners ss_cold ff_hot \
	  --table build/supply_sweep/table.txt
	python3 oramp/plot_sweep.py build/supply_sweep/table.txt doc/supply_sweep.png
