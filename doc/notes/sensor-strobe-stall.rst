.. ----------------------------------------------------------------------------
.. sensor-strobe-stall.rst  Sensor bench stopping at strobe edges
.. ----------------------------------------------------------------------------

Sensor bench stopping at strobe edges
=====================================

Symptom
-------

In the 20-seed mismatch run of the sensor testbench at tt_27C, samples 14 and
18 stopped with 'timestep too small', naming xref.vn (20.20 us) and swb
(7.95 us). With the strobe requests widened from 1 ns to 3 ns ramps, samples
7, 8, 12 and 20 and the nominal tt_27C run stopped in the same way.

Cause
-----

Every stop fell on a rising strobe request, just before it crossed the
threshold of the strobe buffer. From the breakpoint at the ramp start
ngspice doubled its step (0.06, 0.12 and 0.25 ns) while nothing moved, and
the next step of 0.5 to 1 ns spanned the buffer's 170 ps output edge and the
latch decision. Newton failed on that step and, under gear, failed again at
every shorter step down to 1e-20 s, also with 100 iterations a step. The
named node is only the first one ngspice found unsettled, and both were
quiet at the time.

The sensor is not at fault. Sample 18 runs past the stop when STB is driven
by an ideal 1 ns ramp, when the buffer drives a load apart from the sensor,
or with a 0.1 ns step limit (trials only). No node of the cell comes near a
junction at the strobe.

Fix
---

The testbench adds two sources that only set breakpoints, 0.1 ns apart,
where each request crosses the buffer threshold (VKS for the clock strobes,
VKT for the calibration strobes). They drive nothing, so waveforms and
tolerances are unchanged, and every strobe edge starts from a short step.
The 20 seeds and the three corners then run through
(``signoff sim signoff/varlift.toml sensor --samples 20``).

The whole-circuit testbenches drive the same kit buffer from the strobe
vernier without such breakpoints. They run trapezoidal integration, with
which sample 18 also passed this edge in a trial.
