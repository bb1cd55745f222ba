.. ----------------------------------------------------------------------------
.. startup-convergence.rst  Startup bench stopping while v_B is low
.. ----------------------------------------------------------------------------

Startup bench stopping while v_B is low
=======================================

Symptom
-------

The startup bench (whole circuit, schematic, ``signoff sim``) stopped in two
ways before v_B reached its working range. At tt_27C it stopped with
'timestep too small' at 274 us, with v_B at 0.55 V, after steps of 5 us. At
ss_0C no operating point was found at v_B = 0 (gmin and source stepping
failed, the transient operating point then left the first step unable to
converge, 1370 rejected steps).

Cause
-----

At 274 us the nodes that moved were the BIAS_OK latch on VDD, whose
v_B-absent default device was letting go, and the level shifters on a v_MAX
of about 0.3 V. Trapezoidal steps of 5 us across that slow handover did not
converge. A copy of the run with gear steps, or with trapezoidal steps of at
most 0.5 us, passed the same instant. At v_B = 0 the whole v_B domain has no
path to a defined voltage, and at ss_0C the leakages that define it at the
other corners are too small for gmin stepping.

Fix
---

The startup bench limits its steps to 0.5 us and puts a 1 Tohm shunt on every
node (``.option rshunt``), which adds a few picoamperes. A copy of the ss_0C
run with the shunt found its operating point by dynamic gmin stepping and
ran on. The circuit is unchanged.
