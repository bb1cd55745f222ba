.. ----------------------------------------------------------------------------
.. sensor-offset-a.rst  Input-A offset above 5 mV
.. ----------------------------------------------------------------------------

Input-A offset above 5 mV
=========================

Symptom
-------

The sensor bench at tt_27C with 20 mismatch seeds (schematic, ``signoff sim``)
gave an input-A offset referred to v_PZ of -6.0 to 4.0 mV, a sigma of 2.4 mV,
so mean +/- 3 sigma reached 7.2 mV against 5 mV. Side 0 (a positive half,
sigma 2.4 mV) was twice as bad as side 1 (1.1 mV).

Cause
-----

Everything after the attenuator is divided by its ratio k when referred to
v_PZ, and at k = 0.05 the latch and switch offsets that auto-zero leaves
dominate. Side 0 resets its inputs with PZ and SWT both at the peak voltage,
so the ratio mismatch of the two attenuators and the preamplifier's common-mode
rejection add a term in proportion to the peak.

A first fix raised k to 0.1 (coupling capacitors of 17 um). It cut the sigma
to 1.6 mV (-5.05 to 4.56 mV at 3 sigma), but the larger coupling capacitor on
GP carries more of v_PZ's slope into input B through the select switches, and
the input-B trip reached 2.12 mA at 3 sigma against 2 mA.

Fix
---

k is 0.11 (18 um coupling capacitors), and the input-B select switches are
twice as wide (XBP 24 um, XBN, XXB and XXT 8 um), which halves their
resistance against that coupling. The same 20 seeds gave -3.41 to 4.04 mV at
3 sigma for input A and 0.14 to 1.94 mA for the input-B trip. The decision
time rose from 2.62 to 3.24 ns and the input-A lag stayed at 13.2 ns.
