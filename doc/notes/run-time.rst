.. ----------------------------------------------------------------------------
.. run-time.rst  Whole-circuit runs over their time budget
.. ----------------------------------------------------------------------------

Whole-circuit runs over their time budget
=========================================

Symptom
-------

The whole circuit (385 devices outside the controller) takes about 2.4 ms of
CPU for one Newton iteration, about 6 us for each PSP or r3_cmc device on
average. A transition runs the 16 MHz clock for about 180 cycles. ngspice took
8 timepoints for each clock edge while the controller sat in reset and up to
50 inside a transition, at about 6.5 iterations a timepoint, so one
transition costs one to two minutes. The first 4.8 ms of the harvest bench at tt_27C,
with one transition, took about eight minutes. A harvest run needs twelve
transitions against a budget of ten minutes, and a calibrate run about ten
against five.

Cause
-----

Every device is evaluated at every timepoint, and the kit gates at the CLK
pin and in the sensor switch in tens of picoseconds, which sets the step at
each clock edge. The drain sensor (116 transistors) and the strobe vernier
(42) tripled the cost per iteration against behavioural stand-ins.

Fix
---

Not found yet. The sign-off configuration holds each whole-circuit run to its
budget, so those rows fail on the time-out and stand in signoff/pending.
Candidates are fewer devices in the sensor and vernier, and a clock that
runs only through the phases that need it.
