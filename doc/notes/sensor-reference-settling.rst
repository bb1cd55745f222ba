.. ----------------------------------------------------------------------------
.. sensor-reference-settling.rst  Reference drift after the sensor is enabled
.. ----------------------------------------------------------------------------

Reference drift after the sensor is enabled
===========================================

Symptom
-------

With the reference cell as bias in the block testbench, the input-B trip over
10 mismatch seeds at tt_27C spread with a sigma of 0.33 mA after a 15-clock
auto-zero and 0.27 mA after a 23-clock one, although the sensor's own bias
chain settles within 1 us.

Cause
-----

The sensor's bias input is a reference output that sits at ground while the
sensor is disabled. Enabling the sensor steps that output to about 0.58 V,
which kicks the reference core node VN by about 3 mV through the output
device's gate-drain capacitance. The reference currents then drift by about
5 % over about 5 us. An ideal 10 nA sink in its place settles within 1 us.
The stage currents keep moving after the auto-zero ends, so the stored zero
is stale by the battery phase.

Fix
---

The sensor charges a 16 fF capacitor from IBIAS when EN rises, which brings
its first bias node close to its final level at once. Its v_B current still
moves by 0.6 % across the last 300 ns of the 15-clock auto-zero at tt_27C,
most of it from the reference. The reference cell is unchanged. A cascode on its output, or an output that stays
loaded while the sensor is disabled, would remove the step.
