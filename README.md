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
controller from the rate of firings. The blocks are joined in one top cell,
`oramp`, 766.5 by 421.5 um (0.323 mm^2), with every port on metal at its
boundary and a LEF abstract (doc/macro.rst).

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
025682c, with an empty HOME, on 8 cores: 1778 s of wall time and 146.0 min
of CPU time (user and system, children included), 12.1 min of it the whole
macro's configuration. In every bench of the macro with its blocks joined by
the schematic (signoff/oramp.toml), and in the model's block runs, five blocks are their Magic extractions
(capacitance only): the pump, the clock generator, the comparator, the
divider and the output capacitor. The cells file of each macro run, at each
corner, holds those five, each "extracted by Magic". The speed controller
runs as RTL in Icarus through d_cosim, so the values file of the sign-off run
labels the macro's rows "schematic". Corners: tt (tt, 1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res and cap low) and ff_hot (ff, 1.98 V, 105 C, res and
cap high). The reference manual of the macro is doc/datasheet.rst.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| mean output, 40 uA, 20 MHz | 4.32 to 4.68 V | 4.5093 V | 4.5033 V | 4.5154 V | regulation_fast |
| mean output, 4 uA, 2.5 MHz | 4.32 to 4.68 V | 4.5119 V | 4.5053 V | 4.5184 V | regulation_slow |
| ripple, 40 uA, 20 MHz | at most 150 mV | 28.1 mV | 17.6 mV | 38.6 mV | regulation_fast |
| enable to within 2 %, 40 uA | at most 15 us | 5.64 us | 7.79 us | 4.24 us | enable |
| mean shift under 100 mV supply square | at most 30 mV | 0.74 mV | 1.15 mV | 0.82 mV | supply_ripple |
| comparator offset sigma, 40 samples (extracted comparator and divider) | at most 4 mV | 0.882 mV | | | comparator_offset |
| supply current, 2.5 MHz, 4 uA | at most 80 uA | 69.0 uA (44.9 uA) | | | macro_light (regulation_slow) |
| worst mean error after enable, fast then slow | at most 180 mV | 11.0 mV | 5.6 mV | 16.5 mV | enable |
| efficiency, 40 uA, 20 MHz (stretch) | at least 40 % | 39.4 %, below the limit (45.6 %) | | | macro_auto (regulation_fast) |
| ripple at tt (stretch) | at most 75 mV | 28.1 mV | | | regulation_fast |
| model against transistors, mean at 40 uA | at most 40 mV | 0.44 mV | 0.49 mV | 0.02 mV | model |
| controller testbench failures (RTL, Icarus) | 0 | 0 | | | logic |
| unknown outputs after reset (RTL, Icarus) | 0 | 0 | | | logic |
| flow violations, sky130_fd_sc_hd | 0 | 0 | | | flow |
| worst setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 14.46 ns, 0.116 ns | | | flow |

The supply current and the efficiency are the whole extracted macro's, with
the controller as its routed kit cells (macro_light of `make macro_corners`
at 90d5808, and macro_auto of this run in automatic mode), and the figures in
parentheses come from the five-block decks, whose controller in d_cosim draws
no current.

The project's own rows, in the same run:

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| enable overshoot above the fast phase's final mean | at most 20 mV | 1.95 mV | 1.22 mV | 3.33 mV | enable |
| firing density, 40 uA, 20 MHz | at most 0.6 | 0.148 | 0.285 | 0.094 | regulation_fast |
| automatic mode at 40 uA, final mode and changes after 8 us | fast, at most 1 | fast, 0 | fast, 0 | fast, 0 | auto_heavy |
| automatic mode at 4 uA after 40 uA in fast mode, final mode and changes after 10 us | slow, at most 1 | slow, 0 | slow, 0 | slow, 0 | enable |
| controller testbench failures and unknown outputs after reset, routed netlist | 0, 0 | 0, 0 | | | logic_gates |
| model against the pump firing every cycle at 40 uA | at most 40 mV | 10.0 mV | 5.9 mV | 10.2 mV | model |
| model's pump capacity into 4.50 V, every cycle | at least 48 uA | 273 uA | 144 uA | 421 uA | model_capacity |
| shortest plate overlap | at least 0 ns | 0.205 ns | 0.097 ns | 0.288 ns | clkgen |
| longest plate overlap | at most 0.55 ns | 0.254 ns | 0.130 ns | 0.341 ns | clkgen |
| both plates low | 0 ns | 0 | 0 | 0 | clkgen |
| largest gate voltage of a pump device, 40 uA | at most 5.5 V | 3.35 V | 3.16 V | 3.46 V | regulation_fast |
| largest drain to source voltage, 40 uA | at most 10.5 V | 3.42 V | 3.37 V | 3.46 V | regulation_fast |
| largest MIM voltage, 40 uA | at most 5.0 V | 4.52 V | 4.51 V | 4.53 V | regulation_fast |
| largest gate, drain-source and MIM voltage, no load | 5.5, 10.5, 5.0 V | | | 3.46, 3.46, 4.54 V | stress_idle |
| output trip point, mean less and plus 3 sigma, 40 samples | within 45 mV of 4.50 V | -16.4, 16.2 mV | | | comparator_offset |

The output step of one firing, printed by the regulation benches in the same
run, is 24.3, 13.3 and 35.1 mV at tt, ss_cold and ff_hot at 40 uA and 20 MHz,
and 26.0, 15.1 and 36.5 mV at 4 uA and 2.5 MHz. In automatic mode the pump
fires 9.6, 18.4 and 6.0 times in 64 cycles at 40 uA, against the slow
threshold of at most 4. The model's comparator noise at FB is an estimate from
.noise of the divider and the extracted preamplifier, 163, 139 and 191 uV
(model bench, same run). The enable transient at tt is plotted in
doc/enable_tt.png (`make main` on a fresh clone of f3766b6, five blocks
extracted).

The extracted output capacitor is about 4 % larger than its MIM models
(524 pF at tt against 502 pF), mostly because Magic counts the upper metal
over each unit's lower plate as wiring as well (doc/output_capacitor.rst).
Every macro figure above carries that excess, which lowers the ripple and the
step by about as much.

### Drawn blocks

Each drawn block has its own configuration, signed off in the same CI run.
Every one ends SIGNOFF PASS: Magic's and KLayout's DRC find nothing, LVS
matches the schematic, and the extraction holds the block's rows at every
corner. doc/layout.rst describes the pump, doc/front_end_layout.rst the
comparator, divider and clock generator, and doc/output_capacitor.rst the
output capacitor.

| configuration | cell, size | rows on the extraction | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| oramp_pump.toml | pump, 242.4 by 217.0 um | output at 40 uA, every cycle, at least 4.55 V | 6.080 V | 5.275 V | 6.910 V |
| oramp_comparator.toml | comparator, 62.4 by 43.6 um | offset without mismatch, within 0.5 mV | -0.025 mV | 0.054 mV | -0.062 mV |
| | | wrong decisions at 1 mV overdrive, 0 | 0 | 0 | 0 |
| oramp_divider.toml | divider, 101.5 by 111.2 um | dc tap ratio within 0.1 % of 12/45 | 0.2666668 | 0.2666667 | 0.2666670 |
| | | step_follow within 1 % of 1 | 1.0011 | 0.9979 | 1.0043 |
| oramp_clkgen.toml | clock generator, 79.2 by 78.6 um | shortest and longest plate overlap, pump on the plates, 0 to 0.55 ns | 0.269, 0.312 ns | 0.413, 0.464 ns | 0.227, 0.265 ns |
| | | both plates low, wrong and missed firings, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| oramp_cout.toml | output capacitor, 384.9 by 412.2 um | VOUT to VSS, 440 to 600 pF | 524.0 pF | 466.0 pF | 585.3 pF |
| | | share outside the MIM models, at most 6 % | 4.25 % | 4.78 % | 3.80 % |

The output capacitor is 138 stacked pairs. In a stack the m3_1 top plate and
the m3_2 bottom plate are one metal4 shape, so its netlist gives each m3_1
unit from VOUT to VSS and each m3_2 unit from VSS to VOUT: metal4 carries
VOUT, and metal3 and metal5 carry VSS. Its extraction took 13.5 s.

The speed controller is placed and routed by the stock OpenROAD flow into an
80 by 80 um die (91 cells, 24 of them flip-flops). `make layout` routes it
once, in build/layout_flow, and copies its GDS and final Verilog to
build/layout, because the flow bench empties build/flow during sign-off.
`flow/gate_netlist.py` types out its gate-level netlist of kit cells as a
SPICE subcircuit with the ports of cells/oramp_speed.spice, for the LVS of a
top cell. The self-checking testbench and the reset test run on the routed
netlist with the kit's cell models in Icarus (logic_gates, above). The top
cell places its GDS beside the clock generator, and the whole macro's
configuration simulates it as transistors (below).

`make node_cap` (run at commit 7bb37c2, the same divider) gives 22.4 fF of
wiring on FB in the extracted divider beyond its MIM units' own capacitance,
against a budget of 50 fF.

![pump layout](doc/oramp_pump_layout.png)

![comparator layout](doc/oramp_comparator_layout.png)

![divider layout](doc/oramp_divider_layout.png)

![clock generator layout](doc/oramp_clkgen_layout.png)

![output capacitor layout](doc/oramp_cout_layout.png)

![speed controller layout](doc/oramp_speed_layout.png)

Pocket leakage to the substrate is left out of every extracted figure,
because Magic extracts no deep n-well diode; the schematic gives 3.8 nA for
the four pockets at ff_hot (doc/layout.rst). The other drawn blocks have no
deep n-well.

### Whole macro

`signoff/oramp_macro.toml` signs off the top cell as one flat extraction
(capacitance only) with the controller as its routed kit cells. In the
clean-clone CI run of 025682c it passed Magic's and KLayout's DRC, LVS, the
LEF check and the lock, and ended SIGNOFF OPEN on its two coupling rows,
which stand in the pending list. It ran first, on a core of its own, and took
880 s of wall time and 12.1 CPU-minutes. Magic's antenna check of the top
cell (`make antenna`, the project's own, in the same run) counted 0
violations. The figures below come from the whole extracted macro.

| row | limit | tt | bench |
|---|---|---|---|
| mean output, automatic mode, 40 uA, 20 MHz | 4.32 to 4.68 V | 4.5108 V | macro_auto |
| largest departure of a 1 us mean from the first | within 10 mV | -1.69 mV | macro_auto |
| MODE at the end | high | high | macro_auto |
| supply current (printed) | | 255.3 uA | macro_auto |
| capacitance from FB to a switching net (STROBE) | at most 0.5 fF | 0.510 fF (pending) | coupling |
| capacitance from VREF to a switching net (STROBE) | at most 0.5 fF | 0.510 fF (pending) | coupling |

Both couplings are the comparator's own STROBE wire crossing its two input
wires (0.508 fF each in its own extraction); no plate net comes within
Magic's 8 um halo of FB or VREF. `make macro_corners` (run at 90d5808, the
same circuits) gives 4.5054 V, -0.92 mV and MODE high at ss_cold and
4.5246 V, 1.92 mV and MODE high at ff_hot. doc/macro.rst has the
floorplan, the ports and these records.

![hard macro layout](doc/oramp_layout.png)

### Planted faults

Five faults are planted by `signoff run`, each a patch in tests/faults applied
to a copy, and four are caught. The PL3 driver drawn on the PL2 phase in the
clock generator's script is caught by the capacity row (1.1, 0 and 26.5 uA
against at least 48 uA), and the controller sampling raw FIRE by the logic
testbench (1321 mismatches). A bottom segment left out of the divider's
shared counts is caught by the divider's own tap ratio row (0.25 at every
corner). A strap drawn at both ends of a pair of the comparator's FB load
segments, which shorts the pair, is caught by the comparator's offset row
(11.5 to 15.2 mV). The third flying capacitor drawn with 5 of its 11 units
is not: the model's capacity only falls to 198.8, 105.5 and 310.4 uA, above
the 48 uA row, and the fault stands in the pending list as a listed miss.

### Records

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
| automatic mode through load steps, ss_cold and ff_hot | `make load_step` | doc/datasheet.rst |
| comparator offset histogram, 40 samples | `make offset_histogram` | doc/datasheet.rst |
| whole macro at ss_cold and ff_hot, light-load current, five-block comparisons | `make macro_corners` | doc/macro.rst |
| coupling onto FB and VREF in the flat extraction | `make coupling` | doc/macro.rst |

These records, but the last two, were made before the front end was drawn,
with the pump as the only extracted block, and were not run again with five
extracted blocks.

With the loop open (VREF at VDD in the bench, no load) at ff_hot, the output
capacitor reaches 7.36 V, the third flying capacitor 5.84 V and the divider's
feed-forward MIM 5.40 V, above the 5.0 V over which the kit's documentation
(Device Details, MiM Capacitor) states the MIM model valid (make stress,
pump extracted, front end schematic). The regulated cases stay under it, and
the excess stands in the pending list. No over-voltage limit is planned,
because the macro has no reference that can hold one (pending list).

The sign-off command `signoff` is a tool that this project needs; it is
installed on the project's machines and is not part of this repository. Its
last line is its verdict, and only SIGNOFF PASS is signed off. Rows and parts
that are not met or not built yet stand in `signoff/pending`, which CI prints.
In the run above `signoff run signoff/oramp.toml` ends SIGNOFF OPEN, because
the half-array fault is not caught, and every row passes.
`signoff run signoff/oramp_macro.toml` ends SIGNOFF OPEN on its two coupling
rows, and every drawn block's configuration ends SIGNOFF PASS.

## Use

Set-up and the main job, the enable transient at tt with a plot of VOUT and
MODE in `doc/enable_tt.png`:

    python3 -m pip install -r requirements.txt && make main

On a fresh clone of f3766b6 with an empty HOME it took 10 min 49 s of wall
time, most of it the 46 us enable run, beside other runs on the same
machine. The tests:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it
installs its packages, builds the RTL, the layouts and the generated
netlists, runs the tests, runs `signoff run` on each configuration in
`signoff/` and Magic's antenna check of the top cell (`make antenna`), and
prints the pending list, each run's minutes and its own CPU and wall time,
with the whole macro's beside them. It never starts more runs than `nproc`
gives cores. The whole macro's configuration starts first, on a core of its
own. With six cores or more the macro's five-block configuration takes all
but two cores, and the drawn blocks' configurations and the antenna check run
one after another on the last; with fewer, those run beside the whole macro,
and the five-block configuration then takes every core. The run above took
1778 s of wall time and 146.0 min of CPU time on 8 cores, of which the whole
macro's configuration took 880 s and 12.1 min; the design notes give each
run's minutes (CI: the whole macro). The budget is 150 CPU-minutes for
everything but the whole macro and 30 for it, so that a 2-core machine can
finish within the 120 minutes that a landing allows. A clean-clone run of
f3766b6 (the same circuits, with these documents in part) held to two cores
(`taskset -c 0,1`, so that `nproc` gives 2) printed the same values tables in
5130 s of wall time and 160.1 min of CPU time, of which the whole macro took
983 s and 16.4 min, while other runs used the machine's other six cores. A
clean-clone run of 7cfd6f3 alone on 8 cores printed the same tables in 1773 s
and 160.7 min (the whole macro 961 s and 15.6 min): the CPU time of the same
work varies from 146 to 161 min on this machine.

`make logic` compiles and runs the speed controller's self-checking
testbench and its reset test in Icarus, and `make flow` takes the controller
through the stock OpenROAD flow for sky130_fd_sc_hd (build/flow, about a
minute on two threads). Other targets run one bench at one
corner (`make regulation_fast CORNER=ss_cold`), draw the five drawn blocks and the top cell
(`make layout`, into build/layout, and `make layout_png` for their pictures)
and make the records in the table above. Every target that simulates the
macro builds the layouts first. `make layout` also writes the top cell and
its LEF abstract (build/layout/oramp.gds and oramp.lef), and routes the controller in
build/layout_flow, when its RTL, flow configuration or constraints are newer
than its GDS, and writes its GDS, final Verilog and gate-level SPICE netlist
into build/layout. `make logic_gates` runs the testbench and the reset test
on that routed netlist with the kit's cell models.
The sweeps run `JOBS` ngspice runs at once (2 unless set).

## Blocks

| cell | content |
|---|---|
| oramp_stage | one CTS stage: transfer switch (2 x 3 um), MN/MP gate-drive pair (NCP-2), start-up diode, 20 pF of cap_mim_m3_1 in 11 units, pocket on the stage input |
| oramp_pump_out | output diode MD (4 x 10 um), nb charger and 0.9 pF boost capacitor (two MIMs in series), pocket on n3 |
| oramp_pump | three stages and the output stage; drawn by layout/oramp_pump.tcl from the kit's device generators |
| oramp_clkgen | CLK buffer, FIRE AND ALLOW gating latch, phase generator, four plate drivers whose last NMOS waits for replicas of the other pair (plates overlap high, never both low), strobe delay; drawn by layout/oramp_clkgen.tcl |
| oramp_comparator | resistor-biased NMOS preamplifier in common centroid, StrongARM latch, SR latch; drawn by layout/oramp_comparator.tcl |
| oramp_divider | 33 over 12 segments of res_high_po (3.3 over 1.2 MOhm) with MIM feed-forward and a trim unit for FB's own load; drawn by layout/oramp_divider.tcl |
| oramp_cout | 500 pF as 138 stacked pairs of cap_mim_m3_1 and cap_mim_m3_2; drawn by layout/oramp_cout.tcl |
| oramp_speed | rtl/oramp_speed.sv (divide by eight, pin or automatic speed) in Icarus through d_cosim, between sky130_fd_sc_hd buffers; routed by the stock flow into build/layout |
| oramp | top cell: the blocks placed and wired, antenna diodes on the input nets, guard ring round the comparator and divider; drawn by layout/oramp.tcl |

The divider and output capacitor netlists are typed out by
`cells/gen_passives.py`, the divider's from `cells/oramp_divider.counts`,
which its layout script reads too. Every other cell is written by hand. The
schematics of the drawn cells carry no wire estimates and no pocket diodes.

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

cells/ holds one subcircuit a file, layout/ the Magic script of each drawn
block and the script of their pictures, benches/ the ngspice decks and their Python post
scripts (benches/crossings.toml adds the crossing corners), rtl/ the speed
controller and its testbenches, flow/ the controller's OpenROAD
configuration, constraints, run script and gate-level netlist writer,
oramp/ the measurement code and the cycle model, tests/ their tests (cases/
for the project's own inputs, faults/ for planted faults), signoff/ the
configurations (oramp.toml for the macro with its blocks joined by the
schematic, oramp_macro.toml for the whole drawn macro, and oramp_pump,
oramp_comparator, oramp_divider, oramp_clkgen and oramp_cout for the drawn
blocks), the copies of the locked limits and the pending list, and doc/ the
datasheet, the model page, the design notes, the design review, the four
layout pages (pump, front end, output capacitor, hard macro) and the corners
and stress pages. benches/macro_records.toml, macro_gates.toml and
macro_five.toml hold the whole-macro records that CI does not run.

The Python packages are numpy, matplotlib and pytest from PyPI.
