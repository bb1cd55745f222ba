.. ----------------------------------------------------------------------------
.. peak-store-settling.rst  Offset store too slow after power-up
.. ----------------------------------------------------------------------------

Offset store too slow after power-up
====================================

Symptom
-------

In the whole circuit at tt_27C (calibration conditions, 1 kHz, 1.0 V pk-pk)
the detector never tripped within 1.2 ms. The transient began with HOLD at
0.24 V after a failed operating point. Through the reset and the first
hold-off HOLD rose at about 1.2 mV/us and was still 0.13 V short of its
balance when BLANK fell at 130 us, so OUT1 stayed near 0.7 V and PEAK never
rose.

Cause
-----

The 8 pF store sat between HOLD and N1, and only the pair's branch currents
of about 8.5 nA could move it. XM2 charged the HOLD plate, and when HOLD had
to fall the N1 plate could draw no more than XM1's current, so the store
slewed at about 1 mV/us in both directions. Near balance it settled with a
time constant of C*(1/gm3 + 1/gm4), 55 us at tt_27C and about 100 us at
ss_0C, so even a few millivolts of offset left tens of microvolts after a
hold-off. The peak bench never showed this, because its transient operating
point gave the store 200 us with BLANK high before the first half cycle.

The bias had the same problem on a smaller scale. With 2 pF on IBIAS the
reference needed 60 to 76 us to pull IBIAS away from VDD when it started
late, and the mirrors carried no current until then.

Fix
---

A quarter of the OUT1 load (XM4B) is now a trim device whose gate Y holds
the offset on 2 pF through 1.2 Mohm. The other three quarters mirror N1,
which keeps tail current changes from VDD ripple mostly common mode. With
the whole load on a store referred to VSS, the ripple half cycle of case a
did not trip at all. While BLANK is high a transconductor compares OUT1
with N1 and drives Y through a complementary thick-oxide switch. The first
stage's gain is inside the loop, and the resistor in series with the store
sets a zero that gives the loop 50 to 65 degrees of phase margin. The
transconductor's mirror sources microamps when the store is far too low,
and a small PMOS pulls its output down when the store is far too high. The
bypass on IBIAS is 0.5 pF, and the mirror gates hold IBIAS to VDD ripple
with it.

From states with HOLD, N1, OUT1 and DIFF at the rails and a reference that
starts 20 us late, Y settles to within 20 uV (5 uV at the input) in the
times of the following table, counted from the reference reaching 90% of
its current. Only the slowest state at each corner is listed.

=========  =====================================  ============
Corner     Start (HOLD, N1, OUT1, DIFF)           Settled
=========  =====================================  ============
tt_27C     ground, VDD, ground, VDD               31 us
ss_0C      ground, VDD, ground, VDD               51 us
ss_0C      VDD, ground, ground, VDD               61 us
ff_70C     VDD, ground, VDD, ground               26 us
=========  =====================================  ============

The second ss_0C state is slow because DIFF's release kicks TAIL below
ground and N1 must then charge the mirror gates from XM1's current before
the loop can act. The settle timer's hold-off lasts 96 to 161 us over
corners.

The peak bench now has cases d and e, which take their bias from a second
reference whose v_B rises at 20 us and whose first blank falls 60 us after
that. A third pass starts them with .ic at the rails and uic. While BLANK
is high the detector draws about 8 nA more at tt_27C and 10 nA more at
ff_70C than while armed.

The faster loop stores more noise. A .noise run of the blank state, with
the stored voltage referred to the input through its DC gain, gives 169 to
263 uV rms over the three corners, against 41 to 49 uV for the previous
store. The transient benches carry no noise and do not show it. At 120 Hz
and 0.5 V pk-pk, DIFF falls by about 0.7 mV per ms after the peak, so this
noise alone spreads the trip by a few hundred microseconds and can bring it
ahead of the peak. Settling within 60 us and a low stored noise conflict at
this current, because the noise grows with the square root of the loop's
bandwidth.
