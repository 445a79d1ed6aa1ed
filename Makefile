CORNER ?= tt
SIGNOFF = signoff sim signoff/oramp.toml
RUNS = build/signoff/oramp.sim

.PHONY: all rtl passives test main enable regulation_fast regulation_slow supply_ripple \
	comparator_offset comparator_tran clkgen speed gate_drive reverse_charge node_margin signoff ci clean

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

signoff: rtl
	signoff run signoff/oramp.toml

ci:
	bash .ci/run

clean:
	rm -rf build
