.. ----------------------------------------------------------------------------
.. sensor-stored-zero.rst  Drain sensor losing its stored zero
.. ----------------------------------------------------------------------------

Drain sensor losing its stored zero
===================================

Symptom
-------

In a whole-circuit run on the negative half cycle, an input-A phase drove the
first-cut preamplifier with about -50 mV on one side and the opposite swing on
the other. In the following battery phase, with SENSE_P at -1.6 mV (forward
current), OUT3_P sat at 0.49 V against 0.66 V on OUT3_N, so DEC read reversed
and the phase ended two clocks after it began with 5 mA still flowing. The
positive half cycle was right. The block testbench ran input B without an
input-A phase before it.

An early version of the reworked cell, with a PMOS-input latch and lv reset
switches, showed the same kind of fault. The latch kick at each strobe turned
a reset switch on, a storage node lost charge, and the stored zero moved from
one strobe to the next.

Cause
-----

A floating node behind an offset storage capacitor follows the full swing of
the stage in front of it. Pushed below ground, it turns on its grounded-gate
NMOS reset switch or forward-biases a junction, and the charge that held the
zero is lost. Only one polarity of overdrive does this, so only one half
cycle failed.

Fix
---

Every floating storage node now stays above ground in normal operation:

- The stage 2 loads return to VL2, about 0.35 V, so a full stage 1 swing
  never takes I2P or I2N below ground.
- The latch has NMOS inputs, whose kick moves LIP and LIN upward only.
- The reset switches are hv NMOS devices driven from AZH at v_B level.

The testbench runs the controller's sequence on both sides (SIDE = 0 and 1):
auto-zero, an input-A short with a 1 V swing through zero, and then input B.
Both sides read both calibration strobes right and trip within 0.25 mA of each
other at tt_27C, ss_0C and ff_70C.
