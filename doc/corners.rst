Corners
=======

ORAMP is signed off at three corners of process, supply, temperature and
passives. The typical corner holds the nominal design, ss_cold holds the
weakest pump and ff_hot the largest step into the output. CI runs every row at
these three.

================  =======  ======  ===========  ===========  ===============
corner            process  supply  temperature  res and cap  run by
================  =======  ======  ===========  ===========  ===============
tt                tt       1.8 V   27 C         typical      CI
ss_cold           ss       1.62 V  -40 C        low          CI
ff_hot            ff       1.98 V  105 C        high         CI
ss_cold_1v98      ss       1.98 V  -40 C        low          make crossings
ff_hot_1v62       ff       1.62 V  105 C        high         make crossings
ss_hot_1v62       ss       1.62 V  105 C        low          make crossings
ss_cold_rc_high   ss       1.62 V  -40 C        high         make crossings
ff_hot_rc_low     ff       1.98 V  105 C        low          make crossings
================  =======  ======  ===========  ===========  ===============

The last five are the crossings that the specification's ranges allow. The
first three of them cross supply and temperature and keep the passives of the
sign-off corner with the same process (low with ss, high with ff). The last two
set the passives against the transistors.

Crossings
---------

Each block's shortest bench runs once at each crossing, outside CI. The
crossing corners are defined in ``benches/crossings.toml``, which includes the
sign-off configuration and adds the five corners and a set of function rows.
It is kept out of ``signoff/`` because CI signs off every configuration there
at every corner. It includes the locked limits through the sign-off
configuration and needs no lock of its own (``signoff validate`` passes).

The crossings cannot be reached with ``signoff sim --at``. It sets the supply
and the temperature of a sign-off corner (``--at temp=105 --at vdd=1.62``
runs ss at 105 C and 1.62 V), but res and cap given there become plain deck
parameters, and the kit's passive corner stays that of the named corner. The
header of every run's deck (``run.sp``) names what was simulated, for example
``* run at ss, 1.62 V, -40 C, res high, cap high`` with the kit's
``parameters_res_high`` and ``res_high__cap_high`` files included.

The clock generator is held to its two overlap rows and its both-low row of
the sign-off configuration. The other blocks are held to these rows of
function:

=====================  ===============================  ===============  ==================================================
row                    figure                           limit            reason
=====================  ===============================  ===============  ==================================================
pump_loaded_crossing   pump_loaded.vout_loaded_v        at least 4.55 V  the pump firing every cycle at 40 uA stays 50 mV
                                                                         above the comparator's trip
clkgen_wrong_fires     clkgen.wrong_fires               0                no plate moves without a request
clkgen_missed_fires    clkgen.missed_fires              0                every request moves all four plates
comparator_decisions   comparator_tran.decision_errors  0                nine decisions at 1 mV overdrive
speed_allow_fast       speed.allow_fast                 at least 1.5 V   ALLOW stays high in fast mode
speed_allow_slow       speed.allow_slow                 0.15 to 0.3 V    one cycle in eight at 1.62 to 1.98 V (0.20 to
                                                                         0.25 V); one in four or sixteen falls outside
speed_mode_slow        speed.mode_slow                  at most 0.05 V   MODE low in slow mode
speed_allow_off        speed.allow_off                  at most 0.05 V   ALLOW low before enable
divider_trip           divider.trip_v                   4.49 to 4.51 V   the divider's 10 mV share of the mean output error
divider_follow         divider.step_follow              0.9 to 1.1       the tap follows a ripple at the dc ratio
=====================  ===============================  ===============  ==================================================

The rows without a limit in the table below (strobe delay, comparator delays
and gain) are printed only. The pump bench (pump_loaded) drives the extracted
pump from the clock generator, firing every cycle at 40 uA, and is held to
the 4.55 V of the pump's own sign-off row.

The divider bench (``benches/divider.sp``) holds VOUT at 4.5 V through
100 Ohm, loads the tap with the comparator strobed at 20 MHz, and steps VOUT
by 20 mV with a 1 ns edge. It averages over whole strobe cycles, so that the
comparator's kickback cancels, and prints the tap (tap_v), the output at which
the tap reaches 1.2 V (trip_v) and the tap step over the output step, divided
by the dc ratio (step_follow).

Results from ``make crossings``, each run as ``signoff sim
benches/crossings.toml BENCH --corner CROSSING``. The pump is the extracted
pump, and every other block its schematic. The table below was written from
the row lines that signoff printed for each run, and its result column is
signoff's verdict on the rows listed above. ``make crossings`` now collects
signoff's own table of each run (spec/table.md in the run's folder) into
``build/crossings/tables.md``, which carries the same figures and verdicts.

================  ===============  ===============  ===========================================================================================================  ======
block             bench            crossing         figures                                                                                                      result
================  ===============  ===============  ===========================================================================================================  ======
pump              pump_loaded      ss_cold_1v98     vout_loaded 6.618 V                                                                                          pass
pump              pump_loaded      ff_hot_1v62      vout_loaded 5.55 V                                                                                           pass
pump              pump_loaded      ss_hot_1v62      vout_loaded 5.443 V                                                                                          pass
pump              pump_loaded      ss_cold_rc_high  vout_loaded 5.335 V                                                                                          pass
pump              pump_loaded      ff_hot_rc_low    vout_loaded 6.793 V                                                                                          pass
clock generator   clkgen           ss_cold_1v98     overlap_min 0.1667 ns, overlap_max 0.234 ns, both_low 0 ns, wrong_fires 0, missed_fires 0, strobe 4.016 ns   pass
clock generator   clkgen           ff_hot_1v62      overlap_min 0.3922 ns, overlap_max 0.4668 ns, both_low 0 ns, wrong_fires 0, missed_fires 0, strobe 5.842 ns  pass
clock generator   clkgen           ss_hot_1v62      overlap_min 0.3739 ns, overlap_max 0.493 ns, both_low 0 ns, wrong_fires 0, missed_fires 0, strobe 4.391 ns   pass
clock generator   clkgen           ss_cold_rc_high  overlap_min 0.1117 ns, overlap_max 0.257 ns, both_low 0 ns, wrong_fires 0, missed_fires 0, strobe 7.946 ns   pass
clock generator   clkgen           ff_hot_rc_low    overlap_min 0.3017 ns, overlap_max 0.3332 ns, both_low 0 ns, wrong_fires 0, missed_fires 0, strobe 3.327 ns  pass
comparator        comparator_tran  ss_cold_1v98     errors 0, delay_fall 0.6053 ns, delay_rise 0.8511 ns, gain 15.2                                              pass
comparator        comparator_tran  ff_hot_1v62      errors 0, delay_fall 0.8026 ns, delay_rise 0.9935 ns, gain 8.051                                             pass
comparator        comparator_tran  ss_hot_1v62      errors 0, delay_fall 1.083 ns, delay_rise 1.347 ns, gain 8.64                                                pass
comparator        comparator_tran  ss_cold_rc_high  errors 0, delay_fall 1.019 ns, delay_rise 1.44 ns, gain 11.73                                                pass
comparator        comparator_tran  ff_hot_rc_low    errors 0, delay_fall 0.5458 ns, delay_rise 0.6943 ns, gain 10.87                                             pass
speed controller  speed            ss_cold_1v98     allow_fast 1.98 V, allow_slow 0.22 V, mode_slow 6.278e-09 V, allow_off 6.278e-09 V                           pass
speed controller  speed            ff_hot_1v62      allow_fast 1.62 V, allow_slow 0.18 V, mode_slow 2.719e-07 V, allow_off 2.719e-07 V                           pass
speed controller  speed            ss_hot_1v62      allow_fast 1.62 V, allow_slow 0.18 V, mode_slow 5.873e-09 V, allow_off 5.873e-09 V                           pass
speed controller  speed            ss_cold_rc_high  allow_fast 1.62 V, allow_slow 0.18 V, mode_slow 2.846e-09 V, allow_off 2.846e-09 V                           pass
speed controller  speed            ff_hot_rc_low    allow_fast 1.98 V, allow_slow 0.22 V, mode_slow 3.833e-07 V, allow_off 3.833e-07 V                           pass
divider           divider          ss_cold_1v98     trip 4.5 V, follow 0.9739                                                                                    pass
divider           divider          ff_hot_1v62      trip 4.5 V, follow 0.9805                                                                                    pass
divider           divider          ss_hot_1v62      trip 4.5 V, follow 0.9764                                                                                    pass
divider           divider          ss_cold_rc_high  trip 4.5 V, follow 0.9788                                                                                    pass
divider           divider          ff_hot_rc_low    trip 4.5 V, follow 0.9759                                                                                    pass
================  ===============  ===============  ===========================================================================================================  ======

The clock generator's first circuit, with fixed delay inverters setting the
overlap, missed plate_overlap_max at both hot crossings with a low supply
(0.658 ns at ff_hot_1v62 and 0.676 ns at ss_hot_1v62). The overlap followed
the PMOS to NMOS drive ratio of the last driver stage, which moves with
temperature, and four resizings only moved the miss to ss_cold_rc_high. Each
pair's last NMOS is now released by replicas of the other pair's last stages,
and the table above is from that circuit. The attempts are recorded in the
design notes.

Other observations
~~~~~~~~~~~~~~~~~~

The pump's smallest loaded output over the crossings is 5.335 V at
ss_cold_rc_high, against 5.249 V at ss_cold (pump_loaded on the extracted
pump). Every crossing adds a higher supply, a higher temperature or a larger
flying capacitance to the ss_cold case, so ss_cold stays the weakest pump.

The strobe follows the CLK fall by 3.3 ns at ff_hot_rc_low and 7.9 ns at
ss_cold_rc_high, against 4.9 to 5.4 ns at the sign-off corners. The RC delay
is meant to move against the transistors, and these two crossings put them on
the same side. The comparator decides within 1.5 ns of the strobe at every
crossing, so FIRE is settled long before the CLK rise 25 ns after the fall.

The preamplifier's gain falls to 8.05 at ff_hot_1v62, above the aim of at
least 6.

The divider trips at 4.500 V at every crossing, because its two legs are made
of the same segment. Its tap follows a step at 0.974 to 0.981 of the dc ratio.
The comparator's input pair and the resistors' own capacitance load the tap
with about 0.35 pF (from the step ratio) beside the 11 pF bottom capacitor,
and the feed-forward capacitor does not include it. At the largest ripple of
37.4 mV (ff_hot) that shortfall of 2.6 % moves the trip seen on a ripple
peak by under 1 mV.

Supply edge sweep
-----------------

The supply-rejection row holds the mean output shift to at most 30 mV under a
100 mV, 10 MHz square wave with 1 ns edges on the supply, at 40 uA and 20 MHz.
The square repeats every two clock cycles, so its phase only places its edges
within the 50 ns cycle. The sweep moves the edge across the cycle in 5 ns
steps.

``benches/supply_sweep.sp`` uses the frame of the supply-ripple bench with two
12 us windows in one transient: a clean one, then one with the square starting
at the parameter offset after a CLK rise. The post script
``benches/supply_sweep.py`` takes the mean output over whole firing cycles in
each window, leaving out the first 2 us, with the supply-ripple bench's
measurement, and prints the shift of the second against the first. Each
position is one run, ``signoff sim signoff/oramp.toml supply_sweep --corner
CORNER --at offset=POSITIONn``. The largest shift at tt is then run at ss_cold
and ff_hot. A run that fails is listed as failed.

Results from ``make supply_sweep``, with the extracted pump and every other
block from its schematic. The edge column is the start of the square's 1 ns
edge after the start of the CLK rise. The strobe follows the CLK fall (25 ns)
by about 5 ns, and the P1 plate crosses half supply about 1.4 ns after the
CLK rise.

=======  =======  ========  =======  ========  ===
corner   edge ns  shift mV  clean V  square V  run
=======  =======  ========  =======  ========  ===
tt       0        -0.2727   4.50917  4.50889   ran
tt       5        0.0517    4.50917  4.50922   ran
tt       10       -0.2408   4.50917  4.50892   ran
tt       15       -0.3848   4.50917  4.50878   ran
tt       20       -0.5393   4.50917  4.50863   ran
tt       25       -0.7195   4.50917  4.50845   ran
tt       30       -0.5764   4.50917  4.50859   ran
tt       35       -0.5369   4.50917  4.50863   ran
tt       40       -0.4179   4.50917  4.50875   ran
tt       45       -0.4203   4.50917  4.50874   ran
ss_cold  25       0.0463    4.50296  4.50301   ran
ff_hot   25       -1.0143   4.51505  4.51403   ran
=======  =======  ========  =======  ========  ===

.. image:: supply_sweep.png

The plot is drawn from the table by ``oramp/plot_sweep.py`` as the last step of
``make supply_sweep``.

Every shift is under 1.1 mV against 30 mV. The largest at tt, -0.72 mV,
comes with the edge at 25 ns, at the CLK fall and about 5 ns before the
comparator's strobe. At that position ss_cold gives 0.05 mV and ff_hot
-1.01 mV.

Each run takes about 3.5 minutes with one ngspice thread. The target runs
JOBS of them at once (2 unless set; this record used 3).
