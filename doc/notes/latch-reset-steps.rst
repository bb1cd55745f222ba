.. ----------------------------------------------------------------------------
.. latch-reset-steps.rst  Battery phases ended by a latch reset under loose steps
.. ----------------------------------------------------------------------------

Battery phases ended by a latch reset under loose steps
=======================================================

Symptom
-------

With trtol 7 (``set xtrtol=7``) the whole-circuit calibrate bench at tt_27C
(schematic) ended most battery phases one or two clocks after they began, with
3 to 5 mA still flowing forward, and the body junction of M_BT or M_BB carried
the rest into v_B. The drain sensor's DEC rose at the falling edge of a strobe
whose decision had just been low. The sensor bench, with the same cell, never
showed it.

Cause
-----

The latch reset is a race between the nodes that the reset devices pull up,
over a fraction of a nanosecond. At trtol 7 ngspice stepped across the falling
strobe edge in one 2.7 ns step, and the solution it accepted at the end of
that step had the held decision flipped. On the first 0.53 ms of the bench,
the same circuit at trtol 1 and at trtol 3 ended the first battery phase by a
sensor decision with 2.16 mA reversed, and at trtol 7 after two clocks with
5.26 mA forward. A hold stage of two kit NAND2 gates in place of the PMOS set
devices still ended battery phases early at trtol 7 (calibrate, 4.75 ms), so
the cell was left as it was.

Fix
---

The whole-circuit benches run at trtol 3, where the sensor decides as it does
at trtol 1 (note 'Whole-circuit run time' gives the comparison).
