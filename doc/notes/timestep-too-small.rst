.. ----------------------------------------------------------------------------
.. timestep-too-small.rst  Whole-circuit runs stopping at a comparator edge
.. ----------------------------------------------------------------------------

Whole-circuit runs stopping at a comparator edge
================================================

Symptom
-------

The harvest bench at tt_27C (whole circuit, schematic, ``signoff sim``) stopped with 'timestep too small' at 0.93 ms
(reltol 1e-4) or 3.61 ms and 4.24 ms (reltol 1e-3), each time as the peak
comparator was about to change state, with no power switch moving.

Cause
-----

The peak detector's nodes carry a few nA and the comparator regenerates
through a 6 fF kick capacitor. With gear integration ngspice could not settle
that edge and cut the step to 2.5e-18 s. The root cause inside the solver was
not found.

Fix
---

The whole-circuit benches use trapezoidal integration, with which the same
run passed the comparator edge and the first transition (4.8 ms at tt_27C).
A node shunt of 100 Gohm (rshunt = 1e11) also passed the edge, but its 5 pA
on the peak detector's 1 pF offset store drooped that node by 85 mV in 5 ms,
and the detector then never tripped.
