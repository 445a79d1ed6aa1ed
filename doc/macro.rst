Hard macro
==========

The hard macro ``oramp`` is one top cell, 766.5 by 421.5 um (0.3231 mm\ :sup:`2`),
drawn by ``layout/oramp.tcl``. It places the five drawn blocks and the routed
speed controller and draws their wiring, straps, antenna diodes and a
substrate guard ring. ``make layout`` writes build/layout/oramp.gds and the
LEF abstract build/layout/oramp.lef, and ``make layout_png`` its picture.

.. figure:: oramp_layout.png

   The top cell. Left: the pump, with the clock generator on its plate
   pins and the controller beside it. Middle: the output capacitor. Right:
   the divider above the comparator, inside their guard ring.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Cell
     - Origin (um)
     - Placement
   * - oramp_pump
     - 4, 4
     - left, on the substrate bus, plate pins at its top edge
   * - oramp_cout
     - 256, 4
     - beside the pump, its metal4 VOUT bus on its left edge facing the pump
   * - oramp_clkgen
     - 30, 233
     - 12 um above the pump, its plate drivers facing the pump's plate pins
   * - oramp_speed
     - 150, 233
     - beside the clock generator, the flow's 80 by 80 um die
   * - oramp_comparator
     - 697, 240 (bottom centre)
     - right of the output capacitor, far from the plates
   * - oramp_divider
     - 756, 292, mirrored
     - above the comparator, mirrored so that FB leaves it next to the
       comparator's FB input

The drawn blocks and the controller's die take 0.238 mm\ :sup:`2`, and the
top cell 0.323 mm\ :sup:`2`, within the budget of about 0.33 mm\ :sup:`2`.

Ports
-----

Every port is labelled on metal at the cell boundary, in the order of the
schematic (``cells/oramp.spice``).

.. list-table::
   :header-rows: 1
   :widths: 12 10 20 58

   * - Port
     - Layer
     - Edge
     - Position (um)
   * - VDD
     - met3
     - left
     - strap x 0 to 3.5, pin y 100 to 110
   * - VSS
     - met3
     - bottom
     - x 700 to 740, y 0 to 3.5
   * - VOUT
     - met4
     - bottom
     - x 247 to 255, between the pump and the output capacitor
   * - CLK
     - met4
     - left
     - y 328
   * - VREF
     - met2
     - right
     - y 248.45, straight from the comparator's VREF input
   * - EN
     - met4
     - left
     - y 330
   * - SLOW
     - met4
     - left
     - y 332
   * - AUTO
     - met4
     - left
     - y 334
   * - MODE
     - met4
     - left
     - y 326

The LEF abstract (Magic's ``lef write -hide``) gives the size, the pins on
their metal and obstructions over the rest of each layer. signoff's lef
check reads it.

Wiring
------

Plates. PL1 drops straight from the clock generator to its plate pin on
metal3. PL2, PL3 and PLB jog to theirs on metal4 tracks 2 um wide between the
pump and the clock generator.

Channel. Above the clock generator and the controller, metal4 tracks carry
CLK, EN, SLOW, AUTO and MODE from the left edge, ALLOW from the controller to
the clock generator, and FIRE to both. The controller's inputs at its left
edge are reached on metal3 risers in the gap between the two cells, and its
outputs at its top edge fan out on metal3.

STROBE and FIRE run to the comparator on metal2 above the output capacitor's
top edge. Under the capacitor's ground sheet the first routing gave them 136
and 155 fF of wiring, against 96 and 112 fF above it (flat extraction,
capacitance only). STROBE descends on metal1 beside the capacitor and enters
the comparator from below, so it never passes FB or VREF. FIRE leaves the
comparator's top, goes round the divider's far side and returns above the
capacitor.

Output. The pump's VOUT strap reaches the capacitor's metal4 bus on its left
edge, which is also the VOUT pin. The divider taps the same bus: the
capacitor's metal4 is open only on its left edge, because its metal4 along
the other edges belongs to its ground stack. The tap runs under the
capacitor's ground sheet on metal2.

Supply. A metal3 strap up the left edge feeds the pump, the clock
generator (at its lower VDD rail) and the controller (metal5 to its VDD
strap). A metal2 run under the capacitor's ground sheet feeds the
comparator.

Ground. The pump's tap ring and the capacitor's metal1 ring and metal3 sheet
sit on a substrate bus of metal1 and metal3 along the bottom edge, which
ends in the VSS pin. The clock generator's VSS rail and the controller's VSS
strap join the pump's tap ring. The comparator and the divider have a strap
of their own on metal1 down the right side to the VSS pin, so that the pump's
return current does not flow under the divider's foot. A p-tap guard ring
surrounds the comparator and the divider.

Labels. Besides the ports, the top cell labels FB, PL1, PL2, PL3, PLB,
STROBE, FIRE and ALLOW on its own wires, and the boost capacitor's midpoint
(xpump_nbm) on a metal4 patch over the pump's strip, so that a bench can set
that net's charge in a patched copy too, where only the top cell's labels
name nets.

Antenna diodes. The input pins' long metal3 and metal4 runs end on minimum
gates, so a 1 by 1 um diode (diode_pw2nd_05v5) sits on each gate's own
metal3 island: EN, SLOW and AUTO at the controller, and EN, ALLOW and FIRE
at the clock generator. The schematic carries the same six diodes.

Controller
----------

The top cell reads the controller's GDS read-only, so that Magic writes it
back as the flow drew it rather than regrowing its implants from the
devices. Two changes to the controller's build keep the whole macro clean
in Magic's and KLayout's DRC:

* The flow does not use the kit's clkdlybuf4s and dlygate4sd cells, which
  Magic's rules flag (licon.8a) once they are read from GDS. Hold is fixed
  with plain buffers.
* Cells in facing rows leave hvtp, nsdm and psdm slots of 0.375 um, under
  the kit's 0.38 um spacing. ``flow/run.py`` closes them by half the
  spacing when it copies the GDS out, except where the other implant lies.

The controller's pins keep the RTL's names (``auto_mode`` for AUTO). In the
flat top cell they are inner nets, which LVS matches by their connections.

Sign-off
--------

``signoff/oramp_macro.toml`` lists the top cell alone, with its own layout,
so that its extraction is flat and holds every child. Its schematic is every
block's own file, with the controller as the gate-level netlist of kit cells
that ``flow/gate_netlist.py`` writes from the flow's final Verilog. The cells
file of its macro run reads "oramp, extracted by Magic". In the clean-clone
CI run of 025682c it passed Magic's and KLayout's DRC, LVS (its extraction
holds 1,334 MOSFETs, 332 MIM units, 96 resistor segments and 6 diodes), the
LEF check and the lock, and ended SIGNOFF OPEN on the two coupling rows
below. It took 880 s of wall time
and 12.1 CPU-minutes. ``make antenna`` counted 0 violations in the same run.

The macro run starts from the rest state (the output at 4.5 V and the boost
capacitor's midpoint set), with EN low until 0.11 us so that the controller's
flip-flops leave reset from a known state, and runs 8 us in automatic mode at
40 uA and 20 MHz with a 0.25 ns step. Its figures are taken over whole firing
periods from 2 us.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Row (tt)
     - Limit
     - CI run of 025682c
   * - mean output
     - 4.32 to 4.68 V
     - 4.5108 V
   * - largest departure of a 1 us mean from the first
     - within 10 mV
     - -1.69 mV
   * - MODE at the end
     - high
     - high
   * - supply current (printed, no limit)
     -
     - 255.3 uA

Coupling onto FB and VREF
~~~~~~~~~~~~~~~~~~~~~~~~~

The coupling bench reads the flat extraction and sums the capacitance from FB
and from VREF to each switching net. The trip shift is a full edge of VDD
shared onto the node's whole capacitance in the extraction (15.87 pF on FB,
most of it the divider's MIMs, and 1.02 pF on VREF with the bench's 1 pF),
and moves the output by 45/12 of it. It leaves out the comparator's gate
capacitance, so it reads high.

.. list-table::
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Aggressor
     - FB (fF)
     - FB shift, tt (mV)
     - VREF (fF)
     - VREF shift, tt (mV)
   * - PL1, PL2, PL3, PLB
     - 0
     - 0
     - 0
     - 0
   * - STROBE
     - 0.510
     - 0.058
     - 0.510
     - 0.904
   * - FIRE
     - 0.047
     - 0.005
     - 0
     - 0
   * - CLK
     - 0
     - 0
     - 0
     - 0

Both STROBE figures come from the comparator itself, where STROBE rises on
metal3 across the FB and VREF input wires (0.508 fF each in the comparator's
own extraction). They are 2 % over the 0.5 fF budget, and both rows stand in
the pending list. The crossing is the same on both inputs, and the
simulations carry it, since the comparator has been extracted in every macro
bench since it was drawn.

Records
-------

``make macro_corners`` runs the whole macro at ss_cold and ff_hot, its supply
current at 4 uA and 2.5 MHz (SLOW high, 14 us) at tt, and the same two decks
at tt on the five extracted blocks joined by ``cells/oramp.spice``, once with
the controller as its kit cells (``benches/macro_gates.toml``, no wiring of
its own) and once in d_cosim (``benches/macro_five.toml``). It ran at
90d5808, whose circuits and layout are those of the CI run above, and no run
failed.

.. list-table::
   :header-rows: 1
   :widths: 18 16 12 12 12 10 12 8

   * - View
     - Deck
     - Corner
     - Mean (V)
     - Drift (mV)
     - MODE
     - Supply (uA)
     - CPU (s)
   * - whole macro
     - 40 uA, auto
     - tt
     - 4.5108
     - -1.69
     - 1
     - 255.3
     - 542
   * - whole macro
     - 40 uA, auto
     - ss_cold
     - 4.5054
     - -0.92
     - 1
     - 283.5
     - 599
   * - whole macro
     - 40 uA, auto
     - ff_hot
     - 4.5246
     - 1.92
     - 1
     - 262.0
     - 537
   * - whole macro
     - 4 uA, slow
     - tt
     - 4.5132
     -
     - 0
     - 69.0
     - 926
   * - five blocks, controller as kit cells
     - 40 uA, auto
     - tt
     - 4.5105
     - 1.57
     - 1
     - 237.9
     - 485
   * - five blocks, controller as kit cells
     - 4 uA, slow
     - tt
     - 4.5167
     -
     - 0
     - 55.0
     - 750
   * - five blocks, controller in d_cosim
     - 40 uA, auto
     - tt
     - 4.5095
     - 0.83
     - 1
     - 220.4
     - 128
   * - five blocks, controller in d_cosim
     - 4 uA, slow
     - tt
     - 4.5111
     -
     - 0
     - 44.9
     - 175

The top level's own share is the whole macro less the five blocks with the
controller as kit cells: +0.28 mV and +17.4 uA at 40 uA, and -3.49 mV and
+14.0 uA at 4 uA. The extra current flows into capacitance that only the
extraction holds: the controller's routed wiring and the top-level nets that
switch every cycle. STROBE alone carries 79 fF more than in the five blocks,
about 2.8 uA at 1.8 V and 20 MHz; the rest was not split further. The
controller as kit cells rather than in d_cosim adds +1.01 mV and +17.4 uA at
40 uA, and +5.60 mV and +10.1 uA at 4 uA.

The supply current at 4 uA and 2.5 MHz with the controller as transistors is
therefore 69.0 uA at tt, against the specification's 80 uA. The
specification's row is measured by regulation_slow with the controller in
d_cosim (44.9 uA), to which the flow's power report adds an estimate of
16.9 uA for the controller (CI run of 025682c), 61.8 uA in all. The whole
macro's figure is the first measured one; it was run at tt only.

What the extraction leaves out
------------------------------

The extraction is capacitance only, flat, with one substrate node. It holds
no strap resistance and no substrate coupling, so the separate ground strap
of the comparator and divider is a layout measure that no simulation checks.
Magic couples nets only within its side halo of 8 um, so a zero coupling
says that two nets are apart, not that they are shielded. Pocket leakage to
the substrate is left out, as in every drawn block.
