# ORAMP

ORAMP is a regulated two-speed charge-pump hard macro on SKY130. From a 1.62 to
1.98 V supply it holds a 4.50 V rail within 4 % at loads up to 40 uA, from
-40 to 105 C, for the gate drive of high-side NMOS power switches. A
three-stage static charge-transfer-switch (CTS) pump on g5v0d10v5 devices
feeds a 500 pF output capacitor
through a diode-connected output device. Each switch's threshold is cancelled
by the MN/MP gate-drive pair of Wu and Chang's second pump (NCP-2 in Shah's
thesis "Charge Pump Circuit", section 5.2): the next stage's node turns the
switch on and the stage's own node turns it off. Every pump NMOS sits in a
deep n-well pocket on its stage's input node. A res_high_po divider taps the output
at 1.2 V, and a clocked comparator decides every 20 MHz cycle whether the pump
fires or skips. In slow mode a SystemVerilog speed controller allows one cycle
in eight (2.5 MHz); the speed is set by the SLOW pin or, with AUTO, by the
controller from the rate of firings.

```
             VDD                                                       VOUT
              |                                                         |
  CLK --+--> oramp_clkgen --> PL1 PL2 PL3 PLB --> oramp_pump (3 CTS + MD) --+-- oramp_cout 500 pF
        |      ^    ^                                                   |
        |      |    +-- ALLOW <-- oramp_speed (SV in d_cosim) <-- EN SLOW AUTO, FIRE
        |      +------- FIRE <-- oramp_comparator <-- FB <-- oramp_divider
        +-------------> STROBE (CLK fall + 5 ns)          VREF --^
```

## Results

Figures from `signoff run` in one run of `.ci/run` on a clean clone of commit
31902dc, with an empty HOME. In every bench of the macro, and in the model's
block runs, the pump is its Magic extraction (capacitance only): the cells
file of each run, at each corner, begins "oramp_pump, extracted by Magic",
and the report's notes list every other block as simulated from its SPICE
netlist. Those other blocks are schematics with estimated wire loads, and the
speed controller runs as RTL in Icarus through d_cosim. The values file of the
sign-off run labels every row of the macro "schematic", because the rest of
the macro is. Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res
and cap low) and ff_hot (ff, 1.98 V, 105 C, res and cap high). The reference
manual of the macro is doc/datasheet.rst.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| mean output, 40 uA, 20 MHz | 4.32 to 4.68 V | 4.5091 V | 4.5029 V | 4.5150 V | regulation_fast |
| mean output, 4 uA, 2.5 MHz | 4.32 to 4.68 V | 4.5112 V | 4.5054 V | 4.5168 V | regulation_slow |
| ripple, 40 uA, 20 MHz | at most 150 mV | 29.3 mV | 18.3 mV | 40.0 mV | regulation_fast |
| enable to within 2 %, 40 uA | at most 15 us | 5.49 us | 7.54 us | 4.14 us | enable |
| mean shift under 100 mV supply square | at most 30 mV | 0.56 mV | 1.69 mV | 1.17 mV | supply_ripple |
| comparator offset sigma, 40 samples (schematic) | at most 4 mV | 0.740 mV | | | comparator_offset |
| supply current, 2.5 MHz, 4 uA | at most 80 uA | 40.1 uA | | | regulation_slow |
| worst mean error after enable, fast then slow | at most 180 mV | 21.6 mV | 9.3 mV | 33.4 mV | enable |
| efficiency, 40 uA, 20 MHz (stretch) | at least 40 % | 47.4 % | | | regulation_fast |
| ripple at tt (stretch) | at most 75 mV | 29.3 mV | | | regulation_fast |
| model against transistors, mean at 40 uA (model and extracted pump) | at most 40 mV | 0.01 mV | 0.31 mV | 0.39 mV | model |
| controller testbench failures (RTL, Icarus) | 0 | 0 | | | logic |
| unknown outputs after reset (RTL, Icarus) | 0 | 0 | | | logic |
| flow violations, sky130_fd_sc_hd | 0 | 0 | | | flow |
| worst setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 14.29 ns, 0.129 ns | | | flow |

The project's own rows, in the same run:

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| firing density, 40 uA, 20 MHz | at most 0.6 | 0.149 | 0.288 | 0.094 | regulation_fast |
| automatic mode at 40 uA, final mode and changes after 10 us | fast, at most 1 | fast, 0 | fast, 0 | fast, 0 | auto_heavy |
| automatic mode at 4 uA, final mode and changes after 10 us | slow, at most 1 | slow, 0 | slow, 0 | slow, 0 | auto_light |
| model against the pump firing every cycle at 40 uA | at most 40 mV | 9.7 mV | 9.2 mV | 8.7 mV | model |
| model's pump capacity into 4.50 V, every cycle | at least 48 uA | 273 uA | 142 uA | 420 uA | model_capacity |
| shortest plate overlap (schematic) | at least 0 ns | 0.256 ns | 0.141 ns | 0.343 ns | clkgen |
| longest plate overlap (schematic) | at most 0.55 ns | 0.336 ns | 0.288 ns | 0.351 ns | clkgen |
| both plates low (schematic) | 0 ns | 0 | 0 | 0 | clkgen |
| largest gate voltage of a pump device, 40 uA | at most 5.5 V | 3.35 V | 3.15 V | 3.46 V | stress_loaded |
| largest drain to source voltage, 40 uA | at most 10.5 V | 3.44 V | 3.37 V | 3.46 V | stress_loaded |
| largest MIM voltage, 40 uA | at most 5.0 V | 4.52 V | 4.51 V | 4.53 V | stress_loaded |
| largest gate, drain-source and MIM voltage, no load | 5.5, 10.5, 5.0 V | | | 3.46, 3.46, 4.54 V | stress_idle |
| output trip point, mean less and plus 3 sigma, 40 samples (schematic) | within 45 mV of 4.50 V | -13.0, 15.1 mV | | | trip_mismatch |
| pump alone, 40 uA, every cycle (signoff/oramp_pump.toml) | at least 4.55 V | 6.078 V | 5.249 V | 6.895 V | pump_loaded |

The output step of one firing, printed by the regulation benches in the same
run, is 25.1, 13.5 and 36.3 mV at tt, ss_cold and ff_hot at 40 uA and 20 MHz,
and 26.9, 15.4 and 37.8 mV at 4 uA and 2.5 MHz. In automatic mode the pump
fires 9.4, 18.6 and 6.1 times in 64 cycles at 40 uA, against the slow
threshold of at most 4. The model's comparator noise at FB is an estimate from
.noise of the divider and the preamplifier, 206, 174 and 242 uV (model bench,
same run). The enable transient at tt is plotted in doc/enable_tt.png (`make
main`, extracted pump).

`signoff run signoff/oramp_pump.toml` in the same run passes: Magic's and
KLayout's DRC find nothing, LVS matches the schematic, and the extracted pump
holds its row at every corner. The pump is 242.6 by 217.2 um
(52 591 um^2).

![pump layout](doc/oramp_pump_layout.png)

The controller draws no current inside d_cosim, so the supply current leaves
out its logic. The flow's power report estimates it at 17.2 uA in fast mode
and 16.8 uA in slow mode at 1.8 V (20 MHz clock, FIRE at a density of 0.15),
most of it in the clock pins of the flops and the clock tree. Pocket leakage
to the substrate is left out of every extracted figure, because Magic extracts
no deep n-well diode; the schematic gives 3.8 nA for the four pockets at
ff_hot (doc/layout.rst).

Four faults are planted by `signoff run`, each a patch in tests/faults applied
to a copy. A divider segment left out (caught by vout_fast), the controller
sampling raw FIRE (caught by the logic testbench, 1321 mismatches) and the PL3
driver fed from the PL2 phase (caught by the capacity row: 6.6, 0 and 27.7 uA)
are caught. The third flying capacitor drawn with 5 of its 11 units is not:
the model's capacity only falls to 198.6, 102.2 and 309.1 uA, above the 48 uA
row, and the fault stands in the pending list as a listed miss.

Records made outside CI, each with its run named in its page:

| record | target | page |
|---|---|---|
| node capacitance sweep at ss_cold, before and after the switch change | `make node_sweep` | doc/design_notes.rst |
| extracted node capacitance against the layout budget | `make node_cap` | doc/layout.rst |
| switch gate drive and plate-gap sweep, extracted pump, ss_cold | `make gate_drive`, `make reverse_charge` | doc/design_review.rst |
| each block's shortest bench at the five crossings | `make crossings` | doc/corners.rst |
| supply edge moved across the clock cycle | `make supply_sweep` | doc/corners.rst |
| device stress regulated and open loop, ff_hot and ss at -40 C, 1.98 V | `make stress` | doc/stress.rst |
| model: mean output and ripple against load, both speeds | `make load_sweep` | doc/model.rst |
| model: automatic mode under load steps and at fixed loads | `make mode_switch` | doc/model.rst |
| automatic mode through load steps, ss_cold and ff_hot, extracted pump | `make load_step` | doc/datasheet.rst |
| comparator offset histogram, 40 samples | `make offset_histogram` | doc/datasheet.rst |

With the loop open (VREF at VDD in the bench, no load) at ff_hot, the output
capacitor reaches 7.36 V, the third flying capacitor 5.84 V and the divider's
feed-forward MIM 5.40 V, above the 5.0 V over which the kit's documentation
(Device Details, MiM Capacitor) states the MIM model valid. The regulated
cases stay under it, and the excess stands in the pending list.

The sign-off command `signoff` is a tool that this project needs; it is
installed on the project's machines and is not part of this repository. Its
last line is its verdict, and only SIGNOFF PASS is signed off. Rows and parts
that are not met or not built yet stand in `signoff/pending`, which CI prints.
In the run above `signoff run signoff/oramp.toml` ends SIGNOFF OPEN, because
the half-array fault is not caught, and every row passes.

## Use

Set-up and the main job, the enable transient at tt with a plot of VOUT and
MODE in `doc/enable_tt.png`:

    python3 -m pip install -r requirements.txt && make main

The tests:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it
installs its packages, builds the RTL and the generated netlists, runs the
tests, runs `signoff run` on each configuration in `signoff/` and prints the
pending list. On 8 cores the run above took 32 min 57 s of wall time and
191.8 min of CPU time (user and system, /usr/bin/time). A second clean-clone run, of
commit f83aafa (documents changed only), printed the same values file in
30 min 40 s of wall time and 177.6 min of CPU time.

`make logic` compiles and runs the speed controller's self-checking
testbench and its reset test in Icarus, and `make flow` takes the controller
through the stock OpenROAD flow for sky130_fd_sc_hd (build/flow, about a
minute on two threads). Other targets run one bench at one
corner (`make regulation_fast CORNER=ss_cold`), draw the pump (`make layout`, into build/layout, and
`make layout_png` for its picture) and make the records in the table above.
The sweeps run `JOBS` ngspice runs at once (2 unless set).

## Blocks

| cell | content |
|---|---|
| oramp_stage | one CTS stage: transfer switch (2 x 3 um), MN/MP gate-drive pair (NCP-2), start-up diode, 20 pF of cap_mim_m3_1 in 11 units, pocket on the stage input |
| oramp_pump_out | output diode MD (4 x 10 um), nb charger and 0.9 pF boost capacitor (two MIMs in series), pocket on n3 |
| oramp_pump | three stages and the output stage; drawn by layout/oramp_pump.tcl from the kit's device generators |
| oramp_clkgen | CLK buffer, FIRE AND ALLOW gating latch, phase generator, four plate drivers whose last NMOS waits for replicas of the other pair (plates overlap high, never both low), strobe delay |
| oramp_comparator | resistor-biased NMOS preamplifier, StrongARM latch, SR latch |
| oramp_divider | 33 over 12 segments of res_high_po (3.3 over 1.2 MOhm) with MIM feed-forward |
| oramp_cout | 500 pF as 138 stacked pairs of cap_mim_m3_1 and cap_mim_m3_2 |
| oramp_speed | rtl/oramp_speed.sv (divide by eight, pin or automatic speed) in Icarus through d_cosim, between sky130_fd_sc_hd buffers |
| oramp | top level |

The divider and output capacitor netlists are typed out by
`cells/gen_passives.py`; every other cell is written by hand.

### Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VOUT | output | 4.50 V, 0 to 40 uA |
| CLK | input | 20 MHz pump clock |
| VREF | input | 1.2 V comparator reference |
| EN | input | 1 runs the pump; 0 holds P1 low and P2 high and resets the controller |
| SLOW | input | with AUTO = 0, 1 selects 2.5 MHz |
| AUTO | input | 1 lets the speed controller choose the speed from the firings |
| MODE | output | 1 while the pump runs at 20 MHz |

## Project

cells/ holds one subcircuit a file, layout/ the Magic script of the pump and
the script of its picture, benches/ the ngspice decks and their Python post
scripts (benches/crossings.toml adds the crossing corners), rtl/ the speed
controller and its testbenches, flow/ the controller's OpenROAD
configuration, constraints and run script, oramp/ the measurement code and
the cycle model, tests/ their tests (cases/ for the project's own inputs,
faults/ for planted faults), signoff/ the two configurations (oramp.toml for
the macro, oramp_pump.toml for the drawn pump), the copies of the locked
limits and the pending list, and doc/ the datasheet, the model page, the
design notes, the design review and the layout, corners and stress pages.

The Python packages are numpy, matplotlib and pytest from PyPI.
