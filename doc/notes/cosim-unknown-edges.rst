.. ----------------------------------------------------------------------------
.. cosim-unknown-edges.rst  Controller counting two steps per clock
.. ----------------------------------------------------------------------------

Controller counting two steps per clock
=======================================

Symptom
-------

In some whole-circuit runs the controller ran every phase at half its length:
an auto-zero of 8 clocks instead of 16 and a calibration short of 28 clocks
where code 32 needs 55. It was seen on the first 0.53 ms of the
calibrate bench at tt_27C (schematic) with gear integration and with
trapezoidal integration at trtol 3, and not with trapezoidal integration at
trtol 1 or 7. A dump of the XSPICE nodes (``eprvcd``) showed D_CLK rising
every 62.5 ns as it should.

Cause
-----

The adc bridges at the controller's inputs have separate thresholds at 35 and
65% of VDD, and report a level between them as unknown. Where a rising edge
took more than one timepoint to cross the band, the controller saw 0 to x and
then x to 1, and Verilog counts each as a rising edge. The same holds for
every other input.

Fix
---

The co-simulation wrapper keeps each input's last known level while the
bridge reports unknown, so an input changes once per crossing of the band,
as a gate with that much hysteresis would.
