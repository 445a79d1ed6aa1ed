Design review
=============

The plan was examined before design by reading it against the specification,
working concrete cases by hand. Nothing was simulated in the review itself. A
second round read the first circuit's netlists and waveforms, a third read
the revised plan against the first circuit's records, a fourth read the
plan's next steps (drawing the rest of the macro) against the built project,
and a fifth read the drawn front end and the plan for the hard macro against
its budgets. The tables keep each
finding with its failing case, severity, fix and the test or run that now
covers it. Each result names its run and which blocks it simulated from
their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - A pump NMOS on the substrate gains about 1 V of threshold from body
       effect at ss_cold, so MS1 is never turned off and MS3 never turned on,
       and the open-circuit output falls to 3.6 to 4.4 V.
     - Every pump NMOS sits in a p-well on deep n-well tied to its stage's
       input node (VDD, n1, n2, and n3 for MD and the nb charger). The pocket's
       junction to the substrate is modelled with the kit's ps2dn diode.
     - ``make gate_drive`` (pump_open at ss_cold, plates from bench sources with
       a 0.3 ns gap), extracted pump: gate drive 3.04, 3.09 and 2.36 V on MS1,
       MS2 and MS3 while they conduct, 0.00 V while they block; open-circuit
       output 5.68 V. The first schematic pump gave 2.51, 2.76, 2.07 and
       5.06 V. regulation_fast and enable run at ss_cold in CI. The stress
       bench runs at ff_hot in CI.
   * - R2
     - major
     - The charge per firing is C((1+3a)VDD - VOUT - Vd)/3, far below the
       plan's figure, so a skip-count threshold never leaves fast mode.
     - Automatic thresholds are firing densities counted on FIRE AND ALLOW:
       slow after at most 4 firings in 64 cycles, fast after 3 in a row in
       allowed slots. Cout stays 500 pF.
     - The step of one firing, printed by regulation_fast and
       regulation_slow (25.1 and 26.9 mV at tt in the CI run of
       31902dc). The auto benches at 4 and 40 uA at every corner on the
       extracted pump, rows in CI: fast at 40 uA, slow at 4 uA, no mode
       change after the first 10 us. The model's firing density at 40 uA
       lies within 0.003 of the transistors' at each corner (doc/model.rst).
   * - R3
     - major
     - With both plates low in the gap, a switch that was on conducts its
       output back into its input.
     - The plates overlap high and are never both low. Simulation showed the
       same loss on the other edge when the overlap is long (see the design
       notes), so the overlap is held near 0.2 to 0.55 ns.
     - ``make reverse_charge`` at ss_cold, 40 uA, plates from bench sources.
       The loaded output of the extracted pump (pump_open with 112.5 kOhm) is
       5.13, 5.14, 5.17 and 5.19 V at overlaps of 1, 0.5, 0.3 and 0 ns and
       5.18 V with both low for 0.3 ns. The charge returned per firing needs
       device names, so it comes from the schematic (pump_reverse): 0.90,
       0.91 and 0.72 pC through MS1, MS2 and MS3 at a 1 ns overlap, 0.84, 0.60
       and 0.44 pC at 0.3 ns, and 0.76, 0.42 and 0.32 pC at zero gap. The
       first pump, with 20 um switches, returned 1.5 to 3 pC a switch. The
       clkgen bench prints the overlap as rows at every corner (F3).
   * - R4
     - minor
     - MD's body on VOUT forward-biases against n3 after each firing and pulls
       charge out of Cout.
     - MD's pocket is on n3.
     - regulation_fast efficiency at tt. The current from VOUT into n3 was not
       measured separately.
   * - R5
     - minor
     - The 10 MHz supply square wave repeats every two clock cycles, so phases
       0, 90, 180 and 270 degrees put its edges only at CLK edges.
     - CI runs the clean case and two edge positions, one at the strobe and one
       at the P1 rise.
     - supply_ripple at each corner in CI, and ``make supply_sweep`` on the
       extracted pump: shifts of -0.72 to 0.05 mV over ten edge positions at
       tt, and 0.05 and -1.01 mV at ss_cold and ff_hot at the worst position
       (corners page).
   * - R6
     - minor
     - Bench events on CLK edges make the first firing and the divide-by-eight
       phase depend on the corner.
     - Bench events fall a quarter period from CLK edges, and the controller
       releases its reset through two flops clocked by CLK.
     - enable bench, and the logic's reset test in Icarus on the RTL
       (``signoff sim signoff/oramp.toml logic``, no analog corner): from
       unknown flops at power-up and through 500 random resets with EN low
       for half a period to four periods, ALLOW and MODE are never unknown
       (reset_unknowns 0).
   * - R7
     - minor
     - The divider trips at 4.50 V and the error terms fall on both sides.
     - 33 over 12 equal segments of res_high_po, so the end resistance cancels
       in the ratio.
     - vout_fast and vout_slow at three corners.
   * - R8
     - minor
     - A 10 um^2 input pair in weak inversion gives 3.5 mV of offset from the
       kit's voff mismatch alone.
     - The input pair is at least 40 um^2 a device, in moderate or strong
       inversion.
     - comparator_offset, 40 fixed-seed samples of the extracted divider and
       comparator, which also give the trip point of the two together as the
       trip_spread row (mean and 3 sigma within 45 mV): sigma 4.68 mV while
       designing (stress page), -16.4 and 16.2 mV in the CI run of e015dbe.
   * - R9
     - minor
     - Enable's run time and the strobe path's current were under-counted.
     - Enable runs 20 us fast and 25 us in automatic mode at 4 uA, and its tt
       run was timed first.
       The strobe path is in the clock generator's budget.
     - CPU and wall time of the CI run in the README. regulation_slow
       idd_ua at tt. The controller's current is the flow's estimate,
       17.2 and 16.8 uA in fast and slow mode (flow bench, CI run of
       31902dc).
   * - S1
     - major
     - With 2.5 pF more on each of n1, n2 and n3, the first pump stopped
       skipping at ss_cold, so a careless drawing would fail vout_fast on the
       extracted pump.
     - ``make node_sweep`` found the cliff between 1.5 and 2.0 pF. The
       transfer switches were narrowed from 4 x 5 to 2 x 3 um, which returns
       less charge at the plate edges, and the sweep then skipped up to
       2.5 pF (density 0.66). The layout keeps the added load near 0.1 pF a
       node.
     - ``make node_sweep`` (schematic, tables in the design notes);
       ``make node_cap`` on the extraction (layout page); the firing_density
       row of regulation_fast at every corner on the extracted pump, 0.288 at
       ss_cold in the clean-clone CI run of commit 31902dc.
   * - L1
     - minor
     - The switch topology was not named, so a reader could not place it in
       the literature.
     - The documents name the MN/MP gate drive of Wu and Chang's second pump,
       NCP-2 in Shah's thesis, section 5.2.
     - README.
   * - L2
     - major
     - The schematic with pocket diodes does not match a drawn pump, and the
       diodes' leakage drops out of the extracted figures.
     - The drawn cells carry no wire estimates and no pocket diodes. The
       layout page gives the schematic's leakage at ff_hot (3.8 nA for the
       four pockets).
     - LVS in signoff/oramp_pump.toml; the layout page.
   * - L3
     - major
     - A listed parent hides its drawn child, so rows called extracted could
       still simulate the schematic pump.
     - Only leaf cells are listed. The frame includes the top level, and
       oramp_pump is listed with its layout and capacitance extraction.
     - The clean-clone CI run of commit 31902dc: the cells file of every run
       of regulation_fast, regulation_slow, enable, supply_ripple,
       stress_loaded, stress_idle, auto_light, auto_heavy, model and
       model_capacity, at each corner, and of the planted divider and
       capacity faults, begins "oramp_pump, extracted by Magic", and the
       report's notes list only the other blocks as simulated from SPICE.
   * - L4
     - minor
     - The automatic mode's slow threshold may let 4 uA at ss_cold chatter.
     - The auto bench at 4 uA runs 35 us. With slow after at most 5 firings
       the model changed mode again and again at 11 and 12 uA at ss_cold and
       at 36 to 40 uA at ff_hot, so the threshold is 4, with which no fixed
       load from 1 to 48 uA changes mode in the model.
     - auto_light at ss_cold on the extracted pump, CI run of 31902dc: slow,
       0 mode changes after the first 10 us, 2.37
       firings in 64 cycles in slow mode. ``make mode_switch`` (model, doc/model.rst).
   * - L5
     - minor
     - Forcing FIRE open loop would need a test pin in the product.
     - The stress bench raises VREF to VDD in the bench.
     - The open-loop case of ``make stress`` (stress_open at ff_hot,
       extracted pump, stress page).
   * - F1
     - blocker
     - The bench frame instantiated the top cell, which was listed, so a
       layout key on the pump would change nothing.
     - Same fix as L3.
     - Same as L3.
   * - F2
     - major
     - The boost capacitor was estimated to carry 5.1 to 5.5 V regulated, over the 5.0 V for
       which the kit's documentation (Device Details, MiM Capacitor) states
       the MIM model valid.
     - The boost capacitor is two 30 um units in series. Their midpoint has
       no DC path, so the benches set its charge by an initial condition.
     - The stress rows of regulation_fast at every corner and stress_idle at
       ff_hot in CI, and ``make stress``, which adds ss at -40 C and 1.98 V:
       each boost MIM at most 2.37 V and every MIM at most 4.54 V regulated on
       the extracted pump. With the loop open at ff_hot the output capacitor,
       the third flying capacitor and the feed-forward MIM exceed 5.0 V
       (stress page and the pending list).
   * - F3
     - major
     - A 1 ns plate overlap takes ss_cold below the trip.
     - The overlap is held at 0 to 0.55 ns and is never negative. Fixed delay
       inverters missed the bound at 105 C and 1.62 V (0.676 ns), so each
       pair's last NMOS now waits for replicas of the other pair's last
       stages (design notes).
     - clkgen rows plate_overlap_min, plate_overlap_max and plates_both_low
       at every corner in CI; ``make crossings``: 0.112 to 0.493 ns over the
       five crossings, never both low (corners page).
   * - F4
     - major
     - An automatic slow threshold of 3 firings in 64 never leaves fast mode
       at ss_cold and 4 uA.
     - The measured counts are 2.4 firings in 64 at 4 uA, ss_cold, and 6.0
       at 40 uA, ff_hot (model, and the transistors at 40 uA), lower than the
       plan's 3.1 to 4.2 and 7.5. Slow after at most 4 firings in 64 cycles
       sits between them (model records, doc/model.rst).
     - auto_heavy and the enable bench's automatic phase at 4 uA at every
       corner in CI, five blocks extracted (run of e015dbe): fast at 40 uA,
       slow at 4 uA, no mode change after the first 8 and 10 us.
   * - F5
     - minor
     - A model without the charge returned at the plate edges overstates the
       capacity at ss_cold.
     - The model bench fits the returned charge to the extracted pump's
       every-cycle outputs at 80 and 10 uA at each corner (0.25, 0.42 and
       0.24 pC a switch a firing at tt, ss_cold and ff_hot) and measures Vd.
       The capacity into 4.50 V at ss_cold is about 142 uA, well above the
       plan's 55 uA, because the pump was widened and its switches narrowed
       since.
     - The every_cycle_error row of the model bench at every corner: the
       model's every-cycle output at 40 uA, a load that the fit does not
       see, within 9.7 mV of the pump's (CI run of 31902dc).
   * - B1
     - major
     - Once the divider and the clock generator are simulated from their
       extraction, faults that patch cells/gen_passives.py or
       cells/oramp_clkgen.spice no longer reach any bench.
     - The divider-segment fault patches cells/oramp_divider.counts, which the
       netlist generator and the layout script both read, and the PL3 phase
       fault patches layout/oramp_clkgen.tcl. Both build with ``make
       layout``. The divider fault runs in the divider's own configuration,
       because in the macro it needs a long run at every corner.
     - Faults checks of the CI run of dfa0e02: the divider segment caught by
       the tap ratio row of signoff/oramp_divider.toml, the PL3 phase by the
       capacity row of signoff/oramp.toml, and the comparator's shorted load
       pair, a layout fault, by its offset row.
   * - B2
     - major
     - The divider's feed-forward ratio ignores the rest of FB's load, so the
       enable transient overshot by 45 to 64 mV and relaxed over about 30 us.
     - One 7.8 um feed-forward unit for FB's own load (design notes). The
       enable bench prints the overshoot above the fast phase's final mean,
       and a project row holds it to 20 mV.
     - The divider's rows on its extraction (dc ratio within 0.1 %,
       step_follow within 1 %) and enable_overshoot at every corner, four
       blocks extracted, CI run of dfa0e02.
   * - B3
     - major
     - The output capacitor's netlist writes each stacked pair with both top
       plates on VOUT, which a drawn array cannot match.
     - ``cells/gen_passives.py`` writes each pair as m3_1 from VOUT to VSS and
       m3_2 from VSS to VOUT, so that metal4 carries VOUT and metal3 and
       metal5 carry VSS, and ``layout/oramp_cout.tcl`` draws it so.
     - LVS of signoff/oramp_cout.toml in the CI run of e015dbe: 276 devices
       and both ports match; every macro bench simulates the extracted
       capacitor (Output capacitor layout).
   * - B4
     - major
     - CI took 29 to 33 minutes before three more blocks were drawn, and
       extracted front ends make every macro bench slower.
     - Macro benches shortened where their figures stay (each change with its
       figures before and after in the design notes), the divider fault moved
       to a short bench, and the drawn cells' configurations run beside the
       macro's.
     - The CI wall time in the README, and the CPU budget of the fifth
       round (V1). The whole macro, flat with 1,334 MOSFETs of which
       the controller's kit cells are about 1,080, was timed at tt first: 6.1
       CPU-minutes for 8 us at the 0.5 ns step and 9.1 at the 0.25 ns step
       that it needs (design notes, Whole macro: the simulation step). CI
       runs it at tt over 8 us from the rest state, and ``make
       macro_corners`` runs ss_cold, ff_hot and the supply current at 4 uA
       and 2.5 MHz with the controller as transistors (doc/macro.rst, records
       of 90d5808: 283.5, 255.3 and 262.0 uA at 40 uA, and 69.0 uA at 4 uA
       and 2.5 MHz at tt, no run failed).
   * - B5
     - major
     - A planned over-voltage limit has no reference that can hold it: a
       VDD-referred trip set to 5.2 V at 1.98 V trips at 4.25 V at 1.62 V.
     - The limit is dropped. The open-loop excess stays listed until the macro
       carries its own reference.
     - The pending list (over_voltage_limit beside open_loop_mim).
   * - B6
     - major
     - The README's main command failed on a fresh clone, because ``make
       main`` built no layout.
     - Every make target that simulates the macro depends on the layouts that
       its configuration lists.
     - The README's two commands on a fresh clone with an empty HOME, and
       .ci/run, which calls ``make test``.
   * - V1
     - major
     - CI took 190 to 200 CPU-minutes, so a 2-core machine would not finish
       it within the 120 minutes that a landing allows, and the whole-macro
       configuration still to come needs about 30 more.
     - Everything but the whole-macro configuration is held to 150
       CPU-minutes, and .ci/run prints its CPU time beside its wall time. The
       stress rows come from the regulation_fast deck, one 40-sample run gives
       the offset and the trip point, the enable transient's second phase
       gives the automatic mode at 4 uA, three windows are shorter, and the
       macro benches run with KLU and reltol at 2e-3. No row, corner or
       sample count was dropped (design notes, CI: two cores).
     - The clean-clone CI run of e015dbe: 127.8 CPU-minutes and 1416 s of
       wall time on 8 cores, with each run's minutes in the design notes; a
       clean-clone run of aa04234 on two cores: 127.3 CPU-minutes and 4055 s.
   * - V2
     - minor
     - The specification's comparator_offset row still said "schematic"
       while it ran on the extracted comparator.
     - The locked limits file names the drawn comparator, and the project
       keeps an equal copy.
     - The lock check of every configuration in CI.
   * - V3
     - major
     - .ci/run fixed ``-j 7`` beside a chain of one-job runs, so a 2-core
       machine would run eight at a quarter speed each, and signoff's
       wall-clock time-outs would end them.
     - Job counts come from ``nproc`` and never exceed the cores. Each
       bench's ``minutes`` is at least four times its longest run.
     - .ci/run; the per-run table of the CI run of e015dbe in the design
       notes (the longest run, enable at ss_cold, 8.96 minutes against its
       40).
   * - V4
     - major
     - The whole-macro row runs in pin-fast mode, where the controller only
       passes ALLOW high, so a routed controller stuck in slow mode still
       passes over a short window.
     - signoff/oramp_macro.toml runs the whole extracted macro in automatic
       mode at 40 uA and 20 MHz from the rest state, the controller leaving
       reset at the start, with rows at tt on the mean, the drift of its
       1 us means within 10 mV and MODE high at the end, and the supply
       current printed.
     - The CI run of 025682c: 4.5108 V, -1.69 mV, MODE 1 and 255.3 uA at tt.
       ``make macro_corners`` at 90d5808: 4.5054 V, -0.92 mV, MODE 1 at
       ss_cold and 4.5246 V, 1.92 mV, MODE 1 at ff_hot.
   * - V5
     - major
     - Capacitance-only extraction has one substrate node and no strap
       resistance, so a drop under the divider's foot from the pump's return
       current would move the output unseen.
     - The comparator and the divider have their own metal1 strap to the VSS
       pin, apart from the substrate bus that carries the pump's, the
       capacitor's and the clock generator's return, and a p-tap guard ring.
       doc/macro.rst says that strap resistance and substrate coupling are
       not in the extraction.
     - ``layout/oramp.tcl`` (quiet ground); LVS of the whole macro in the CI
       run of 025682c. No simulation checks the strap, as the extraction
       cannot show it.
   * - V6
     - major
     - The planned FB coupling figure reads zero by construction, and VREF,
       behind 10 kOhm and 1 pF, is the more exposed input.
     - The coupling bench of signoff/oramp_macro.toml prints the capacitance
       from FB and from VREF to PL1, PL2, PL3, PLB, STROBE, FIRE and CLK with
       the trip shift of a full-swing edge, with rows at the 0.5 fF budget.
       ``make macro_corners`` runs the whole-macro decks on the five blocks
       joined by the schematic too.
     - The CI run of 025682c: FB and VREF each 0.510 fF from STROBE, both
       over the budget and in the pending list (the comparator's own
       crossing, 0.508 fF alone), FB 0.047 fF from FIRE, and 0 from every
       other net. ``make macro_corners`` at 90d5808: the whole macro's mean
       less that of the same five blocks with the controller as kit cells,
       +0.28 mV at 40 uA and -3.49 mV at 4 uA, at tt.
   * - V7
     - major
     - Nothing simulated the routed controller: the logic bench ran on the
       RTL and the macro benches run it in d_cosim.
     - ``make logic_gates`` runs the self-checking bench and the reset test
       on the flow's final netlist in Icarus with the kit's cell models, the
       thresholds given as defines. The bench compares 5 ns after each edge,
       after the cells' unit delays.
     - The logic_gates_bench and logic_gates_reset rows in CI (run of
       e015dbe): no failure and no unknown output.
   * - V8
     - major
     - signoff runs no antenna rules, and the placed macro has long VOUT, FB,
       VREF and STROBE wires ending on small gates.
     - ``make antenna`` runs Magic's antenna check on the top cell after its
       extraction and fails on a non-zero count or a run that did not
       finish. Six violations on the input nets of the first top cell were
       fixed with antenna diodes (design notes).
     - ``make antenna`` in the CI run of 025682c: 0 violations.
   * - V9
     - minor
     - The whole-macro configuration would have run last in .ci/run's chain.
     - It starts first, on a core of its own, and .ci/run prints its own
       wall and CPU time beside the whole run's.
     - The CI run of 025682c: the whole macro's configuration took 880 s of
       wall time and 12.1 CPU-minutes on 8 cores; a clean-clone run of
       f3766b6 on two cores: 983 s and 16.4 CPU-minutes, and 5130 s for the
       whole of .ci/run.
   * - V10
     - major
     - The flow bench empties build/flow during sign-off, so a layout that
       read the controller's GDS from there would lose it mid-run.
     - ``make layout`` routes the controller once in build/layout_flow and
       copies its GDS and final Verilog to build/layout, rerouted only when
       its sources change, and ``flow/gate_netlist.py`` types out its
       gate-level netlist there.
     - .ci/run's ``make rtl layout`` on a clean clone, then the flow bench
       and logic_gates in the same sign-off (run of e015dbe).
   * - V11
     - minor
     - An area budget of about 0.25 mm\ :sup:`2` was short of the drawn
       cells and the controller's die, which already take 0.23.
     - The budget is about 0.33 mm\ :sup:`2`.
     - ``make layout``: the top cell is 766.5 by 421.5 um, 0.3231
       mm\ :sup:`2`.
   * - V12
     - minor
     - The tables gave the supply current and efficiency of the five-block
       deck, whose controller draws nothing in d_cosim.
     - They give the whole macro's figures, the deck's in parentheses.
     - macro_light (90d5808) and macro_auto (CI, 025682c).
