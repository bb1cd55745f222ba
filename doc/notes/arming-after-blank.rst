.. ----------------------------------------------------------------------------
.. arming-after-blank.rst  False trigger when the detector was armed too early
.. ----------------------------------------------------------------------------

False trigger when the detector was armed too early
===================================================

Symptom
-------

In the first whole-circuit run the controller started a transition 3 us after
the reset hold-off, with v_PZ near zero.

Cause
-----

The controller released BLANK at the end of the hold-off and sampled PEAK
three clocks later. The peak detector's comparator needs a few microseconds to
leave its blanked state, so PEAK still read low, the controller armed, and the
comparator's late rise looked like a peak.

A first fix released BLANK at the start of the hold-off instead. That starved
the comparator's auto-zero, which runs only while BLANK is high, and the
detector then never tripped (harvest at tt_27C with ``signoff sim``, schematic, no transition in 52 ms).

Fix
---

BLANK stays high through the hold-off, and the controller samples PEAK 64
clocks (4 us) after the blank ends. The controller now times that wait with
the settle timer instead, with the clock stopped, so PEAK is sampled one
settle time (128 us at tt_27C) after the blank ends (note 'Half cycles missed
at 1 kHz and ss_0C').
