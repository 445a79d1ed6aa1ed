Design review
=============

The plan was examined before design by reading it against the specification,
working concrete cases by hand. Nothing was simulated in the review itself. The
table keeps each finding with its failing case, severity, fix and the test or
run that now covers it. Results below come from the schematic runs named with
them; none comes from an extracted layout, because no block is drawn yet.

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
       a 0.3 ns gap): gate drive 2.51, 2.76 and 2.07 V on MS1, MS2 and MS3 while
       they conduct, 0.00 V while they block; open-circuit output 5.06 V.
       regulation_fast and enable run at ss_cold in CI.
   * - R2
     - major
     - The charge per firing is C((1+3a)VDD - VOUT - Vd)/3, far below the
       plan's figure, so a skip-count threshold never leaves fast mode.
     - Automatic thresholds are firing densities counted on FIRE AND ALLOW.
       Cout stays 500 pF.
     - The step of one firing is printed by regulation_fast and
       regulation_slow (22.2 and 23.9 mV at tt). The automatic mode and its
       bench are not built yet and stand in the pending list.
   * - R3
     - major
     - With both plates low in the gap, a switch that was on conducts its
       output back into its input.
     - The plates overlap high and are never both low. Simulation showed the
       same loss on the other edge when the overlap is long (see the design
       notes), so the overlap is held near 0.2 to 0.55 ns.
     - ``make reverse_charge`` (pump_reverse at ss_cold, 40 uA): charge returned
       per firing by MS1, MS2 and MS3 is 2.64, 3.60 and 2.23 pC at a 1 ns
       overlap, 2.97, 2.29 and 1.48 pC at 0.3 ns, 2.72, 2.24 and 1.43 pC at
       zero gap and 2.13, 2.50 and 1.75 pC with both low for 0.3 ns. The
       loaded output is 4.47, 4.65, 4.69 and 4.64 V. The clkgen bench gives
       overlaps of 0.21 to 0.55 ns and no time with both plates low at tt,
       ss_cold and ff_hot.
   * - R4
     - minor
     - MD's body on VOUT forward-biases against n3 after each firing and pulls
       charge out of Cout.
     - MD's pocket is on n3.
     - regulation_fast efficiency at tt (46.5 %). The current from VOUT into
       n3 was not measured separately.
   * - R5
     - minor
     - The 10 MHz supply square wave repeats every two clock cycles, so phases
       0, 90, 180 and 270 degrees put its edges only at CLK edges.
     - CI runs the clean case and two edge positions, one at the strobe and one
       at the P1 rise.
     - supply_ripple at each corner. The 5 ns sweep of the edge across the
       cycle has not been run yet.
   * - R6
     - minor
     - Bench events on CLK edges make the first firing and the divide-by-eight
       phase depend on the corner.
     - Bench events fall a quarter period from CLK edges, and the controller
       releases its reset through two flops clocked by CLK.
     - enable bench. The logic's reset test is not built yet and stands in the
       pending list.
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
     - comparator_offset, 40 fixed-seed samples.
   * - R9
     - minor
     - Enable's run time and the strobe path's current were under-counted.
     - Enable runs 35 us fast and 40 us slow, and its tt run was timed first.
       The strobe path is in the clock generator's budget.
     - CPU times in the README. regulation_slow idd_ua at tt.
   * - S1
     - major
     - The mean and ripple rows bind on the extracted pump, but a bench written
       from the plan loads the schematic pump. At ss_cold, 2.5 pF of layout
       capacitance on each pump node would lower the loaded output below
       4.32 V while the schematic still regulates at 4.50 V.
     - regulation_fast and regulation_slow must load the oramp_pump netlist
       extracted in the same run, at every corner, and fail if it is missing.
     - Not built yet: the pump is not drawn. Until it is, vout_fast,
       vout_slow and ripple are met on the schematic only, and the extracted
       pump stands in the pending list. The case holds on the schematic:
       ``make node_margin`` (pump_reverse at ss_cold on a copy whose wire
       estimate on n1, n2 and n3 is 2.9 pF instead of 0.4 pF) gives a loaded
       output of 4.27 V at 40 uA against 4.65 V with the estimate as it
       stands (pump_reverse at ss_cold). regulation_fast at ss_cold on the
       same copy gave a mean of 4.354 V (4.345 V over its last 5 us) with a
       firing in each of the 460 measured cycles, so the loop no longer
       skips and the efficiency falls to 16 %. The drawn pump must keep each node's
       added capacitance well under 2.5 pF, or the stages must grow.
