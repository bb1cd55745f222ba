.. ----------------------------------------------------------------------------
.. peak-hold-switch.rst  Auto-zero switch open at ss_0C
.. ----------------------------------------------------------------------------

Auto-zero switch open at ss_0C
==============================

Symptom
-------

With a thick-oxide NMOS as the auto-zero switch, OUT1 stayed 0.1 V above
HOLD through the blank at ss_0C, so no offset was stored, and the detector
never tripped there.

Cause
-----

HOLD sits at the gate voltage of the stored load, 0.57 V at ss_0C. With
1.08 V on its gate at 0 C a thick-oxide switch conducts 41 pS at that level
(1.5 nS at 0.48 V), far too little to settle the store within a blank.

Fix
---

The switch is a minimum thin-oxide NMOS, which conducts 0.3 uS at the same
point. Off, its gate is at least 0.4 V below both ends. Its gate leakage,
35 fA at ff_70C, lowers the 8 pF store by about 20 uV over a 120 Hz half
cycle, which delays the trip.

The thin-oxide switch was later removed, because with BLANK low its gate
leakage alone had to fix the voltage of the floating store, and the
operating point failed (Operating point lost on the floating store, section
Cause). The store is now reached through a complementary thick-oxide
switch, whose other side the store loop's transconductor drives towards a
rail until one device conducts (Offset store too slow after power-up,
section Fix).
