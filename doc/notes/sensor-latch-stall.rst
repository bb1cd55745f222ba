.. ----------------------------------------------------------------------------
.. sensor-latch-stall.rst  Whole-circuit runs stopping in a battery phase
.. ----------------------------------------------------------------------------

Whole-circuit runs stopping in a battery phase
==============================================

Symptom
-------

Some whole-circuit runs (schematic) stop with 'timestep too small' and no node named
('cause unrecorded'), always in a battery phase while the drain sensor
strobes: startup at tt_27C at 3.52 ms (trtol 3), the first calibration trial
of the calibrate deck at 0.52 ms (trtol 2), and harvest at ss_0C at 29.23 ms
(trtol 3, the CI run). The same deck with other settings passes the same
instant (trtol 2 or gear for the startup case, trtol 1, 3 or gear for the
calibrate case), and a stopped run stops at the same instant when repeated.
The harvest deck at ss_0C and trtol 2 passed 29.23 ms and stopped at
50.07 ms, 2 ms before its end.

Cause
-----

A run of the calibrate case with the latch nodes saved stopped 9 ns after
GCLK fell, while the strobe vernier's ramp node fell toward the threshold of
its output buffer, whose edge ends the strobe and resets the StrongARM
latch. The latch had decided and held its outputs at the rails.
Steps fell to 30 to 40 ps over the last 10 ns before ngspice gave up. The
likely cause is the reset itself, a race between the weak reset devices
(0.3 um) and the cross-coupled pair, which at trtol 7 flipped the held
decision (note 'Battery phases ended by a latch reset under loose steps').
That is not proven.

Fix
---

Not made yet. A trial cell with 1 um reset devices on both latch stages and
an equalising PMOS between the outputs during reset passed the stopping
instant of the calibrate case with the battery-phase end unchanged (2.158 mA
against 2.157 mA in the tight run), but it has not been through the sensor
bench or a whole run, so the cell is unchanged. The rows that such a stop
leaves without a figure are in the pending list with this cause.
