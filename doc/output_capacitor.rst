Output capacitor layout
=======================

The 500 pF output capacitor (oramp_cout) is 138 stacked pairs of 30 by 30 um
MIM units, each pair a cap_mim_m3_1 with a cap_mim_m3_2 above it. It is drawn
by one Magic batch script, ``layout/oramp_cout.tcl``, which places the kit's
two MIM generators and draws the plate straps, vias, pins and substrate tap
ring itself. ``make layout`` writes ``build/layout/oramp_cout.gds`` and
``.mag``, and ``make layout_png`` draws the picture below from the GDS with
``layout/plot_layout.py`` (at commit 2c663fd, whose script is the one signed
off below).

.. image:: oramp_cout_layout.png

Plate assignment
----------------

In a stack the top plate of the m3_1 unit and the bottom plate of the m3_2
unit are one metal4 shape, so the two units always share that terminal. Magic
extracts an m3_1 unit from its capm top plate, joined to metal4, to metal3,
and an m3_2 unit from its capm2 top plate, joined to metal5, to metal4. LVS
swaps neither terminal of a MIM, so the netlist ``cells/oramp_cout.spice``
gives every m3_1 unit from VOUT to VSS and every m3_2 unit from VSS to VOUT.

.. list-table::
   :header-rows: 1

   * - Layer
     - Net
     - Plates
     - Drawn as
   * - metal3
     - VSS
     - m3_1 bottom plates
     - one sheet over the whole cell
   * - metal4
     - VOUT
     - m3_1 top plates, m3_2 bottom plates
     - a comb of six teeth from a bus along the left edge
   * - metal5
     - VSS
     - m3_2 top plates
     - everything outside the six VOUT bars over the contact gaps

VOUT therefore lies between two VSS sheets. The substrate below and any
wiring that the top cell runs over the array see VSS, and inside the cell
VOUT has capacitance to no net but VSS.

Floorplan
---------

The cell is 384.9 by 412.2 um (158 656 um\ :sup:`2` in the sign-off report).
The pairs stand in 12 rows at a pitch of 31 um along the row. Every other row
is mirrored, so that each two neighbouring rows turn either their m3_1
contact strips or their m3_2 contact strips towards each other. Rows that face
on their m3_1 strips are 32.8 um apart and share one strip, and rows that
face on their m3_2 contacts are 35.2 um apart and share one contact strip.
At these pitches the generators' via arrays of the two rows land exactly on
one another. Arrays that overlapped only in part would merge their cuts into
rectangles longer than KLayout's via3 and via4 rules allow. The six mirrored
rows hold 11 pairs and leave their slot at the right end free, and the six
plain rows hold 12.

VOUT leaves on metal4 along the left edge, which faces the pump's VOUT pin.
Each tooth of the metal4 comb covers the two rows of one contact gap, and the
m3_1 contact strips, which are on VSS, run between the teeth to a VSS bus
along the right edge. That bus joins metal3 through a via3 array and metal5
through a via4 array. In metal5 the m3_2 contact strips of a contact gap are
joined into one VOUT bar, and the VSS metal5 keeps 1.65 um from each bar
(met5.2 asks 1.6 um).

Each capm2 sits 0.2 um off its capm, away from the m3_1 contact strip. The
generator draws that strip 1.16 um from the capm's edge, and as a metal4 shape
on another net it must keep 1.34 um from any capm2 (cap2m.11). The capm2 still
covers the capm contact below it, which must not cross the capm2's edge
(cap2m.8).

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
   * - VOUT
     - metal4
     - left, a bus 5 um wide over the whole array
   * - VSS
     - metal5
     - right, a bus 5.8 um wide

The VSS sheets in metal3 and metal5 cover the whole cell, so the top cell can
also take VSS elsewhere. A substrate tap ring runs round the cell and is tied
to the metal3 sheet by via stacks every 20 um.

Sign-off
--------

``signoff run signoff/oramp_cout.toml -j 1`` at commit 15110a6 ended SIGNOFF
PASS. Magic's and KLayout's DRC found no violation, and LVS matched 276
devices and the two ports. The rows below simulate the extracted layout at
each corner. The cout bench charges the capacitor from 4.5 V by a 100 mV step
through 1 kOhm and takes the capacitance from the charge over 12 us, more
than 20 time constants. The cout_share bench runs the same deck once more with
the extraction's wiring capacitors left out, so that only the MIM models
remain.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - capacitance from VOUT to VSS (pF)
     - 440 to 600
     - 524.03
     - 466.02
     - 585.26
   * - share outside the MIM models (%)
     - at most 6
     - 4.25
     - 4.78
     - 3.80
   * - MIM models alone (pF), printed with the share
     -
     - 501.77
     - 443.77
     - 563.01

The kit's MIM capacitance per area spans 1.778 to 2.231 fF/um\ :sup:`2`
around 2.0 at tt. The lower limit lies just under the low-corner value for
which the controller's firing count and the ripple budget were set (about
442 pF), and the upper limit is the MIM models' high-corner value with 6 % of
wiring.

The extraction gives 22.25 pF from VOUT to VSS besides the MIM models, the
same at every corner. Most of it is counted twice. Magic takes each unit's
upper metal over its lower plate as wiring, although the capm or capm2 plate
between them is at the upper metal's potential and shields it, as the pump's
flying capacitors show (Pump layout, Node capacitance). An m3_1 unit alone
carries 80.1 fF of it, and the 890 um\ :sup:`2` metal5 top plate of an m3_2
unit gives about 61 fF from its area alone at Magic's 68.33 aF/um\ :sup:`2` of
metal5 over metal4, about 19.4 pF over the 138 pairs. The capacitance row
therefore reads about 4 % high, as will every macro bench that simulates this
extraction.

The extraction (the pex check) took 13.5 s. The whole run took 89.7 s of wall
time and 92.0 s of CPU time (85.9 s user and 6.1 s system, children included,
by ``/usr/bin/time``). The DRC check took 86.2 s of it.

Left out of extraction
----------------------

The extraction is capacitance only, with no resistance in the plates, the
teeth or the buses. The cell has no deep n-well and no device but the MIM
units.
