.. ----------------------------------------------------------------------------
.. peak-release-kick.rst  Early trips after a large pre-charge step
.. ----------------------------------------------------------------------------

Early trips after a large pre-charge step
=========================================

Symptom
-------

With an 8 pF store and a 0.5 um blank switch, the 1.0 V pk-pk case with a
2.0 V pre-charge tripped 6 us after the true peak at tt_27C and before it at
ss_0C, while the 0.5 V case with a 0.5 V pre-charge tripped 47 and 23 us
after it.

Cause
-----

The release step of the new floating node couples 0.57 V into DIFF, and the
narrow blank switch took about a microsecond to pull it back. Meanwhile the
first stage swung fully and charged the store by about 0.5 mV through the
closed auto-zero switch. The store settles with a time constant of about
55 us, since it hangs from N1, so at the blank fall 96 us later it still
held about 0.1 mV in the early direction.

Fix
---

The blank switch is 8 um wide. DIFF now recovers within tens of
nanoseconds and the store carries 21 uV at the blank fall. In the final
design the same case trips 62 to 68 us after the peak at ss_0C. The
switch's own charge at release dips DIFF by about 2 mV, which raises PEAK
for about 40 us after the blank falls when the node does not droop. With
the droop PEAK stays high for 100 to 130 us, and the controller waits for
its fall before it arms.
