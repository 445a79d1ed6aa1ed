Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the bench and corner that gave them. They come from the
schematic unless they are said to come from the extracted pump.

Pump: charge returned at every plate edge
-----------------------------------------

The pump's transfer switches are static CTS devices with the MN/MP gate-drive
pair of Wu and Chang's second pump (NCP-2 in Shah's thesis "Charge Pump
Circuit", section 5.2). The first pump (transfer switches 40 um wide, MN
4 um, plates overlapping high by 1 ns) gave only 4.03 V open-circuit at ss_cold (pump_open). Its cycle table
showed MS3, which conducts during rest, passing charge from n3 back into n2 as
P1 rose. MN3 only turns the switch off once n3 is a threshold above n2, and a
wide switch keeps the two nodes together, so the drive never builds up before
P2 falls. The same happens to MS1 against VDD and to MS2 at the end of a
firing. Leaving both plates low instead (4.06 V at a 1 ns gap) only moves the
loss to the other edge.

The switches were narrowed to 20 um, so that a 1 ns plate edge outruns them and
MN gets its threshold within the edge, and MN was widened to 16 um with MP
reduced to 1 um by 1 um. The open-circuit output at ss_cold rose to 5.11 V at
zero gap, 5.06 V at 0.3 ns either way and 4.88 V at 1 ns both high. The clock
generator's plate gap is therefore kept short, and at 40 uA with every cycle
firing the output is 4.64 V at ss_cold with a 0.3 ns gap (pump_open, rl of
112.5 kOhm).

Speed controller: two counts per clock edge
-------------------------------------------

With the bridge thresholds at 0.7 and 0.9 V, slow mode allowed one cycle in
four instead of eight. The clock passed through the bridge's unknown band, and
Verilog treats both 1 to x and x to 0 as falling edges. The input bridge now
has a single threshold at 0.8 V.

Clock generator: plate edge and gap
-----------------------------------

A 150 um final PMOS gave a 2.26 ns plate rise at ss_cold. It was widened to
260 um with a 14/36 um pre-driver, for 1.72 ns. The gap delay inverters were
first sized at L of 0.8 to 1.2 um for a 1 ns gap, which the pump cannot
afford (see above), and then used L of 0.3 um for 0.21 to 0.55 ns over the three
corners (clkgen). The longest overlap at ff_hot was 0.552 ns, over the
0.55 ns bound, so the delay devices were shortened to L of 0.25 um, for 0.16
to 0.52 ns. The delay chain was later replaced (next entry). The final stages use L of 0.18 um because at 0.15 um their
off-state leakage gave 48.6 uA of idle current at ff_hot. It is now 14.6 uA.

Clock generator: overlap at 105 C and 1.62 V
--------------------------------------------

With fixed delay inverters setting the overlap, ``make crossings`` gave
0.658 ns at ff and 0.676 ns at ss, both at 105 C and 1.62 V, against the
0.55 ns bound. The overlap followed the drive ratio of the last driver stage:
the lagging NMOS fall is slow when hot, and the leading PMOS rise slow when
cold with high capacitance. Four resizings (delay devices at L of 0.2 um, NOR
PMOS 8 um, last NMOS 90 um, and 90 um with L of 0.3 um) kept a spread of about
0.53 ns and only moved the miss to ss_cold_rc_high.

The release of each pair's last-stage NMOS now waits for the other pair to
rise, in three recorded attempts (clkgen bench, overlap shortest and longest
in ns, never both low in any of them):

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_1v62
     - ss_cold_rc_high
     - ff_hot_rc_low
   * - delay inverters
     - 0.318, 0.476
     - 0.159, 0.396
     - 0.410, 0.522
     - 0.235, 0.348
     - 0.454, 0.658
     - 0.504, 0.676
     - 0.127, 0.338
     - 0.352, 0.489
   * - 1: a NAND senses the other pair's plates and releases the last NMOS
       through a NOR; last-stage gates split
     - 0.984, 1.066
     - 1.227, 1.358
     - 0.931, 0.974
     - 0.788, 0.877
     - 1.236, 1.319
     - 1.261, 1.389
     - 1.428, 1.564
     - 0.790, 0.831
   * - 2: as 1, with 8 um low-threshold NMOS in the NAND and the last NMOS at
       100 um
     - 0.661, 0.737
     - 0.850, 0.978
     - 0.611, 0.633
     - 0.532, 0.596
     - 0.801, 0.888
     - 0.891, 1.013
     - 0.969, 1.096
     - 0.525, 0.563
   * - 3: as 2, the NAND senses replicas of the other pair's last stages
     - 0.256, 0.336
     - 0.141, 0.288
     - 0.343, 0.351
     - 0.167, 0.234
     - 0.392, 0.467
     - 0.374, 0.493
     - 0.112, 0.257
     - 0.302, 0.333

A gate that senses the real plate trips only near half supply, so the
overlap held the lagging stage's whole delay. Each replica is the last stage
scaled by 1/50 (PLB's by 1/10) on its own MIM, charged about three times
faster than the plate, so the release tracks the leading PMOS and the
capacitor corner at a fraction of the plate's delay. The plate falls are now
0.67 to 1.24 ns (0.93 to 1.73 ns before), the driver charge beyond the plates
rose from 2.6 to 3.7 % to 4.9 to 7.1 %, and pump_loaded at ss_cold on the
extracted pump fell from 5.294 to 5.249 V, which was not traced further. The
overlap is measured with the clkgen bench's MIM loads, not with the pump.

Clock generator: strobe delay
-----------------------------

The strobe's RC delay was 9.4 to 10.5 ns on one edge against 5.6 to 6.2 ns on
the other, because a long-channel sense PMOS switched the ramp at 1.05 V rising
and 0.56 V falling. A short PMOS against a long weak NMOS and a shorter
resistor give 4.6 to 6.0 ns over the three corners.

Comparator: unequal load on the StrongARM
-----------------------------------------

A NAND latch driven straight from the StrongARM's outputs loaded them with a
capacitance that depended on its own state, and the StrongARM chose one side
even with 12 mV at its input. Two equal inverters now sit between the
StrongARM and a NOR latch, so both outputs see the same load at every
decision.

Comparator: wrong decisions from the time step
----------------------------------------------

With trapezoidal integration and 2 ns steps the integration error at the
StrongARM's regenerating nodes outweighed up to 5 mV at FB, and FIRE chattered
near the trip. The offset deck uses gear integration with trtol of 1, which
agrees within 0.02 mV with a 0.1 ns trapezoidal run at a fifth of its cost.

Supply ripple: the co-simulator does not survive a reset
--------------------------------------------------------

The supply-ripple deck first ran three transients with ``alterparam`` and
``reset``. After the reset, d_cosim reported no inputs and outputs and the run
was void. The three cases are now consecutive windows of one transient (10 us each),
with the square wave switched on by counted pulses in the second and third
windows.

Measurement: numbers that Python accepts
----------------------------------------

Python's float conversion accepts ``nan``, ``inf`` and ``1_0``, so a garbled
record could have been read as valid. The record reader checks every field's
characters before conversion and every value for finiteness.

Pump: node capacitance at ss_cold
---------------------------------

Layout adds its wiring, the array edges and each pocket's deep n-well to the
pump nodes. ``make node_sweep`` adds 0 to 2.5 pF to each of n1, n2 and n3 on
copies of the schematic and runs regulation_fast at ss_cold on each. With the
first switches (4 x 5 um) it gave:

.. list-table::
   :header-rows: 1

   * - Added (pF)
     - Mean (V)
     - Ripple (mV)
     - Firing density
     - Efficiency (%)
   * - 0
     - 4.5009
     - 14.0
     - 0.387
     - 41.7
   * - 0.5
     - 4.5000
     - 12.3
     - 0.466
     - 36.2
   * - 1.0
     - 4.4990
     - 10.0
     - 0.595
     - 29.6
   * - 1.5
     - 4.4978
     - 7.9
     - 0.832
     - 22.0
   * - 2.0
     - 4.4432
     - 26.6
     - 1
     - 17.6
   * - 2.5
     - 4.3543
     - 76.8
     - 1
     - 16.1

The loop stopped skipping between 1.5 and 2.0 pF, well inside what a careless
drawing adds. The every-cycle output moves by about 0.24 V a picofarad at
ss_cold, which is 3 VDD times the change of C/(C+Cs), so the cure is output
headroom rather than a lower sensitivity. pump_loaded (the pump driven by the
clock generator, firing every cycle at 40 uA) was run at ss_cold with 2 pF
more on each node for each candidate:

.. list-table::
   :header-rows: 1

   * - Change from the first pump
     - Output (V)
   * - none
     - 4.458
   * - 12 flying units
     - 4.539
   * - MD 60 um
     - 4.471
   * - MN 32 um
     - 4.471
   * - plate drivers 1.5 times wider
     - 4.538
   * - switch 6 x 5 um
     - 4.225
   * - switch 3 x 5 um
     - 4.574
   * - switch 2 x 5 um
     - 4.676
   * - switch 1 x 5 um
     - 4.744
   * - switch 2 x 3 um
     - 4.737
   * - switch 1 x 3 um
     - 4.716

A wide switch still passes charge back at every plate edge until MN has
pulled its gate down, and below about 5 um the flying capacitor no longer
settles within the phase. The switch is now 2 x 3 um, with the 11 flying units
kept. pump_loaded without added capacitance gives 5.16, 5.97 and 6.80 V at
ss_cold, tt and ff_hot. The sweep repeated on the new switch:

.. list-table::
   :header-rows: 1

   * - Added (pF)
     - Mean (V)
     - Ripple (mV)
     - Firing density
     - Efficiency (%)
   * - 0
     - 4.5023
     - 16.8
     - 0.321
     - 46.8
   * - 0.5
     - 4.5014
     - 15.2
     - 0.356
     - 43.2
   * - 1.0
     - 4.5006
     - 13.8
     - 0.402
     - 39.3
   * - 1.5
     - 4.5000
     - 12.3
     - 0.460
     - 35.2
   * - 2.0
     - 4.4992
     - 10.6
     - 0.541
     - 30.7
   * - 2.5
     - 4.4987
     - 9.2
     - 0.662
     - 25.9

All figures are from the schematic (regulation_fast and pump_loaded at
ss_cold). The loop skips over the whole range, and at the layout budget of
0.8 pF a node the density stays near 0.38.

Reverse-charge record against the clock generator
-------------------------------------------------

pump_reverse drives the plates from bench sources (1 ns edges through 30 ohm,
0.3 ns overlap) and gave 4.65 V at 40 uA every cycle for the first pump at
ss_cold. pump_loaded, with the plates from the clock generator, gave 4.94 V
for the same pump and corner. The first figure set the headroom of 0.14 V
quoted in the plan. The difference was not traced further. Margins are now
judged on pump_loaded, because it has the real drivers.

Boost capacitor: a floating midpoint
------------------------------------

Two MIMs in series keep the boost capacitor at or under 5.0 V, but their
midpoint (nbm) has no DC path. The operating point failed on a singular
matrix at that node, the transient then started with VOUT at 0 V, and
regulation_fast reported a 3 V ripple. Every bench that includes the pump now
sets the midpoint by ``.ic``, half way between nb and PLB where the bench
starts near regulation. On silicon its charge is fixed at power-up, with both
plates at 0 V, and only the two capacitors' own leakage moves it.

Divider: the tap lagged a fast rise of the output
-------------------------------------------------

The feed-forward capacitor was four units against eleven, the resistive ratio
of 12 over 45, but FB also carries the comparator's input, the resistors' own
capacitance and the wiring, about 0.35 pF in all. The tap followed a 20 mV
step at 0.977, 0.975 and 0.980 of its DC ratio (divider bench at tt, ss_cold
and ff_hot), so during enable FB read low, the loop kept firing past the trip,
and the output relaxed back over the divider's time constant of about 13 us.
The enable bench at tt gave an overshoot of 54.7 mV (the largest 1 us mean
after the output first reaches 4.50 V, less the fast phase's final mean), and
the fast mean of 4.5216 V was still falling at the slow step. A 7.8 um unit
beside the four feed-forward units brings the step to 1.000, 0.997 and 1.003
of the DC ratio, and the enable bench then gives an overshoot of 1.23, 1.37
and 2.32 mV at tt, ss_cold and ff_hot, with fast means of 4.5073, 4.5023 and
4.5111 V. Both enable runs simulated the extracted pump and the schematic
divider and comparator.

Layout: MIM top plates counted twice
------------------------------------

Magic extracts every MIM unit's metal4 top plate as coupled to its metal3
bottom plate, although the capm plate between them is at the top plate's
potential. ``make node_cap`` shows 80.1 fF a unit, 0.88 pF a stage, across
each flying capacitor. The generator and the extraction rules are the kit's,
so nothing was changed. node_cap prints the term in a column of its own, and
the pump's real added load is 99 to 112 fF a stage node. In simulation the
term reads as 4.4 % more flying capacitance: pump_loaded at ss_cold on the
extracted pump gave 5.294 V, and 5.274 V with the term removed by hand.

Layout: LVS does not see the deep n-well tie
--------------------------------------------

Magic extracts no pocket diode, so a pocket whose deep n-well sits on the
wrong node still passes LVS. The planted layout fault therefore moves the
guard rings, which are the transistor bodies, to the stage output, and LVS
catches it.

Layout: metal1 notch beside MD
------------------------------

The first DRC run found MD's last source column and its gate riser, both on
n3, with via pads 0.09 um apart at one strap. The gate riser now sits 0.75 um
past the last column.

Benches: inner nets of the pump in the macro benches
----------------------------------------------------

Once the pump was simulated from its extraction, the macro benches could no
longer reach v(xdut.xpump.x1.g) or the boost midpoint inside oramp_pump_out:
the extraction is flat and its nets are renamed, and the sign-off tool maps
probe names only for a drawn cell that the deck instantiates itself, not one
inside the included top level. The switch gates (g1 to g3) and the boost
midpoint (nbm) are now nets of oramp_pump itself, with the same names in the
schematic and the extraction.

Speed controller: raw FIRE hidden by the allowed slots
------------------------------------------------------

Counting raw FIRE instead of FIRE AND ALLOW shows only in a fast window that
opens in a cycle with ALLOW low, that is the first cycle after reset or the
cycle in which AUTO takes effect during pin slow mode, because ALLOW is 1 in
fast mode and the slow-mode streak looks at allowed slots only. The
testbench therefore plans a firing in that blocked first cycle within windows
of exactly 4 to 7 allowed firings, and the planted fault of that kind gives
1335 mismatches (``make logic`` on a patched copy).

Speed controller: unknown check in Icarus
-----------------------------------------

``$isunknown({allow, mode})`` returned 1 for a known 0 and 1 under Icarus 13,
so the first reset test counted every sample as unknown. Each bit is now
compared alone with ``=== 1'b0`` and ``=== 1'b1``.

Speed controller: pins from another clock
-----------------------------------------

The first automatic controller used SLOW and AUTO straight in the next-state
logic of ALLOW and MODE, and its constraints had to assume that the system
changes them a quarter period after the CLK rise. They come from logic on
another clock, so each now passes two flops on the CLK fall before it is
used, and the flow bounds only their wire to the first flop. A pin change
takes effect two falls later. The flow's power estimate rose from 14.5 to
17.4 uA with the four flops.

Flow: one library a session
---------------------------

With the slow and fast libraries loaded in one OpenROAD session, the slack
and power of every library after the first moved (10.468 ns setup alone
against 10.405 ns loaded second, 14.20 against 14.45 uA). ``flow/run.py``
now times each corner in a session of its own. At 1.60 V the kit's cold ss
library is slower than its hot one on this design (0.19 ns on the worst
path), so it is the slow corner. ``sta::max_fanout_violation_count`` crashed
OpenROAD when it was the first fanout check of a session, so the figure
script runs ``report_check_types -max_fanout`` first. Left free, the clock
tree used three clkbuf_16 for twenty flops, and the estimate was 18.8 uA;
the tree is now limited to clkbuf_4. The stock flow writes a scratch file into
its current folder, so it is run from build/flow with its own makefile named,
never from the installed flow's folder.

Model: returned charge against the output drop
----------------------------------------------

The charge returned at the plate edges and a constant drop of the output
device lower every every-cycle output alike, so a fit of both to two loads is
degenerate. Vd is measured from the 80 uA waveform (n3 less VOUT at the end of
the firing) and only the returned charge is fitted. Fitting an output-device
resistance or a scale on Rsw had no solution either, because the transistor
pump's spread between 10 and 80 uA (625 mV at ss_cold) is smaller than the
model's even with ideal switches (637 mV).

Model: no settled output without load
-------------------------------------

Without load the every-cycle output creeps up on the output device's
subthreshold current and was still rising 14 mV over the last cycles of a
10 us run at tt. The light fit point is 10 uA (450 kOhm) instead.

Model: input-referred noise of a clocked comparator
---------------------------------------------------

``inoise_total`` of the preamplifier read 440 uV at tt, because the input
pair's noise referred to the input stays flat up to 10 GHz while the gain
falls. The estimate is now the output noise divided by the low-frequency gain
(12.7 at tt), 206 uV at FB. ngspice uses KLU by default here, so the noise deck
sets ``option sparse``.

Model: paths in sim_args
------------------------

ngspice lowers the case of a path given in d_cosim's ``sim_args``, so the
model bench links the compiled controller into its own run folder, as the
sign-off tool does for decks.

Speed controller: chatter with a slow threshold of 5
----------------------------------------------------

With slow after at most 5 firings in 64 cycles, slow mode could fill up to
0.63 of the allowed slots, close to the 2/3 at which a regular pattern holds
three firings in a row and returns to fast. The model's mode-switch record
changed mode again and again at fixed loads at every corner, at 36 to 40 uA
at ff_hot among them. SLOW_MAX_FIRINGS is now 4, and no fixed load from 1 to
48 uA changes mode in the model (model page).

Faults: half a flying array is within the margin
------------------------------------------------

The third stage's array drawn with 5 of its 11 units lowers the model's
capacity into 4.50 V only to 198.6, 102.2 and 309.1 uA at tt, ss_cold and
ff_hot, above the 48 uA row, because the extracted pump delivers about three
times the row's current. The fault stays planted and listed as not caught. A
second fault, the PL3 driver fed from phase2_n, takes the capacity at ss_cold
to 0 (``signoff sim ... model_capacity --corner ss_cold`` on a patched copy),
and the row catches it.

Comparator: unequal wire on the StrongARM outputs
-------------------------------------------------

In the first drawn comparator set_n crossed the axis on metal3 over reset_n
on metal2, so one output carried the crossing's overlap to the other and the
two saw unequal capacitance. The extracted comparator without mismatch gave
an offset of -0.46 mV at ff_hot (comparator_offset of
signoff/oramp_comparator.toml), within 0.04 mV of its 0.5 mV row. Each output
now crosses on its own bridge, set_n on metal3 and reset_n on metal1, which
brings the two nets within 0.07 fF of each other and the offset to -0.06 mV
at ff_hot.

Clock generator: overlap with the drawn wire
--------------------------------------------

The first drawn clock generator kept the schematic's sizes. Its extraction in
the clkgen bench of signoff/oramp.toml gave a longest plate overlap of 0.588,
0.721 and 0.552 ns at tt, ss_cold and ff_hot, above the 0.55 ns row. The
drawn wire is most of the load of the small nets: about 28 fF on the clock
inverter's output, 40 fF on each phase line across the drivers, 18 to 32 fF
on each replica and 25 fF on the gate boost replica, which delayed the
release of each pair's last NMOS. The clock and phase inverters were doubled,
the gate boost predriver and its replica widened, the replica MIMs cut from
7 to 2.5 um (2 um for the gate boost) so that the wire carries their load,
and the strobe resistor shortened from 55 to 37 um, because the drawn strobe
nets had added 1.9 ns to the strobe delay at tt.

CI: slower benches with the front end extracted
-----------------------------------------------

With all four drawn blocks extracted, the macro's configuration took 50 min
of wall time on 8 cores (``signoff run signoff/oramp.toml -j 8`` at commit
db887dd), against 20.8 min for its rows before. The extracted clock generator
and comparator have 227 transistors against 125 in their schematics before
drawing, because every drawn finger is a device of its own, and device
evaluation was 69 % of the run time of a 4 us regulation_fast run (ngspice's
``rusage all``). KLU gave 4 % on the same run, so it was not taken.

The benches whose windows outlast their figures were shortened, and the
divider-segment fault, which reran regulation_fast at every corner, was left
to the divider's own configuration. The table gives the rows before (run of
db887dd) and after (CI run of dfa0e02), at tt, ss_cold and ff_hot. CI then
took 30 min 0 s of wall time, and 28 min 13 s in a second run (commit
a9e320e, the same figures).

.. list-table::
   :header-rows: 1

   * - Bench, change
     - Figure
     - Before
     - After
   * - regulation_fast, 25 to 15 us
     - mean output (V)
     - 4.50969, 4.50341, 4.51617
     - 4.50973, 4.50348, 4.51617
   * -
     - ripple (mV)
     - 29.41, 18.57, 39.93
     - 29.41, 18.46, 39.83
   * -
     - efficiency at tt (%)
     - 45.73
     - 45.67
   * - regulation_slow, 60 to 30 us
     - mean output (V)
     - 4.51190, 4.50566, 4.51854
     - 4.51178, 4.50561, 4.51840
   * -
     - supply current at tt (uA)
     - 45.23
     - 44.87
   * - enable, slow phase 40 to 25 us
     - settle (us)
     - 5.44, 7.44, 4.14
     - 5.44, 7.44, 4.14
   * -
     - worst mean error (mV)
     - 11.73, 5.76, 17.44
     - 11.54, 5.93, 16.41
   * - supply_ripple, windows 15 to 10 us
     - mean shift (mV)
     - 0.87, 1.52, 0.15
     - 0.94, 1.51, 0.43
   * - auto_heavy, 30 to 20 us
     - final mode, changes
     - fast, 0 at every corner
     - fast, 0 at every corner
   * - auto_light, 60 to 35 us
     - final mode, changes
     - slow, 0 at every corner
     - slow, 0 at every corner
   * - model, its regulation run 25 to 15 us
     - model against transistors (mV)
     - 0.08, 0.32, 0.44
     - 0.14, 0.23, 0.38

Flow: pins on the pin layer only
--------------------------------

The controller's first GDS from ``make layout`` had its pins on the kit's pin
layers alone. Each met3 pin was drawn on 70/16 from the die edge to 0.8 um,
while its drawn metal (70/20) began at 0.46 um, and the drawn met2 of the top
pins ended 2 nm short of the label. The pin layers make no mask, so a top
cell's wire that met a pin at the die edge would have ended on nothing. On
that GDS (commit f83aa18 with the map below taken out) the kit's pin check
(pin_label_purposes_overlapping_drawing, KLayout on one thread) found 7 pin
shapes off their metal, and an LVS against the gate-level netlist found the
four met3 labels apart from their input gates. The platform's stream-out map
writes a DEF pin to the pin layer only. ``flow/config.mk`` now names the kit's
LEF/DEF map (GDS_LAYER_MAP), which writes it to the drawn metal as well, and
the same check finds none (commit 4e45a1d).

Speed controller: gate-level compare at 1 ns
--------------------------------------------

On the routed netlist with the kit's cell models, the first run of the
testbench of commit 9d3f585, its thresholds given, gave 10 289 mismatches and
the reset test one unknown output, 1 ns after the first EN low. Under
UNIT_DELAY each flip-flop switches 1 ns after its clock, at the same time as
the testbench's compare, and EN reaches ALLOW and MODE through two flip-flops.
Both testbenches now compare 5 ns after each clock edge and each EN change,
well before the inputs move at the quarter period. The RTL still gives no
failure, and the planted raw-FIRE fault still gives 1321 mismatches (``make
logic`` on a patched copy, the same before and after). The gate-level run then
gives no failure and no unknown output (commit f83aa18).

Output capacitor: stacked pairs against LVS and the stress figures
------------------------------------------------------------------

The output capacitor's netlist gave both units of a stacked pair from VOUT to
VSS. In a stack the bottom plate of the m3_2 unit is the metal4 top plate of
the m3_1 unit, so a drawn array extracts every m3_2 unit from VSS to VOUT,
and LVS, which swaps neither terminal of a MIM, would have failed on all 138.
``cells/gen_passives.py`` now writes each m3_2 unit from VSS to VOUT, and the
drawn cell matches it (Output capacitor layout).

The stress post script then stopped on the new netlist with "MIM capacitors
on nodes with no figure: VSS to VOUT", and its test on the cell netlists
failed, because the script took each MIM array's nodes in one order only. A
stress figure now takes its nodes in either order, so mim_cout_v covers both
units of every pair.

Enable: the automatic phase never began
---------------------------------------

The first run of the enable deck with an automatic second phase set auto_at
on its first ``.param`` line, ahead of ``.include oramp_frame.inc``. The
frame's own ``.param auto_level=0 auto_at=100`` came later and held, so AUTO
never rose, and the controller stayed fast through the 4 uA phase (mode_final
1 at tt, and the auto_slow_at_4ua row missed). The deck now sets auto_at after
the include, as supply_ripple sets its ripple and window, and the same run
ends slow with no mode change.

Simulator: trtol with the co-simulated controller
-------------------------------------------------

Because the macro benches contain XSPICE devices (the controller in d_cosim and
its bridges), ngspice holds the truncation tolerance trtol at 1 instead of 7.
With ``.options xtrtol=7`` a 3 us regulation_fast run took 22 s instead of
33 s and its mean moved by 16 uV, but the whole 15 us runs went wrong. With
the output capacitor extracted, regulation_fast at tt gave a ripple of
52.97 mV against 28.09 mV, and at ss_cold a supply current of 277.9 uA
against 241.8 uA. xtrtol at 2 and 3 and reltol at 5e-3 moved the ss_cold
ripple to 15.6, 30.0 and 21.1 mV against 17.6 mV. The macro benches keep
ngspice's trtol and take only KLU and reltol at 2e-3, which give the same
means to 0.1 mV and ripple within 0.1 mV at the three corners (CI: two cores).

CI: two cores
-------------

A landing must finish .ci/run within 120 minutes of wall time on a machine
that may have only 2 cores, and the whole-macro configuration still to come
needs about 30 CPU-minutes of that. Everything else is therefore held to
150 CPU-minutes (user and system, children included). The CI runs of commits
dfa0e02 and a9e320e took 199.7 and 189.5 CPU-minutes on 8 cores, and .ci/run
started the macro's configuration with ``-j 7`` beside a chain of one-job
runs, which on 2 cores would have put eight runs on two cores against
signoff's wall-clock time-outs.

.ci/run now takes its job counts from ``nproc`` and never starts more runs
than there are cores. With six cores or more the macro's configuration takes
all but one core and the drawn cells' configurations run one after another on
the last. With fewer, each configuration takes every core in turn, because the
macro's configuration alone would otherwise hold one core for most of the
run. It prints the minutes of each run from its logs (``oramp/run_times.py``)
and the whole run's CPU time beside its wall time.

No row, corner or sample count was dropped. The cost came down by these
changes, each in its own commit:

- The stress rows take their figures from the regulation_fast deck, which
  simulates the same regulated state from the same start, so stress_loaded
  (12 us at every corner) is gone.
- The comparator's offset and the output's trip point come from one 40-sample
  run of the divider and comparator. The offset is FB against VREF at the
  trips, with the real divider as FB's source.
- The enable transient's second phase runs in automatic mode at 4 uA and
  gives the automatic-mode rows at 4 uA, so auto_light (35 us at every
  corner) is gone. The fast phase ends at 21 us instead of 35 us.
- supply_ripple's three windows are 8 us instead of 10 us, regulation_slow
  runs 22 us instead of 30 us, and auto_heavy 16 us instead of 20 us, with its
  mode changes counted after 8 us.
- The macro benches run with KLU and reltol at 2e-3, which take about a third
  off each run (Simulator: trtol with the co-simulated controller).

The clean-clone CI run of commit e015dbe, which also draws the output
capacitor and simulates it extracted in every macro bench, routes the
controller once in ``make layout`` and adds the output capacitor's
configuration and the gate-level logic bench, took 127.8 CPU-minutes and
1416 s of wall time on 8 cores. A clean-clone run of commit aa04234 (the same
circuits and benches, with these documents) held to two cores by ``taskset
-c 0,1``, so that ``nproc`` gave 2, printed the same values table in 4055 s
of wall time and 127.3 CPU-minutes. There each configuration ran with
``-j 2`` in turn. A planted fault reruns its rows in a copy with ``-j 2`` of
its own while the outer run keeps its other job, so for those minutes three
runs shared the two cores, and each fault's runs took 8.4 minutes of wall
time against 4.9 on 8 cores, still far inside their 15-minute time-out.

The table compares each changed figure before (CI run of dfa0e02, four blocks
extracted) and after (CI run of e015dbe, five blocks extracted) at tt, ss_cold
and ff_hot. The extracted output capacitor is 524, 466 and 585 pF against its
schematic's 502, 444 and 563 pF, about 4 % more (Output capacitor layout),
which lowers the ripple and the step and slows the start a little. On
regulation_fast alone, KLU left every figure unchanged to 0.1 mV at the three
corners, and reltol at 2e-3 then moved the ripple by under 0.1 mV (29.32
against 29.40 mV at tt) with the schematic's output capacitor; the extracted
capacitor then took the tt ripple from 29.32 to 28.09 mV and the step from
25.38 to 24.32 mV.

.. list-table::
   :header-rows: 1

   * - Bench, change
     - Figure
     - Before
     - After
   * - regulation_fast with the stress figures, 15 us
     - mean output (V)
     - 4.5097, 4.5035, 4.5162
     - 4.5093, 4.5033, 4.5153
   * -
     - ripple (mV)
     - 29.4, 18.5, 39.8
     - 28.1, 17.6, 37.9
   * -
     - largest gate voltage (V)
     - 3.35, 3.16, 3.46
     - 3.35, 3.16, 3.46
   * -
     - largest MIM voltage (V)
     - 4.52, 4.51, 4.54
     - 4.52, 4.51, 4.53
   * - comparator_offset, one 40-sample run with the divider
     - offset sigma at tt (mV)
     - 0.927
     - 0.882
   * -
     - trip point, mean less and plus 3 sigma (mV)
     - -16.4, 16.2
     - -16.4, 16.2
   * - enable, fast phase to 21 us, automatic second phase
     - settle (us)
     - 5.44, 7.44, 4.14
     - 5.64, 7.79, 4.24
   * -
     - overshoot (mV)
     - 1.37, 1.04, 2.31
     - 1.94, 1.21, 2.74
   * -
     - worst mean error (mV)
     - 11.5, 5.9, 16.4
     - 11.1, 5.6, 15.1
   * -
     - mode at 4 uA, changes
     - slow, 0 at every corner (auto_light)
     - slow, 0 at every corner
   * - supply_ripple, windows 10 to 8 us
     - mean shift (mV)
     - 0.94, 1.51, 0.43
     - 0.73, 1.15, 0.68
   * - regulation_slow, 30 to 22 us
     - mean output (V)
     - 4.5118, 4.5056, 4.5184
     - 4.5119, 4.5054, 4.5184
   * -
     - supply current at tt (uA)
     - 44.9
     - 44.9
   * - auto_heavy, 20 to 16 us
     - final mode, changes
     - fast, 0 at every corner
     - fast, 0 at every corner

The comparator's offset sigma moved from 0.927 to 0.882 mV. FB is now driven
by the real divider instead of the comparator-alone deck's lumped source
impedance, and ramps at 1.6 instead of 5 mV/us, and the two causes were not
separated. The same 40 seeds give the same trip points. The enable overshoot is
larger only because the fast phase's final mean is now taken 10 to 20 us
after enable, while the output still creeps up with the divider's time
constant (3.1 mV over 25 us at tt, fifth round of the design review).

Each run's minutes in the same CI run, from its logs. Every simulation runs
on one thread and no more runs than cores were started, so a run's minutes
are close to its CPU time: the model bench's own count of its CPU time was
5.36, 5.87 and 5.46 minutes against 5.38, 5.89 and 5.48 here. Each bench's
``minutes`` in signoff/oramp.toml is at least four times its longest run.

.. list-table::
   :header-rows: 1

   * - Configuration, run
     - tt
     - ss_cold
     - ff_hot
     - Total
   * - oramp: enable
     - 8.26
     - 8.96
     - 8.13
     - 25.35
   * - comparator_offset, 40 samples at tt
     -
     -
     -
     - 14.59
   * - supply_ripple
     - 4.60
     - 5.06
     - 4.39
     - 14.05
   * - model
     - 5.38
     - 5.89
     - 5.48
     - 16.75
   * - regulation_slow
     - 3.13
     - 3.22
     - 3.19
     - 9.54
   * - auto_heavy
     - 2.70
     - 3.16
     - 2.84
     - 8.70
   * - regulation_fast
     - 2.42
     - 2.76
     - 2.41
     - 7.59
   * - model_capacity
     - 1.58
     - 1.74
     - 1.65
     - 4.97
   * - stress_idle
     -
     -
     - 4.38
     - 4.38
   * - clkgen
     - 0.47
     - 0.47
     - 0.41
     - 1.35
   * - flow, logic, logic_gates
     -
     -
     -
     - 1.14
   * - faults (half_flying_array, pl3_driver_phase, logic_raw_fire)
     -
     -
     -
     - 9.91
   * - oramp in all, with its extractions
     -
     -
     -
     - 118.48
   * - oramp_pump (pump_loaded, DRC, fault)
     - 1.07
     - 2.45
     - 0.65
     - 5.72
   * - oramp_comparator (offset, decisions, DRC, fault)
     - 1.06
     - 0.77
     - 0.59
     - 4.15
   * - oramp_cout (capacitance, wiring share, DRC)
     - 1.20
     - 1.21
     - 0.06
     - 4.11
   * - oramp_clkgen (clkgen_pump, DRC, extraction)
     - 1.07
     - 0.57
     - 0.97
     - 3.51
   * - oramp_divider (tap ratio, DRC, fault)
     - 0.17
     - 0.25
     - 0.12
     - 1.14

The runs add up to 137.1 minutes against the 127.8 CPU-minutes that the
shell counted for the whole of .ci/run, which also holds the package
installation, ``make rtl layout`` (with the controller's flow) and the tests.
The difference is the wall time that runs spent waiting.

Top cell: the divider's tap on the capacitor's ground stack
-----------------------------------------------------------

The first top cell tapped VOUT for the divider on metal4 at the output
capacitor's right edge, next to the divider. LVS of the whole macro failed:
the divider's top resistor end and its feed-forward MIM landed on VSS, and
the feed-forward MIM merged with the bottom MIM. The capacitor's metal4 along
its right and top edges is part of its ground stack (metal3 to metal5), not
its VOUT plate, which is open only on its left edge. The divider now taps the
left-edge bus and runs on metal2 under the capacitor's ground sheet, and LVS
matches.

Top cell: the controller's cells in Magic's and KLayout's DRC
-------------------------------------------------------------

The routed controller passed the flow's own checks, but the whole macro's DRC
found 12 Magic licon.8a errors, all inside the kit's clkdlybuf4s15 hold
buffers once read from GDS, and 8 to 12 KLayout hvtp.2 errors where cells in
facing rows left hvtp slots of 0.375 um against the 0.38 um rule. The flow
now leaves out the clkdlybuf4s and dlygate4sd cells, and ``flow/run.py``
closes implant slots below 0.38 um in the copied GDS. After the reroute
KLayout found psdm.1 slots of the same kind, which the closing had filled but
which Magic regrew from the devices when it wrote the top cell. The top cell
now reads the controller with ``gds readonly true``, and the closing covers
hvtp, nsdm and psdm, with no fill where the other implant lies. The logic
bench and the reset test on the rerouted netlist still give no failure and no
unknown output.

Top cell: antenna ratios on the input pins
------------------------------------------

Magic's antenna check of the first top cell found 6 violations: metal3
ratios of 838, 788 and 711 and metal4 ratios of 1092 and 1144 on the input
buffers of EN, SLOW and AUTO inside the controller, against a limit of 400,
and a metal3 ratio of 532 on a minimum gate at the clock generator's inputs.
The long metal3 risers and metal4 tracks from the left edge end on those
gates with no diffusion on the net. A 1 by 1 um diode_pw2nd_05v5 now sits on
each gate's own metal3 island (EN, SLOW and AUTO at the controller, EN,
ALLOW and FIRE at the clock generator), and the count is 0. The kit's rules
allow a ratio of 400 plus 2200 per um\ :sup:`2` of diode.

Whole macro: the simulation step
--------------------------------

The whole-macro deck first ran with the other macro benches' 0.5 ns step.
On the flat macro at tt it gave a mean of 4.5175 V with the 1 us means
drifting by -7.9 mV, and after STROBE and FIRE were moved above the output
capacitor 4.5446 V, with no firing at all in the first 0.4 us. The five
blocks with the controller as kit cells gave 4.5179 V at the same step. Over
the same 1 to 3 us of the flat macro, steps of 0.1, 0.2 and 0.25 ns gave
4.5091, 4.5106 and 4.5102 V, and 0.5 ns with reltol at 1e-3 4.5113 V. Over
the whole 8 us, 0.25 ns gave 4.5108 V with a drift of -1.7 mV, and 0.5 ns
with reltol at 1e-3 4.5123 V with a drift of -7.1 mV. The whole-macro decks
now step at 0.25 ns, which costs about 9 CPU-minutes at tt. The cause was
not isolated. What the flat macro and the five-block proxy add to the
five-block benches is the controller's kit cells, whose edges last tens of
picoseconds. The five-block benches, with the controller in d_cosim, keep
their 0.5 ns step. Their regulation_fast mean at tt (4.5093 V, CI run of
e015dbe) lies within 0.2 mV of the flat macro's at 0.1 ns, from a different
deck, and no step sweep was run on them.

Probes of the five blocks with the controller as kit cells at the 0.5 ns
step had shown the drift growing to -6.2 mV with 115 fF more on STROBE, and
to -15.0 mV with 135 fF more on FIRE as well. At 0.25 ns the same five blocks
gave 4.5105 V and a drift of 1.6 mV, and with 115 fF more on STROBE 4.5101 V
and 5.0 mV, so a heavier STROBE moves the drift by a few millivolts and the
mean by less than 1 mV.

Top cell: STROBE and FIRE under the ground sheet
------------------------------------------------

The first routing took STROBE and FIRE on metal2 under the output
capacitor's ground sheet, which gave them 136 and 155 fF of wiring in the
flat extraction, against 17 fF of STROBE and FIRE inside the comparator and
the clock generator alone. The clock generator's STROBE driver is sized for
about 100 fF, and the comparator's FIRE output for about 20 fF. Both now run
above the capacitor's top edge and carry 96 and 112 fF.

CI: the whole macro
-------------------

The whole macro's configuration runs first, on a core of its own, beside the
rest: with six cores or more the macro's five-block configuration takes all
but two cores and the drawn blocks' configurations and the antenna check
share the last; with fewer, those run beside the whole macro and the
five-block configuration follows on every core. The clean-clone CI run of
025682c on 8 cores took 1778 s of wall time and 146.0 CPU-minutes, against
127.8 for e015dbe. The whole macro's configuration took 880 s and 12.1
CPU-minutes (``/usr/bin/time`` around its ``signoff run``): its DRC, LVS,
extraction and LEF, the 8 us automatic-mode run at tt (9.1 CPU-minutes at
the 0.25 ns step) and the coupling bench at the three corners. Magic's
antenna check of the top cell took 3.3 CPU-minutes in the block chain. The
rest, 133.9 CPU-minutes, stays within its 150. A clean-clone run of f3766b6
(the same circuits) held to two cores with ``taskset -c 0,1`` printed the
same values tables in 5130 s of wall time and 160.1 CPU-minutes. There the
whole macro took 983 s and 16.4 CPU-minutes on its core while the drawn
blocks and the antenna check ran on the other, and the five-block
configuration followed with two jobs. That run shared the machine with
other runs on its six other cores, and it counted 14 CPU-minutes more than
the 8-core run of 025682c (146.0). A later clean-clone run of 7cfd6f3 (the
same circuits) alone on 8 cores also took 160.7 CPU-minutes and 1773 s, the
whole macro 15.6 of them, with the same values tables, so the CPU time of
the same work varies from 146 to 161 minutes on this machine; the cause was
not looked into. The rest stays within its 150 (145.1 at most) and the whole
within 180, while the 160.7 is 0.7 over a 160-minute aim.

The five-block configuration's figures moved slightly against e015dbe,
because the top schematic now carries the six antenna diodes and the
controller was rerouted without delay cells: the ripple at ff_hot from 37.9
to 38.6 mV, the worst error after enable at ff_hot from 15.1 to 16.5 mV, the
enable overshoot at ff_hot from 2.74 to 3.33 mV and the flow's hold slack
from 0.129 to 0.116 ns, each within its row.

Whole macro: a planted controller fault that missed its wiring
--------------------------------------------------------------

A planted fault was tried on the whole macro: a patch that held the
controller's MODE at the slow level in automatic mode, rebuilt with ``make
layout`` and run on the macro_mode row (``signoff run --release``, as a
release-only fault). Its first run stopped on the ``.ic`` of the boost
capacitor's midpoint, because in a patched copy only nets labelled in the top
cell keep their names; the top cell now labels that net (xpump_nbm). The
second run failed the row (MODE 0, mean 3.28 V), but for a wrong reason. The
patched RTL synthesised to a much smaller controller, the flow placed its pins
elsewhere on the die, and the top cell, which wires the controller at its
pins' drawn positions, no longer reached them. The operating point failed
with a singular matrix at MODE, and the output started from 0.1 V. The fault
was removed. A controller fault in the whole macro needs the controller's pins
fixed in the flow first. The same hazard holds for any change of the RTL: the
whole macro's LVS in CI fails if the pins move.
