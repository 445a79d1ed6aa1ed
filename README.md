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
in eight (2.5 MHz).

```
             VDD                                                       VOUT
              |                                                         |
  CLK --+--> oramp_clkgen --> PL1 PL2 PL3 PLB --> oramp_pump (3 CTS + MD) --+-- oramp_cout 500 pF
        |      ^    ^                                                   |
        |      |    +-- ALLOW <-- oramp_speed (SV in d_cosim) <-- EN SLOW AUTO
        |      +------- FIRE <-- oramp_comparator <-- FB <-- oramp_divider
        +-------------> STROBE (CLK fall + 5 ns)          VREF --^
```

## Results

All figures below come from the schematic, simulated in ngspice with the
kit's models. No block is drawn yet, so none comes from an extracted layout,
and the rows that the specification binds on the extracted pump are met on the
schematic pump only. The runs are `signoff sim signoff/oramp.toml BENCH
--corner CORNER`, each named in the table.

Figures from `signoff run signoff/oramp.toml` in a run of .ci/run on a clean clone of
commit 264769f, schematic netlists at every corner (tt: tt, 1.8 V,
27 C; ss_cold: ss, 1.62 V, -40 C, res and cap low; ff_hot: ff, 1.98 V, 105 C,
res and cap high).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| mean output, 40 uA, 20 MHz | 4.32 to 4.68 V | 4.5074 V | 4.5009 V | 4.5137 V | regulation_fast |
| mean output, 4 uA, 2.5 MHz | 4.32 to 4.68 V | 4.5096 V | 4.5032 V | 4.5161 V | regulation_slow |
| ripple, 40 uA, 20 MHz | at most 150 mV | 26.1 mV | 14.0 mV | 37.4 mV | regulation_fast |
| enable to within 2 %, 40 uA | at most 15 us | 5.49 us | 8.24 us | 3.99 us | enable |
| mean shift under 100 mV supply square | at most 30 mV | 0.54 mV | 0.74 mV | 0.22 mV | supply_ripple |
| comparator offset sigma, 40 samples | at most 4 mV | 0.740 mV | | | comparator_offset |
| supply current, 2.5 MHz, 4 uA | at most 80 uA | 40.6 uA | | | regulation_slow |
| worst mean error after enable, fast then slow | at most 180 mV | 20.2 mV | 7.6 mV | 32.1 mV | enable |
| efficiency, 40 uA, 20 MHz (stretch) | at least 40 % | 46.5 % | | | regulation_fast |
| ripple at tt (stretch) | at most 75 mV | 26.1 mV | | | regulation_fast |
| model against transistors | at most 40 mV | not built | | | |
| speed controller bench, reset test, flow | | not built | | | |

The enable transient overshoots to about 4.58 V at tt and then relaxes
through the load while the pump skips (doc/enable_tt.png). The output step of
one firing, printed by the regulation benches in the same run, is 22.2, 9.8
and 34.1 mV at tt, ss_cold and ff_hot at 40 uA and 20 MHz (regulation_fast),
and 23.9, 11.7 and 35.7 mV at 4 uA and 2.5 MHz (regulation_slow).

The controller draws no current inside d_cosim, so the supply current leaves
out its logic; no power estimate from the flow exists yet.

CPU time of one run (user time of `signoff sim` with one ngspice thread):

| bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| enable | 9 min 55 s | 10 min 13 s | 8 min 45 s |
| regulation_fast | 3 min 6 s | 3 min 59 s | 3 min 4 s |
| regulation_slow | 7 min 49 s | 6 min 49 s | 6 min 43 s |
| supply_ripple | 5 min 57 s | 7 min 37 s | 5 min 44 s |
| comparator_offset | about 12.5 s a sample | | |

The tt runs of regulation_fast and regulation_slow were timed alone with
/usr/bin/time, while up to four other ngspice runs shared the 8 cores; the
others come from earlier runs of the same circuit.

The sign-off command `signoff` is a tool that this project needs; it is
installed on the project's machines and is not part of this repository. Its
last line is its verdict, and only SIGNOFF PASS is signed off. Rows and parts
that are not met or not built yet stand in `signoff/pending`, which CI prints.

## Use

Set-up and the main job, the enable transient at tt with a plot of VOUT and
MODE in `doc/enable_tt.png`:

    python3 -m pip install -r requirements.txt && make main

The tests:

    python3 -m pip install -r requirements.txt && make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: it
installs its packages, builds the RTL and the generated netlists, runs the
tests, runs `signoff run` on each configuration in `signoff/` and prints the
pending list. On 8 cores the run above took 21 min 35 s of wall time and
127 min of CPU time (user and system, /usr/bin/time).

Other targets run one bench at one corner (`make regulation_fast
CORNER=ss_cold`), the switch gate-drive run at ss_cold (`make gate_drive`) and
the reverse-charge sweep of the plate gap at ss_cold (`make reverse_charge`)
and the loaded pump at ss_cold with 2.5 pF more on n1, n2 and n3, run on a
copy in build/margin (`make node_margin`).

## Blocks

| cell | content |
|---|---|
| oramp_stage | one CTS stage: transfer switch (2 x 3 um), MN/MP gate-drive pair (NCP-2), start-up diode, 20 pF of cap_mim_m3_1 in 11 units, pocket on the stage input |
| oramp_pump_out | output diode MD (4 x 10 um), nb charger and 0.9 pF boost capacitor (two MIMs in series), pocket on n3 |
| oramp_pump | three stages and the output stage |
| oramp_clkgen | CLK buffer, FIRE AND ALLOW gating latch, phase generator, four plate drivers whose last NMOS waits for replicas of the other pair (plates overlap high, never both low), strobe delay |
| oramp_comparator | resistor-biased NMOS preamplifier, StrongARM latch, SR latch |
| oramp_divider | 33 over 12 segments of res_high_po (3.3 over 1.2 MOhm) with MIM feed-forward |
| oramp_cout | 500 pF as 138 stacked pairs of cap_mim_m3_1 and cap_mim_m3_2 |
| oramp_speed | rtl/oramp_speed.sv in Icarus through d_cosim, outputs through sky130_fd_sc_hd__buf_2 |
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
| SLOW | input | 1 selects 2.5 MHz |
| AUTO | input | reserved for the automatic mode, which is not built yet |
| MODE | output | 1 while the pump runs at 20 MHz |

## Project

cells/ holds one subcircuit a file, benches/ the ngspice decks and their
Python post scripts, rtl/ the speed controller, oramp/ the measurement code,
tests/ its tests (cases/ for the project's own inputs, faults/ for planted
faults), signoff/ the configuration, the copy of the locked limits and the
pending list, and doc/ the design notes and the design review.

The Python packages are numpy, matplotlib and pytest from PyPI.
