ORAMP regulated charge pump
===========================

ORAMP makes a regulated 4.50 V rail from a 1.62 to 1.98 V supply on SKY130,
for the gate drive of high-side NMOS power switches. It delivers up to 40 uA
from -40 to 105 C and holds the mean output within 4 % of 4.50 V. A
three-stage static charge-transfer-switch (CTS) pump on g5v0d10v5 devices
charges a 500 pF output capacitor through a diode-connected output device.
Each transfer switch has its threshold cancelled by the MN/MP gate-drive pair
of Wu and Chang's second pump (NCP-2 in Shah's thesis "Charge Pump Circuit",
section 5.2), and every pump NMOS sits in a deep n-well pocket on its stage's
input node, so that body effect cannot undo the cancellation.

The output is regulated by skipping clocks. A res_high_po divider taps the
output at 1.2 V, and a clocked comparator decides once every 20 MHz cycle
whether the pump fires. The pump runs at up to 20 MHz (fast mode) or up to
2.5 MHz (slow mode, one cycle in eight), chosen by a pin or by the speed
controller from the rate of firings (automatic mode).

::

               VDD                                                       VOUT
                |                                                         |
    CLK --+--> oramp_clkgen --> PL1 PL2 PL3 PLB --> oramp_pump (3 CTS + MD) --+-- oramp_cout 500 pF
          |      ^    ^                                                   |
          |      |    +-- ALLOW <-- oramp_speed <-- EN SLOW AUTO, FIRE      |
          |      +------- FIRE <-- oramp_comparator <-- FB <-- oramp_divider
          +-------------> STROBE (CLK fall + 5 ns)          VREF --^

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply of every block
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 4.50 V, 0 to 40 uA
     - regulated rail, with the 500 pF output capacitor inside the macro
   * - CLK
     - input
     - 20 MHz, 0 to VDD
     - pump clock, 50 % duty
   * - VREF
     - input
     - 1.2 V
     - comparator reference, a gate input
   * - EN
     - input
     - 0 to VDD
     - 1 runs the pump. 0 holds PL1 low and PL2 high and resets the
       controller
   * - SLOW
     - input
     - 0 to VDD
     - with AUTO = 0, 1 selects slow mode
   * - AUTO
     - input
     - 0 to VDD
     - 1 lets the controller choose the speed
   * - MODE
     - output
     - 0 to VDD
     - 1 while the pump runs in fast mode

Operation
---------

Regulation
~~~~~~~~~~

One CLK cycle carries one decision. The comparator strobes about 5 ns after
the CLK fall and holds its decision, FIRE (1 when FB is below VREF), until the
next strobe. While CLK is low the clock generator's latch takes FIRE AND
ALLOW, and if that is 1 when CLK rises, PL1 and PL3 rise and PL2 and PLB fall
for the high half of CLK. The plates of a pair overlap high for 0 to about
0.55 ns at each edge and are never both low, so that no transfer switch
conducts backward in the gap. A cycle without a firing leaves the pump at
rest with PL1 low and PL2 high.

The mean output settles a few millivolts above the divider's trip of
4.50 V, about half of one firing's step. The step is 13 to 38 mV, set by the
pump's charge per firing into the output capacitor, so the ripple is about
one step.

Start-up
~~~~~~~~

After EN rises, the controller's reset is released through two flops clocked
by the CLK fall, and the pump fires in every cycle until the output reaches
the trip. At 40 uA in fast mode the output comes within 2 % of its final value
in 4.1 to 7.5 us.

Speed
~~~~~

With AUTO = 0 the mode follows SLOW. With AUTO = 1 the controller counts
firings (FIRE AND ALLOW, sampled at the CLK rise, as the clock generator's
latch takes them), never raw FIRE.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Mode
     - Rule
   * - fast
     - ALLOW = 1 in every cycle. In automatic mode, a window of 64 cycles
       with at most 4 firings moves the pump to slow mode.
   * - slow
     - ALLOW = 1 in one cycle of eight. In automatic mode, 3 firings in a
       row in allowed cycles move the pump back to fast mode.

ALLOW and MODE change only at the CLK fall. SLOW and AUTO pass two
synchronising flops on the CLK fall, so a pin change takes effect two cycles
later. Automatic mode starts in fast mode after reset and when AUTO rises.
The thresholds come from the cycle model's mode-switch records: with them, no
fixed load from 1 to 48 uA changes mode after the first 100 us at any corner
(doc/model.rst). In slow mode the pump carries at most about 16, 32 and 52 uA
at ss_cold, tt and ff_hot (model).

Electrical characteristics
--------------------------

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors low) and ff_hot (ff, 1.98 V, 105 C, high). Every figure of the
macro comes from a transistor-level run in ngspice. In the column "origin",
"extracted" means that the pump, the clock generator, the comparator, the
divider and the output capacitor are their Magic extractions (capacitance
only) and the controller runs as RTL in Icarus through d_cosim, and "whole
macro" means the flat extraction of the top cell with the controller as its
routed kit cells. Figures marked CI come from ``signoff run`` in the CI run
of commit 025682c on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run, origin
   * - mean output, 40 uA, fast
     - 4.32 to 4.68 V
     - 4.5093 V
     - 4.5033 V
     - 4.5154 V
     - regulation_fast, CI, extracted
   * - mean output, 4 uA, slow
     - 4.32 to 4.68 V
     - 4.5119 V
     - 4.5053 V
     - 4.5184 V
     - regulation_slow, CI, extracted
   * - ripple, 40 uA, fast
     - at most 150 mV p-p
     - 28.1 mV
     - 17.6 mV
     - 38.6 mV
     - regulation_fast, CI, extracted
   * - step of one firing, 40 uA, fast
     -
     - 24.3 mV
     - 13.3 mV
     - 35.1 mV
     - regulation_fast, CI, extracted
   * - enable to within 2 %, 40 uA
     - at most 15 us
     - 5.64 us
     - 7.79 us
     - 4.24 us
     - enable, CI, extracted
   * - overshoot after enable, above the fast phase's final mean
     - at most 20 mV
     - 1.95 mV
     - 1.22 mV
     - 3.33 mV
     - enable, CI, extracted
   * - mean shift, 100 mV 10 MHz square on VDD
     - at most 30 mV
     - 0.74 mV
     - 1.15 mV
     - 0.82 mV
     - supply_ripple, CI, extracted
   * - supply current, 4 uA, slow, 1.8 V, 27 C
     - at most 80 uA
     - 69.0 uA (44.9 uA)
     -
     -
     - macro_light of ``make macro_corners`` at 90d5808, whole macro
       (regulation_slow, CI, extracted)
   * - controller current, estimate, fast and slow
     -
     - 17.3 uA, 16.9 uA
     -
     -
     - flow, CI, the flow's power report
   * - efficiency, 40 uA, fast
     - at least 40 % (stretch)
     - 39.4 %, below the limit (45.6 %)
     -
     -
     - macro_auto, CI, whole macro, automatic mode (regulation_fast, CI,
       extracted)
   * - comparator offset sigma, 40 samples
     - at most 4 mV
     - 0.88 mV
     -
     -
     - comparator_offset, CI, extracted divider and comparator
   * - comparator offset without mismatch
     - within 0.5 mV
     - -0.025 mV
     - 0.054 mV
     - -0.062 mV
     - comparator_offset of oramp_comparator.toml, CI, extracted comparator
   * - comparator noise at FB, estimate
     -
     - 163 uV
     - 139 uV
     - 191 uV
     - model, CI, .noise of the extracted divider and preamplifier
   * - mode at 40 uA, AUTO = 1
     - fast
     - fast
     - fast
     - fast
     - auto_heavy, CI, extracted
   * - mode at 4 uA, AUTO = 1
     - slow
     - slow
     - slow
     - slow
     - enable, automatic phase after 40 uA, CI, extracted
   * - mode changes after 10 and 8 us, 4 and 40 uA
     - at most 1
     - 0, 0
     - 0, 0
     - 0, 0
     - enable, auto_heavy, CI, extracted
   * - model against transistors, mean at 40 uA
     - at most 40 mV
     - 0.44 mV
     - 0.49 mV
     - 0.02 mV
     - model, CI, model and extracted
   * - pump capacity into 4.50 V, every cycle
     - at least 48 uA
     - 273 uA
     - 144 uA
     - 421 uA
     - model_capacity, CI, model

The figures in parentheses come from the five-block decks, whose controller
in d_cosim draws no current.

Typical curves
--------------

.. figure:: enable_tt.png

   Start-up from EN at 1 us, 40 uA in fast mode, then AUTO = 1 and 4 uA from
   21 us (``make main``, tt, the five drawn blocks extracted).

.. figure:: load_sweep.png

   Mean output and ripple against load in both modes at the three corners
   (``make load_sweep``, model; the marks are the transistor runs of
   regulation_fast and regulation_slow).

.. figure:: supply_sweep.png

   Mean shift under the 100 mV supply square against the position of its
   edge in the clock cycle (``make supply_sweep``, pump extracted, front end
   schematic, made before the front end was drawn).

.. figure:: offset_histogram.png

   Comparator input offset over 40 fixed-seed mismatch samples
   (``make offset_histogram``, tt, schematic, made before the comparator was
   drawn; the extracted divider and comparator give a sigma of 0.88 mV in CI).

.. figure:: load_step.png

   Automatic mode through load steps between 40 and 4 uA with 10 ns edges
   (``make load_step``, ss_cold and ff_hot, pump extracted, front end
   schematic, made before the front end was drawn).

.. figure:: mode_switch.png

   Automatic mode through load steps at the three corners (``make
   mode_switch``, model).

In the load-step record (``make load_step`` at commit 31902dc) the pump goes
slow 3.06 us after the step down at both corners, the rest of one 64-cycle
window, and returns to fast 0.71 us (ss_cold) and 1.51 us (ff_hot) after the
step up, at the third firing in a row of allowed slots. The output stays
between 4.463 and 4.538 V through both steps, its lowest point at ss_cold
just after the step up.

Layout
------

.. figure:: oramp_pump_layout.png

   The pump, 242.4 by 217.0 um (52 591 um\ :sup:`2`), drawn by
   ``layout/oramp_pump.tcl`` (doc/layout.rst).

.. figure:: oramp_comparator_layout.png

   The comparator, 62.4 by 43.6 um, drawn by ``layout/oramp_comparator.tcl``
   (doc/front_end_layout.rst).

.. figure:: oramp_divider_layout.png

   The divider, 101.5 by 111.2 um, drawn by ``layout/oramp_divider.tcl``
   (doc/front_end_layout.rst).

.. figure:: oramp_clkgen_layout.png

   The clock generator, 79.2 by 78.6 um, drawn by ``layout/oramp_clkgen.tcl``
   (doc/front_end_layout.rst).

.. figure:: oramp_cout_layout.png

   The output capacitor, 384.9 by 412.2 um, drawn by ``layout/oramp_cout.tcl``
   (doc/output_capacitor.rst).

Five blocks are drawn: the pump, the comparator, the divider, the clock
generator and the output capacitor. Each passes Magic's and KLayout's DRC and
LVS against its schematic in its own configuration, and holds its own rows
there on its extraction (CI run of 025682c). With the plates clocked every cycle by the
clock generator and 40 uA drawn, the extracted pump gives 6.080, 5.275 and
6.910 V at tt, ss_cold and ff_hot against at least 4.55 V. The divider's dc
tap ratio is within 0.001 % of 12/45 at every corner, and its tap follows a
fast output step at 0.998 to 1.004 of that ratio. The extracted clock
generator driving the extracted pump overlaps its plates by 0.227 to 0.464
ns and never lets both plates of a pair fall low. The extracted output
capacitor gives 524, 466 and 585 pF from VOUT to VSS, of which 4.2, 4.8 and
3.8 % lies outside the MIM models. The speed controller is placed and routed
by the stock OpenROAD flow (below).

Hard macro
~~~~~~~~~~

.. figure:: oramp_layout.png

   The hard macro, 766.5 by 421.5 um (0.3231 mm\ :sup:`2`), drawn by
   ``layout/oramp.tcl`` (doc/macro.rst).

The top cell ``oramp`` places the five drawn blocks and the routed
controller, with every port on metal at its boundary: VDD on metal3 on the
left edge, VSS on metal3 and VOUT on metal4 on the bottom edge, VREF on
metal2 on the right edge, and CLK, EN, SLOW, AUTO and MODE on metal4 on the
left edge. ``make layout`` writes its GDS and a LEF abstract. In the
clean-clone CI run of 025682c the whole macro passed Magic's and KLayout's
DRC, LVS against every block's schematic with the controller as its
gate-level netlist, and the LEF check, and Magic's antenna check counted no
violation. Its flat extraction (capacitance only) in automatic mode at 40 uA
and 20 MHz held a mean of 4.5108 V at tt, with its 1 us means within
1.69 mV of the first and MODE high at the end, and drew 255.3 uA. ``make
macro_corners`` (at 90d5808) gives 4.5054 V at ss_cold and 4.5246 V at
ff_hot, MODE high at both. The comparator's own STROBE wire couples 0.510 fF
onto FB and onto VREF, 2 % over the budget of 0.5 fF (pending list), and no
plate net comes within Magic's 8 um halo of either.

Speed controller
~~~~~~~~~~~~~~~~

.. figure:: oramp_speed_layout.png

   The speed controller, 80 by 80 um, placed and routed on sky130_fd_sc_hd
   by the stock OpenROAD flow (``make layout_png``).

The controller's RTL is placed and routed with ``flow/config.mk`` and
``flow/constraint.sdc``. ``make layout`` runs the flow in build/layout_flow
and copies its final GDS and Verilog to build/layout/oramp_speed.gds and
build/layout/oramp_speed.v, which a top cell reads. The flow is run again
only when the RTL, the configuration or the constraints are newer than these
copies, so that a patched copy of the project redraws its analog cells
without routing the controller. The flow bench works in build/flow, which it
empties first, and nothing in the layout is read from there.

Its slow and fast corners are the kit's libraries ss at -40 C and 1.60 V
(just below the supply range, and slower on this design than ss at 100 C)
and ff at -40 C and 1.95 V, with a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Source
   * - die (core)
     - 80 by 80 um (60 by 60 um)
     - ``flow/config.mk``
   * - cells from synthesis
     - 73
     - ``make layout`` in the CI run of 025682c
   * - cells in the final netlist (flip-flops)
     - 91 (24)
     - same
   * - tap and fill cells
     - 46 and 368
     - same
   * - design area
     - 1 030 um\ :sup:`2` (30 % utilization)
     - same
   * - flow run time in ``make layout``
     - 60 s on two threads
     - same
   * - violations, setup and hold slack
     - 0, 14.46 ns, 0.116 ns
     - flow, CI run of 025682c
   * - gate-level bench failures
     - 0
     - logic_gates, CI run of 025682c
   * - unknown outputs after reset, gate level
     - 0
     - same

The pins lie on the die's left and top edges. The layout's pins carry the
RTL's port names, while the gate-level netlist has the macro's. Each pin is
drawn on its metal as well as on the kit's pin layer, because the stream-out
uses the kit's LEF/DEF map (design notes).

.. list-table::
   :header-rows: 1

   * - Layout pin
     - Port
     - Layer
     - Position (um)
   * - clk
     - CLK
     - met3, 0.8 by 0.3 um
     - left edge, y = 62.90
   * - slow
     - SLOW
     - met3
     - left edge, y = 46.58
   * - auto_mode
     - AUTO
     - met3
     - left edge, y = 45.22
   * - en
     - EN
     - met3
     - left edge, y = 31.62
   * - mode
     - MODE
     - met2, 0.14 by 0.485 um
     - top edge, x = 37.95
   * - fire
     - FIRE
     - met2
     - top edge, x = 38.87
   * - allow
     - ALLOW
     - met2
     - top edge, x = 39.79
   * - VDD
     - VDD
     - met5, 59.8 by 1.6 um
     - y = 65.28 and 38.08
   * - VSS
     - VSS
     - met5
     - y = 51.68 and 24.48

``flow/gate_netlist.py`` types the flow's final Verilog out as the SPICE
subcircuit oramp_speed of kit cells (build/layout/oramp_speed_gates.spice),
with the ports of cells/oramp_speed.spice, for LVS of a top cell that holds
the controller. The final Verilog has no fill or tap cells, which contain no
devices.

``make logic_gates`` runs the controller's testbench and reset test on the
routed netlist in Icarus with the kit's functional cell models, in which
every flip-flop switches 1 ns after its clock. A netlist keeps no parameters,
so the run passes the RTL's WINDOW_CYCLES, SLOW_MAX_FIRINGS and FAST_RUN to
the testbench as defines. With one of them changed to 32, 5 or 4 the same
netlist gives 53 870, 21 082 and 29 505 failures (``make logic_gates
THRESHOLDS=...`` at f83aa18), so a controller built with other thresholds
fails the row.

Left out and not simulated
--------------------------

- Pocket leakage. Magic extracts no deep n-well diode, so the leakage of the
  four pockets to the substrate, 3.8 nA at ff_hot from the schematic's ps2dn
  diodes, is left out of every extracted figure (doc/layout.rst).
- Noise in transient. ngspice's devices are silent in a transient and it has
  no periodic noise analysis, so the comparator noise above is an estimate
  from .noise of the divider and the preamplifier. The StrongARM's own noise
  is not included.
- The controller's current in the five-block benches, which appears there
  only as the flow's estimate. The whole macro's records give it with the
  controller as transistors (doc/macro.rst).
- The whole macro at ss_cold and ff_hot and at light load is a record (make
  macro_corners), not a CI row.
- The boost capacitor's midpoint has no DC path. Benches set its charge by an
  initial condition; in silicon it rests on the charge at power-up and the
  MIMs' leakage.
- With the loop open (VREF at VDD, no load) at ff_hot, the output capacitor
  reaches 7.36 V, the third flying capacitor 5.84 V and the divider's
  feed-forward MIM 5.40 V, above the 5.0 V over which the kit's documentation
  (Device Details, MiM Capacitor) states the MIM model valid. Every regulated
  case stays under it (doc/stress.rst).
- Corners. CI runs the three corners above. The crossings of supply,
  temperature and passives were run once for each block's shortest bench
  (doc/corners.rst). Mismatch was simulated for the comparator and the trip
  point of divider and comparator only.
- Wire and strap resistance, inductance and substrate coupling. Every
  extraction holds capacitance only, so the separate ground strap of the
  comparator and divider is not checked by any simulation.
