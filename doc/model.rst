Cycle model
===========

oramp/model.py tracks the pump nodes n1, n2, n3 and nb and the output VOUT
once per half cycle of CLK, together with the comparator and the speed
controller. Its parameters come from block runs of the same netlists that the
transistor benches simulate, so the pump in every figure below is the Magic
extraction of layout/oramp_pump.tcl (capacitance only) and every other block
is its schematic. The model bench (benches/model.py) makes the block runs,
fits the one free term, runs the macro's regulation_fast transient and the
model on the same case, and prints the figures.

Pump
----

A firing raises P1 (PL1, PL3) and lowers P2 (PL2, PLB) for the high half of
CLK. A plate edge of VDD steps its node by a VDD, with a = C/(C + Cs), where C
is the flying capacitance and Cs the rest of the node's capacitance. Within a
half cycle each conducting switch shares charge between its two nodes:

.. math::

   q = C_{eq}\,(V_{in} - V_{out})\,\left(1 - e^{-t/(R_{sw} C_{eq})}\right),
   \qquad C_{eq} = \frac{C_{in,tot}\,C_{out,tot}}{C_{in,tot} + C_{out,tot}}

with t the half period less the plate edge (24 ns at 20 MHz) and every node
total C/a. A switch conducts forward only. MS1 refills n1 from VDD and MS3
shares n2 with n3 while P1 is low, and MS2 shares n1 with n2 while it is
high. The output device and the nb charger pass charge from n3 whenever n3
stands more than Vd above VOUT or nb, and settle within the half. At every
firing each transfer switch returns a charge Qr at the plate edge that turns
it off: MS1 from n1 to VDD and MS3 from n3 to n2 as P1 rises, MS2 from n2 to
n1 as P2 rises before P1 falls.

In the ideal limit (Cs = 0, Rsw = 0, Vd = 0, Qr = 0) the open-circuit output
is (N + 1) VDD and the output resistance N/(fC), with N = 3. With Cs the
open-circuit output becomes (1 + Na) VDD. tests/test_model.py holds the model
to these limits and to one cycle worked by hand.

Output and loop
---------------

VOUT is Cout, loaded by the bench's resistor and the divider's current. The
divider's feed-forward capacitor makes the tap follow VOUT at the DC ratio, so
FB is the tap ratio times VOUT. The comparator strobes 5 ns after the CLK fall
and fires when

.. math::

   \text{tap}\cdot V_{OUT} + n < V_{REF} + V_{os},\qquad n \sim N(0, \sigma)

where n is drawn by numpy's default_rng from a fixed seed (1). The clock
generator's latch and the controller both take FIRE AND ALLOW at the next CLK
rise, and the pump fires in that high half.

The controller follows rtl/oramp_speed.sv: a reset released through two CLK
falls, a free-running phase of eight, ALLOW in every cycle in fast mode and in
one cycle of eight in slow mode, and in automatic mode a 64-cycle window that
goes slow after at most SLOW_MAX_FIRINGS firings and a streak of FAST_RUN
firings in allowed slots that goes back to fast. The model's constants
WINDOW_CYCLES, SLOW_MAX_FIRINGS and FAST_RUN are tested against the RTL's
parameter defaults.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Parameter
     - Source
     - Block run
   * - C of each stage
     - MIM units between nk and PLk in the netlist, times one unit's
       capacitance, plus the netlist's capacitance between nk and PLk
     - model_ac: a 30 by 30 um unit at 1 MHz
   * - a of n1 to n3, and of nb
     - ratio of the node's to its plate's voltage at 1 GHz, where the flying
       capacitor holds the node far more firmly than a switch
     - model_ac: four copies of the pump, one plate driven each, plates at
       their rest levels
   * - Cout
     - oramp_cout with the divider's capacitors at 1 MHz
     - model_ac
   * - Rsw of MS1 to MS3
     - time constant of the difference across each switch between 3 and 15 ns
       after the plate edge, over the last 40 cycles, divided by Ceq
     - model_pump: pump and clock generator firing every cycle, 80 uA
       (56.25 kOhm) and 100 pF
   * - Vd
     - n3 less VOUT 1 ns before each P1 fall, the output device's drop at the
       end of the firing
     - model_pump, 80 uA
   * - Qr
     - least-squares fit of the model's every-cycle output to the transistors'
       at 80 uA and 10 uA (450 kOhm)
     - model_pump
   * - tap, divider current
     - operating point with VOUT at 4.5 V
     - model_noise
   * - Vos
     - FB ramped up and down across VREF through the divider's source
       impedance (the comparator_offset deck), no mismatch
     - model_offset
   * - sigma
     - output noise of the preamplifier, integrated from 1 Hz to 10 GHz and
       divided by its gain at 1 kHz (an estimate)
     - model_noise

The light fit load is 10 uA rather than none, because without load the output
creeps up on the output device's subthreshold current and does not settle
within a run. The returned charge and a constant drop shift both fit points
alike, so Vd is measured and Qr fitted. The fit leaves the model within
3.3 mV of the transistors at both loads at every corner. The 40 uA point is
kept out of the fit and serves as its test.

Parameters at each corner, from ``signoff sim signoff/oramp.toml model
--corner C`` (extracted pump, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C1, C2, C3 (pF)
     - 20.90
     - 18.59
     - 23.34
   * - a1, a2, a3
     - 0.9941, 0.9939, 0.9943
     - 0.9938, 0.9931, 0.9936
     - 0.9946, 0.9945, 0.9949
   * - boost capacitance (pF), a of nb
     - 0.949, 0.970
     - 0.844, 0.965
     - 1.060, 0.973
   * - Rsw of MS1, MS2, MS3 (ohm)
     - 395, 412, 465
     - 366, 383, 467
     - 445, 462, 493
   * - Vd (V)
     - 0.610
     - 0.685
     - 0.502
   * - Qr (pC a switch a firing)
     - 0.248
     - 0.419
     - 0.235
   * - Cout with the divider's capacitors (pF)
     - 504.8
     - 446.4
     - 566.4
   * - tap ratio, divider (MOhm)
     - 0.26667, 4.521
     - 0.26667, 3.623
     - 0.26667, 5.574
   * - Vos (mV)
     - -0.22
     - -0.30
     - -0.34
   * - sigma at FB, estimate (uV)
     - 206
     - 174
     - 242

Each node's Cs is about 0.6 % of C, so a lies near 0.994 and the stage gain
barely moves between corners. The returned charge of 0.24 to 0.42 pC a switch
lies below the 0.44 to 0.84 pC that pump_reverse gave for the schematic pump
at ss_cold with a 0.3 ns overlap (design review, R3).

Results
-------

From the same runs. The CI run of commit 31902dc on a clean clone printed the
same figures at every corner, with the controller's later synchronisers and
threshold in place (error_mv 0.012, 0.306 and 0.390 mV):

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - mean output at 40 uA and 20 MHz, transistors (V)
     -
     - 4.50911
     - 4.50291
     - 4.51502
   * - mean output, model (V)
     -
     - 4.50912
     - 4.50260
     - 4.51463
   * - error_mv
     - at most 40
     - 0.01
     - 0.30
     - 0.39
   * - firing density, transistors and model
     -
     - 0.1486, 0.1488
     - 0.2876, 0.2904
     - 0.0944, 0.0942
   * - every cycle at 40 uA, transistors and model (V)
     -
     - 6.0773, 6.0870
     - 5.2488, 5.2581
     - 6.8947, 6.9035
   * - every_cycle_error_mv
     - at most 40
     - 9.7
     - 9.2
     - 8.7
   * - capacity_ua, into 4.50 V firing every cycle
     - at least 48
     - 272.7
     - 141.6
     - 419.9

Both means are taken from the first firing after 2 us to the last. The
transistors' every-cycle outputs agree with the pump_loaded figures of the
CI run (6.078, 5.249 and 6.895 V), since the model bench's deck is the same
circuit. The capacity row is held by the model_capacity bench, which repeats
only the ac and every-cycle runs and fits Qr again. ``signoff sim
signoff/oramp.toml model_capacity`` gives 272.65, 141.57 and 419.91 uA at
tt, ss_cold and ff_hot in 0.89 to 0.98 CPU-minutes a corner. The model bench
took 5.75, 6.28 and 5.38 CPU-minutes at tt, ss_cold and ff_hot, most of it in
the regulation_fast transient.

The planted fault half_flying_array draws the third stage's flying
capacitor with 5 of its 11 units. On the patched copy the model_capacity bench
gives 198.6, 102.2 and 309.1 uA at tt, ss_cold and ff_hot (C3 of 8.69 pF at
ss_cold), so the capacity row at 48 uA does not catch it, and the fault
stands in the pending list. The clean pump carries about three times the
row's current at ss_cold. With the model's ss_cold parameters the capacity
falls below 48 uA only when one array keeps one or two units, or all three
keep four.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the comparator's noise is an
estimate from .noise of the divider and the preamplifier, with the StrongARM
held in reset. The preamplifier's differential output noise is integrated
from 1 Hz to 10 GHz and divided by its gain (12.7 at tt), which gives 206,
174 and 242 uV at FB at tt, ss_cold and ff_hot, about 0.8 mV at VOUT. The
input pair's thermal noise dominates. The divider's res_high_po segments
contribute 16.5, 15.4 and 17.5 uV, and the bench fails if they contribute
nothing. The clocked StrongARM's own noise is not included. The run uses the
sparse solver, because KLU gives wrong noise. The model draws its comparator
noise with this sigma, and at about 1 % of a firing's step it moves no
figure above.

Load sweep
----------

``make load_sweep`` runs the model at fixed loads of 0 to 80 uA in 4 uA steps,
drawn as currents beside the divider's, for 60 us at each speed and corner,
with the parameters of the model bench runs above (``signoff sim
signoff/oramp.toml model --corner C --out build/model/C``). Mean and ripple
are taken after 20 us. The circles and squares are the transistor runs of
regulation_fast (40 uA) and regulation_slow (4 uA), each from its own
``signoff sim signoff/oramp.toml BENCH --corner C`` run and measured by the
benches' own post script.

.. image:: load_sweep.png

.. list-table::
   :header-rows: 1

   * - Corner
     - Fast, 40 uA: model, transistors (V, mV p-p)
     - Slow, 4 uA: model, transistors (V, mV p-p)
     - Highest load held in slow mode (uA)
   * - tt
     - 4.5091, 31.8; 4.5091, 29.3
     - 4.5106, 30.8; 4.5111, 31.2
     - 32
   * - ss_cold
     - 4.5026, 20.8; 4.5029, 18.3
     - 4.5040, 21.1; 4.5054, 20.4
     - 16
   * - ff_hot
     - 4.5144, 42.0; 4.5150, 40.0
     - 4.5159, 41.7; 4.5168, 41.1
     - 52

In fast mode the model holds the mean between 4.498 and 4.519 V from 0 to
80 uA at every corner. Slow mode drops out above the load that one firing in
eight cycles can carry. The model's ripple is the spread of its half-cycle
values and means, and lies within 2.5 mV of the transistors' peak to peak at
the six transistor points.

Automatic mode
--------------

``make mode_switch`` runs the model with AUTO = 1 at each corner, with the
parameters of the model bench runs above and the RTL's thresholds, first under
load steps (40, 4, 40 and 4 uA from 0, 40, 140 and 180 us), then at fixed loads
of 1 to 48 uA for 400 us each from fast mode. Firings in 64 cycles are counted
in fast mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Firings in 64 cycles at 4 uA
     - At 40 uA
     - Transistors at 40 uA (CI, regulation_fast)
     - Mode changes at the steps
   * - tt
     - 1.2
     - 9.5
     - 9.5
     - one a step, fast at 40 uA, slow at 4 uA
   * - ss_cold
     - 2.4
     - 18.6
     - 18.4
     - one a step, fast at 40 uA, slow at 4 uA
   * - ff_hot
     - 0.7
     - 6.0
     - 6.0
     - one a step, fast at 40 uA, slow at 4 uA

.. image:: mode_switch.png

The slow threshold was chosen from these records. The window goes slow when
the firings fill at most SLOW_MAX_FIRINGS of 64 cycles, which in slow mode
fills up to SLOW_MAX_FIRINGS x 8 / 64 of the allowed slots. A regular pattern
that fills more than about 2/3 of the slots holds three firings in a row and
returns to fast. With 5 (0.63 of the slots) the two rules nearly meet, and at
fixed loads the model changed mode again and again over a band of loads at
every corner, a band that reached 40 uA at ff_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - Slow after at most
     - Highest steady slow load (uA)
     - Lowest steady fast load (uA)
     - Loads that change mode after 100 us (changes in 300 us)
   * - tt
     - 5
     - 21
     - 26
     - 22 (18), 23 (86), 24 (121), 25 (2)
   * - tt
     - 4
     - 20
     - 21
     - none
   * - ss_cold
     - 5
     - 10
     - 13
     - 11 (94), 12 (20)
   * - ss_cold
     - 4
     - 9
     - 10
     - none
   * - ff_hot
     - 5
     - 35
     - 41
     - 36 (36), 37 (77), 38 (103), 39 (112), 40 (2)
   * - ff_hot
     - 4
     - 33
     - 34
     - none

With at most 4 firings the slow mode fills at most half the slots, no fixed
load from 1 to 48 uA changes mode after the first 100 us at any corner, 40 uA
stays fast (6.0 firings at ff_hot) and 4 uA goes slow (2.4 firings at
ss_cold). rtl/oramp_speed.sv therefore has SLOW_MAX_FIRINGS of 4, with
WINDOW_CYCLES of 64 and FAST_RUN of 3. The rows for 5 come from the
``make mode_switch`` run made while the RTL still had 5; the present target
scans the RTL's value and the one below it (3 holds no chatter either, with
the same margins one firing lower). On transistors the auto benches check
the two loads at every corner on the extracted pump (README).

Limits of the model
-------------------

The model carries no supply ripple, no kickback of the comparator onto FB,
no leakage and no dependence of Rsw and Vd on the load. The switch time
constants and Vd come from the 80 uA run only, which leaves the model about
9 mV high at 40 uA firing every cycle. The every-cycle output falls with Qr
exactly as with Vd, so the fit can place either term, not both.
