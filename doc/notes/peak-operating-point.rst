.. ----------------------------------------------------------------------------
.. peak-operating-point.rst  Offset store leak after a failed operating point
.. ----------------------------------------------------------------------------

Offset store leak after a failed operating point
================================================

Symptom
-------

At ss_0C the peak bench's operating point sometimes failed gmin stepping and
source stepping, and ngspice went on from its transient operating point.
After each blank HOLD then fell against N1 by about 0.26 mV per ms, some
1.5 pA from the 6 pF store of that cut, and the detector stopped tripping.
The same deck with a converged operating point, or with the transient
operating point forced from the start, held HOLD within 20 uV over 4 ms.

Cause
-----

Not found. The leak follows the failed stepping, not the transient operating
point itself: a forced transient operating point at tt_27C and ss_0C shows
none. With a 0 V source in series with the switch at HOLD, gmin stepping no
longer failed completely, and the leak was gone.

Fix
---

Both passes of the peak bench take their operating point from a 200 us
transient with stepping skipped (``optran 0 0 0 1u 200u 0``). A
whole-circuit deck whose operating point falls back the same way can lose
the stored offset in the same way.
