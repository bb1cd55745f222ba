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

The latch now has 1 um reset devices on both stages and an equalising PMOS
between its outputs during reset. That cell passed the stopping instant of
the calibrate case with the battery-phase end unchanged (2.158 mA against
2.157 mA in the tight run) and passed the sensor bench with 20 seeds, but it
did not remove the stops. With it, the startup bench at tt_27C stopped at
4.02 ms in a drain-back battery phase. A run of that deck with the sensor and
vernier nodes saved from 4.017 ms stopped at the same instant, as the
vernier's RAMP fell through its buffer's threshold at the end of a strobe,
with the latch decided and held. The same deck with gear integration stopped
at 3.52 ms. A calibrate run at tt_27C stopped at 0.646 ms, with no strobe,
about 2 us before the settle timer's trip, and a copy of the deck that ended
at 0.6463 ms passed that instant. So the stops follow the exact step
sequence rather than one circuit event.

A CI run at the same commit, stopped by hand after an hour, had stopped 12
of the 18 whole-circuit runs that had ended this way.
Two of those stops were rerun with the controller's output bridges at 1 ns
edges instead of 100 ps (calibrate at tt_27C and 330 uH, stopped at
0.646 ms, and at ss_0C and 264 uH, stopped at 1.526 ms), and both ran through
the same instant, while the unchanged copy with the same stop request
stopped at 0.646213 ms again. The stops that were examined came within a few
nanoseconds of a clock edge or a wake, where the controller's outputs move,
so the bridges now have 1 ns edges. Whether that removes every stop is for the next whole run to
show. The rows that such a stop leaves without a figure are in the pending
list with this cause.
