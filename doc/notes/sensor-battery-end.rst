.. ----------------------------------------------------------------------------
.. sensor-battery-end.rst  Battery phase ending late against the block trip
.. ----------------------------------------------------------------------------

Battery phase ending late against the block trip
================================================

Symptom
-------

A whole-circuit calibration trial ended its battery phase 0.4 us after the
inductor current reversed, with 2.1 mA reversed, while the first-cut block
testbench put the input-B trip near 0.9 mA.

Cause
-----

The block testbench measured only the static trip, on a slow ramp with a
settled sensor. In the battery phase the current falls at 8 to 9 mA/us, or
about 0.53 mA a clock. The phase ends on the first clock edge at which DEC
reads high, which comes one clock after the strobe that tripped, and that
strobe lands anywhere up to a clock after the static trip. The trip itself
moves with the bias drift after enable (see Reference drift after the sensor
is enabled) and with the v_B step and ring when the battery switch closes.

Fix
---

The block testbench now runs the whole phase: the auto-zero and input-A short
before it, v_B stepping and ringing at the battery switch's closing, a strobe
every clock and the read on the next clock edge. Besides the static trip it
prints the current at the tripping strobe (trip_fast) and at the read edge
(ibat_end_ma). At tt_27C they are 1.01, 1.30 and 1.83 mA, so the strobe
quantization and the read latency add about 0.8 mA to the static trip. A
designed late bias of 1 mA times R_on leaves little of the 0 to 2 mA window
at the end of the phase for mismatch.
