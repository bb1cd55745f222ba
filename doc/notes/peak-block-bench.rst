.. ----------------------------------------------------------------------------
.. peak-block-bench.rst  Peak detector bench blind to whole-circuit conditions
.. ----------------------------------------------------------------------------

Peak detector bench blind to whole-circuit conditions
=====================================================

Symptom
-------

The first peak bench passed at every corner, with trips 1.3% to 1.4% of a
120 Hz period after the peak, while whole-circuit runs found no trip within
52 ms at ss_0C and ff_70C and stopped with 'timestep too small' at the
comparator's trip.

Cause
-----

The bench drove each detector from a sine voltage through 10 kohm, with one
50 us blank at the trough and an ideal 10 nA bias. It had no transitions, no
pre-charge step, no droop of the released node as the transducer's slow
branch shares charge, no arming wait, no 1 kHz case and no trapezoidal run.
Driven as the whole circuit drives it (the present peak bench, schematic,
run directly in ngspice with the sign-off corner models), the first
detector:

- tripped 39 us or more after every 1 kHz peak (not within 40 us at tt_27C
  and ss_0C), since its differentiator alone lagged by about 44 us;
- drew 66 to 79 nA from VDD at ff_70C;
- stopped with 'timestep too small' at ff_70C, at 0.53 ms with gear
  integration (reltol 1e-4) and at 1.53 ms with trapezoidal integration
  (reltol 1e-3), both times at a comparator edge, with ngspice naming the
  reference's node VN.

At 120 Hz it still tripped 86 to 131 us after the peak, and up to 196 us
with VDD ripple, once its operating point had converged. The whole-circuit
failures themselves were not rerun.

Fix
---

The peak bench now runs the reference cell on v_B, the transducer with both
branches, each transition with its step, v_B pulse and droop, the hold-off
and the arming wait, 120 Hz at 0.5 and 1.0 V pk-pk on both nodes, 1 kHz,
VDD ripple over armed stretches, and a trapezoidal rerun at reltol 1e-3. The
detector was redesigned against it without the kick capacitor.
