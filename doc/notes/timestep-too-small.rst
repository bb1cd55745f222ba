.. ----------------------------------------------------------------------------
.. timestep-too-small.rst  Whole-circuit runs stopping at a comparator edge
.. ----------------------------------------------------------------------------

Whole-circuit runs stopping at a comparator edge
================================================

Symptom
-------

The harvest bench stopped with 'timestep too small' at 0.93 ms (reltol 1e-4)
or 3.61 ms (reltol 1e-3), each time as PEAK was about to change, with no
switch moving.

Cause
-----

The peak detector's nodes carry a few nA and several of them float between
events. ngspice could not settle them at the comparator edge and cut the step
to 2.5e-18 s.

Fix
---

The whole-circuit benches set rshunt = 1e11 (10 pA at 1 V on every node),
which let the same run pass both points. gmin = 1e-10 and method = trap also
passed, but add more leakage or ring. The block benches keep ngspice's default
shunts.
