.. ----------------------------------------------------------------------------
.. arming-at-1khz.rst  Half cycles missed at 1 kHz and ss_0C
.. ----------------------------------------------------------------------------

Half cycles missed at 1 kHz and ss_0C
=====================================

Symptom
-------

The calibrate bench at ss_0C with L_X = 264 uH (whole circuit, schematic, the
CI run of ``signoff run``) ran only three calibration trials in 4.75 ms, one
every other half cycle, and READY never rose. A run of the same deck to
2.1 ms with the peak detector's nodes saved showed PEAK rising at 1015.7 us,
23 us after the negative peak and in the same microsecond as DONE ended the
arming wait. The controller found PEAK already high, took the half cycle as
missed (WAIT_LOW) and re-armed for the next one.

Cause
-----

After a trial the controller waits three settle-timer periods before it can
take the next peak: the settle pause between battery phase and flip, the
hold-off after the flip with BLANK high, and the arming wait after BLANK
falls. The settle timer runs 128 us at tt_27C and 161 us at ss_0C, so at
ss_0C the detector is armed about 520 us after the peak that started the
trial, later than the next peak of a 1 kHz drive (500 us). At tt_27C the
same sequence ends after about 420 us, and at 120 Hz there is time to spare
at every corner.

The arming wait was the settle timer only to keep the 16 MHz clock stopped;
the peak detector needs about 40 us after BLANK falls for its release kick to
fade.

Fix
---

Not made yet. The arming wait needs its own, shorter timed interval (about
50 us at every corner), with the peak bench's arming sequence changed to
match. Until then calibrate and startup at ss_0C take two half cycles per
trial.
