Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
Figures name the bench and corner that gave them; all are from the schematic.

Pump: charge returned at every plate edge
-----------------------------------------

The first pump (transfer switches 40 um wide, MN 4 um, plates overlapping high
by 1 ns) gave only 4.03 V open-circuit at ss_cold (pump_open). Its cycle table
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
afford (see above), and now use L of 0.3 um for 0.21 to 0.55 ns over the three
corners (clkgen). The final stages use L of 0.18 um because at 0.15 um their
off-state leakage gave 48.6 uA of idle current at ff_hot. It is now 14.6 uA.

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
was void. The three cases are now consecutive 15 us windows of one transient,
with the square wave switched on by counted pulses in the second and third
windows.

Measurement: numbers that Python accepts
----------------------------------------

Python's float conversion accepts ``nan``, ``inf`` and ``1_0``, so a garbled
record could have been read as valid. The record reader checks every field's
characters before conversion and every value for finiteness.
