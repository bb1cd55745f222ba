.. ----------------------------------------------------------------------------
.. sensor-ripple.rst  Late drain-sensor decisions under rail ripple
.. ----------------------------------------------------------------------------

Late drain-sensor decisions under rail ripple
=============================================

Symptom
-------

With 100 mV of 1 MHz square ripple on v_B and VDD, the sensor ripple
testbench finds the input-A trip within 0.5 mV of its quiet value at every
corner, which is the resolution of its search. At ss_0C, however, DEC settles after the
controller reads it, one third of a clock (20.8 ns) after the calibration
strobe, in 5 of the 192 strobes with ripple (``ripple_late_reads``). The
slowest decision takes 30.7 ns, against 6.4 ns for the same input without
ripple. Every late read comes from a case with a rising edge 12 to 30 ns
after the strobe, where the strobe comes at the end of 500 ns with both
rails low. For an input 0.23 mV from the trip, the decision takes 16 ns with
the edge at the strobe, 21.5 ns with it 12 ns later and 30.7 ns with it
30 ns later. The slowest decisions at tt_27C and ff_70C take 7.1 ns and
2.9 ns.

Cause
-----

The latch inputs LIP and LIN float behind C3 and follow the common mode of
stage 3, which the rail edges move. At ss_0C they sit at 0.67 V without
ripple. With ripple they rise to about 1.28 V after a rising edge and fall to
about 0.18 V after a falling one, and 470 ns after a falling edge they are
still near 0.35 V. There the NMOS latch inputs are barely on, so
regeneration starts late, and it speeds up only when the next rising edge
lifts the inputs again. A strobe at the end of a high half period finds the
inputs near 0.8 V and decides faster than without ripple.

Part of the swing comes from BIAS2 lagging v_B, which steps the tail
currents. In a trial, a 0.6 pF capacitor from BIAS2 to v_B cut the peak
after a rising edge from 1.28 V to 0.94 V, but the inputs were still at
0.32 V at the strobe.

Fix
---

Not made yet. The common mode of the latch inputs must be held against rail
steps, which the trial capacitor alone does not do. The testbench prints the
slowest decision (``ripple_decision_ns``) and the late reads, so a fix can be
checked against the 20.8 ns read.
