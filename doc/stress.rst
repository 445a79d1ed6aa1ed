Device stress and trip point
============================

The pump's transfer switches, gate-drive pairs, start-up diodes, output
device and nb charger are g5v0d10v5 devices, rated for 5.5 V from the gate to
source, drain and body and 10.5 V from drain to source. Every MIM capacitor is
held to 5.0 V, the range over which the kit's documentation (Device Details,
MiM Capacitor) states its model valid. The divider and comparator set the
output trip point at 4.50 V, and their mismatch spreads it.

The stress figures come from the whole macro with the pump extracted from its
layout (capacitance only) and every other block from its schematic. The
trip-point figures come from the schematics of the divider and comparator.

Device stress
-------------

The stress decks run the whole macro (benches/oramp_frame.inc), start near
regulation and save the nodes of the pump, the plates, FB and VOUT. The post
script reads the netlists of oramp, oramp_pump, oramp_stage, oramp_pump_out,
oramp_divider and oramp_cout, finds every g5v0d10v5 device (26) and every MIM
(326, in 8 arrays), and takes the largest terminal voltages over the window
after the first 2 us. It fails on a MIM array or device node that has no
column in the record. The device and time behind each figure are written to
the run's post.log.

.. list-table:: Stress runs
   :header-rows: 1

   * - Deck
     - Case
     - Run length
     - Window
   * - regulation_fast
     - regulated, 40 uA (112.5 kOhm)
     - 15 us
     - 2 to 15 us
   * - stress_idle
     - regulated, no load
     - 30 us
     - 2 to 30 us
   * - stress_open
     - loop open (VREF at VDD in the deck), no load
     - 16 us from about 7.1 V out
     - 6 to 16 us

The regulated case at 40 uA is the regulation_fast deck, which saves the
pump's nodes and plates beside the output and runs this page's post script
after its own, so the stress rows hold at every corner without a run of
their own. Until the CI run of e015dbe it was a deck of its own,
stress_loaded, 12 us long from the same start, and the tables below come
from that deck. stress_idle holds the same rows at ff_hot only. Without load
the pump fires once in about 28 us, so the run costs 4.4 CPU-minutes with
five blocks extracted, and its figures lie within 30 mV of the loaded run at
ff_hot and within 5 mV at ss, -40 C and 1.98 V. The open-loop deck is a
record only.

The node nbm between the two boost MIMs has no DC path. Each deck gives it an
initial value halfway between nb and PLB, where an uncharged pair of equal
MIMs puts it, because without one the operating point is singular. The split
of the boost voltage between the two MIMs therefore rests on that initial
charge.

Regulated
~~~~~~~~~

From ``make stress`` (ff_hot and ss at -40 C and 1.98 V) and from
``signoff sim signoff/oramp.toml stress_loaded --corner tt`` and
``--corner ss_cold``, all with the extracted pump and its 2 x 3 um switches. The ss crossing runs as ``--corner ss_cold --at
vdd=1.98``, with res and cap low (the run's header reads "ss, 1.98 V, -40 C,
res low, cap low").

.. list-table:: Largest voltages, regulated (V)
   :header-rows: 1

   * - Figure
     - Limit
     - 40 uA, tt
     - 40 uA, ss_cold
     - 40 uA, ff_hot
     - none, ff_hot
     - 40 uA, ss 1.98 V
     - none, ss 1.98 V
   * - vgs_max_v
     - 5.5
     - 3.365
     - 3.183
     - 3.484
     - 3.487
     - 3.614
     - 3.616
   * - vgd_max_v
     - 5.5
     - 3.365
     - 3.183
     - 3.478
     - 3.481
     - 3.612
     - 3.614
   * - vgb_max_v
     - 5.5
     - 3.365
     - 3.183
     - 3.484
     - 3.487
     - 3.614
     - 3.616
   * - vds_max_v
     - 10.5
     - 3.430
     - 3.357
     - 3.484
     - 3.487
     - 3.614
     - 3.616
   * - flying C1 (n1 to PL1)
     - 5.0
     - 1.800
     - 1.621
     - 1.980
     - 1.980
     - 1.980
     - 1.980
   * - flying C2 (n2 to PL2)
     - 5.0
     - 2.903
     - 2.811
     - 2.971
     - 2.984
     - 3.059
     - 3.058
   * - flying C3 (n3 to PL3)
     - 5.0
     - 4.013
     - 3.997
     - 4.000
     - 4.027
     - 4.133
     - 4.135
   * - boost, xcb_top (nb to nbm)
     - 5.0
     - 2.324
     - 2.297
     - 2.360
     - 2.345
     - 2.329
     - 2.329
   * - boost, xcb_bottom (nbm to PLB)
     - 5.0
     - 2.338
     - 2.312
     - 2.373
     - 2.358
     - 2.346
     - 2.346
   * - oramp_cout (VOUT)
     - 5.0
     - 4.523
     - 4.512
     - 4.534
     - 4.539
     - 4.531
     - 4.536
   * - feed-forward (VOUT to FB)
     - 5.0
     - 3.317
     - 3.309
     - 3.325
     - 3.329
     - 3.323
     - 3.326
   * - divider bottom (FB)
     - 5.0
     - 1.206
     - 1.203
     - 1.209
     - 1.210
     - 1.208
     - 1.209
   * - largest forward junction
     -
     - 1.004
     - 0.943
     - 1.100
     - 1.097
     - 1.221
     - 1.220
   * - n3, highest
     -
     - 5.459
     - 5.440
     - 5.461
     - 5.471
     - 5.611
     - 5.613
   * - nb, highest
     -
     - 6.415
     - 6.179
     - 6.662
     - 6.626
     - 6.591
     - 6.589
   * - firings in the window
     -
     - 30
     - 56
     - 19
     - 1
     - 26
     - 2

Every regulated case meets its limits. The largest gate voltage is that of
MP1 (gate n1 to source and body n2) and the largest drain to source voltage
that of MS2 (n1 to n2), both while n2 is pumped high. The output capacitor
carries the largest MIM voltage. The boost pair carries at most 4.73 V in
total (nb less PLB, ff_hot at 40 uA).

Forward-biased junctions
~~~~~~~~~~~~~~~~~~~~~~~~

Each pump NMOS has its p-well and deep n-well on its stage's input node, so
the junction from the body to the output-side n+ region conducts whenever the
output node falls more than a diode drop below the input. It conducts in the
direction of transfer, beside the channel, and the deep n-well on the same
node shorts the base of the vertical NPN to its collector, so no charge is
injected into the substrate. No junction conducts against the direction of
transfer, no PMOS drain or n-well junction reaches 0.6 V, and the pocket
diodes to the substrate stay reverse biased.

The largest forward bias on the extracted pump is 1.10 V at ff_hot and
1.22 V at ss, -40 C and 1.98 V, on MS3's body (n2) to n3 while P1 falls. The
junction table below comes from an earlier schematic run of the first pump
(4 x 5 um switches, wire estimates and pocket diodes), and was not repeated on
the extracted pump.

.. list-table:: Junctions above 0.6 V, regulated at 40 uA, first pump
   :header-rows: 1

   * - Junction
     - ff_hot
     - ss, -40 C, 1.98 V
   * - MS1 and D1, body VDD to n1
     - 0.75 V, 1.7 ns a firing
     - 0.80 V, 1.9 ns a firing
   * - MS2 and D2, body n1 to n2
     - 0.91 V, 1.9 ns a firing
     - 1.07 V, 2.3 ns a firing
   * - MS3 and D3, body n2 to n3
     - 0.92 V, 1.8 ns a firing
     - 1.07 V, 2.6 ns a firing
   * - MN2, MN3, body to gate net
     - below 0.6 V
     - 0.79 V, 0.2 ns a firing
   * - MD, body n3 to VOUT
     - 0.91 V, 2.7 ns a firing
     - 1.07 V, 25 ns a firing
   * - nb charger, body n3 to nb
     - 0.69 V, 0.7 ns a firing
     - 0.91 V, 19 ns a firing

At the cold crossing the output device's junction stays forward biased for the
whole P1 phase and carries part of the firing current beside MD's channel.

Open loop
~~~~~~~~~

With VREF raised to VDD in the deck and no load, FB stays below VREF (at
most 1.962 V against 1.98 V) and every cycle fires (200 firings in 200
cycles). From ``make stress`` (stress_open at ff_hot):

.. list-table:: Open loop at ff_hot, no load, extracted pump
   :header-rows: 1

   * - Figure
     - Largest
     - Limit
     - Excess
   * - vgs_max_v (MS3, g3 to n3)
     - 3.906 V
     - 5.5 V
     - none
   * - vgd_max_v and vgb_max_v (MS1, g1 to VDD)
     - 4.357 V
     - 5.5 V
     - none
   * - vds_max_v (MP3, g3 to nb)
     - 4.912 V
     - 10.5 V
     - none
   * - oramp_cout (VOUT)
     - 7.364 V
     - 5.0 V
     - 2.36 V
   * - flying C3 (n3 to PL3)
     - 5.838 V
     - 5.0 V
     - 0.84 V
   * - feed-forward (VOUT to FB)
     - 5.403 V
     - 5.0 V
     - 0.40 V
   * - flying C2 (n2 to PL2)
     - 3.913 V
     - 5.0 V
     - none
   * - boost, each of the two MIMs
     - 3.669 V
     - 5.0 V
     - none (7.33 V across the pair)
   * - divider bottom (FB)
     - 1.962 V
     - 5.0 V
     - none
   * - n3, nb, VOUT highest
     - 7.828, 9.250, 7.364 V
     -
     -

Three MIM arrays exceed the model's range with the loop open: the output
capacitor, the last flying capacitor and the divider's feed-forward
capacitor. The excess is listed here and in the pending list, and is not a row. On the
first schematic pump VOUT still rose by about 1.5 mV a microsecond at the end
of the run, so the final output lies some 20 mV above the figure; this was
not checked again on the extracted pump.

CPU time
~~~~~~~~

User time of ``signoff sim`` with one ngspice thread, two runs sharing the
machine with other work, on the first schematic pump. On the extracted pump,
``make stress`` took 93 s (stress_loaded, ff_hot), 95 s (stress_loaded, ss
at 1.98 V), 197 s and 192 s (stress_idle) and 202 s (stress_open).

.. list-table::
   :header-rows: 1

   * - Run
     - ff_hot
     - tt
     - ss_cold
     - ss, -40 C, 1.98 V
   * - stress_loaded
     - 91 s
     - 95 s
     - 116 s
     - 111 s
   * - stress_idle
     - 207 s
     -
     -
     - 207 s
   * - stress_open
     - 212 s
     -
     -
     -

These rows added about 8.5 CPU-minutes to CI with the pump extracted alone.
Since the CI run of e015dbe only stress_idle at ff_hot runs for them, 4.4
CPU-minutes with five blocks extracted.

Output trip point
-----------------

The trip_mismatch deck drives oramp_divider from a stiff source through
100 Ohm and strobes oramp_comparator every 50 ns from a bench strobe, with
VREF through the same kit resistor and MIM as in the comparator benches.
VOUT rests at 4.464 V until 0.5 us, then ramps to 4.536 V and back at
6 mV/us (0.3 mV a strobe). The trip is the mean of VOUT where FIRE falls on
the way up and where it rises on the way down, less 4.50 V (trip_mv). The post
script also prints the tap ratio FB/VOUT at the operating point and the trip
that this ratio alone gives with VREF (divider_mv).

The divider's time constant is (Rtop || Rbottom)(Cff + Cbottom) =
0.827 MOhm x 15.0 pF = 12.4 us at tt, with segments of 94.0 kOhm (33 over 12)
and MIM units of 1.00 pF (4 over 11). The feed-forward capacitor compensates
it (Rtop Cff = 12.41 us, Rbottom Cbottom = 12.46 us before the comparator's
input and the poly's own capacitance), so a ramp moves FB at the DC ratio
except for the small mismatch of these two products. At 6 mV/us the tap lags
by 0.7 mV (referred to VOUT) at the rising trip, and the mean of the two
directions moves by 0.15 mV when the ramp is halved to 3 mV/us, so the ramp
does not shift the trip against its spread.

The kit's res_high_po model carries two mismatch terms, each a Gaussian draw
per instance. The body sheet resistance varies with a sigma of
2.06e-2/sqrt(W L) (W and L in um), 0.35 % for a 0.35 by 100 um segment. The
head resistance (about 685 Ohm a segment at tt) varies with a sigma of
6.3e-2/sqrt(W), 10.6 % of the head, which is 0.08 % of the segment. A segment
therefore varies by 0.35 %, and the tap ratio of 12 over 45 segments by
(1 - 12/45) x 0.35 % x sqrt(1/33 + 1/12) = 0.088 %, which is 3.9 mV at VOUT.
The MIM units vary by 0.021 % each and only move the small ramp lag.

.. list-table:: Trip point at tt, 40 fixed-seed mismatch samples (seeds 1 to 40)
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - trip_mv
     - 1.02 mV
     - 4.68 mV
     - -6.85 mV
     - 12.80 mV
   * - divider_mv (tap ratio alone)
     - 0.12 mV
     - 3.41 mV
     - -7.21 mV
     - 8.79 mV
   * - trip_mv less divider_mv (comparator)
     - 0.90 mV
     - 3.04 mV
     -
     -
   * - tap_ratio
     - 0.266660
     - 0.000202
     - 0.26615
     - 0.26709

The run was ``signoff sim signoff/oramp.toml trip_mismatch --corner tt
--samples 40``. In signoff/oramp.toml the same deck is now the bench
comparator_offset, which also takes the comparator's offset from FB at the
trips, and its row trip_spread holds the mean less and plus 3 sigma,
-13.01 and 15.05 mV, within 45 mV either side of 4.50 V. The samples run
with the kit's mismatch switch on (MC_MM_SWITCH = 1 in each run's header).
The same deck with ``--samples 0`` runs with it off and gives a tap ratio of
0.26667 and a trip of +0.20 mV, so the samples do vary the resistors. The divider's measured sigma of 3.41 mV agrees
with the 3.9 mV above within the error of a 40-sample sigma. The
comparator's share, 3.04 mV at VOUT, is 0.81 mV at FB, against 0.740 mV from
comparator_offset (40 samples, tt). The 40 samples took 8 min 47 s of CPU
time, about 13 s a sample.
