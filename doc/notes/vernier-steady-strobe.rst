.. ----------------------------------------------------------------------------
.. vernier-steady-strobe.rst  Early tap 1 strobes when strobing every clock
.. ----------------------------------------------------------------------------

Early tap 1 strobes when strobing every clock
=============================================

Symptom
-------

In the first run of the reworked vernier (hold stage of 120 kohm and 0.3 pF,
delay-stage pull-down 1 um wide), tap 1 strobes every clock came 11.1 ns after
their CLK edge, against 25.7 ns for a strobe from an idle line (tt_27C,
vernier bench, schematic, ngspice with the sign-off corner models). After a
first fix the same happened at ss_0C with a clock of 55 percent duty: 21.6 ns
against 30.2 ns.

Cause
-----

The hold stage keeps the strobe high after CLK falls until HOLD reaches the
threshold of the delay stage's NMOS, which then empties RAMP. When that came
only a few nanoseconds before the next edge, RAMP was not empty, and the next
ramp started part of the way up. The threshold follows the NMOS threshold
voltage rather than half of VDD, so the hold spreads about 2.6 times between
ff_70C and ss_0C, against 1.5 times for the RC alone.

Fix
---

The first fix set the hold to 100 kohm and 0.2 pF and widened the pull-down
to 2 um, so that RAMP empties in a few nanoseconds. That held at a clock of 50
percent duty at the three corners. The hold resistor for taps 0 and 1 is now
84 kohm, which gives 6.9 to 18.3 ns of hold at tap 0 between ff_70C and
ss_0C. With a clock of 45 and of 55 percent duty, tap 1 strobes every clock
stay within 0.6 ns of a strobe from an idle line at ss_0C and ff_70C, and the
narrowest strobe is 17.4 ns (ff_70C, 45 percent duty).

Tap 2 cannot strobe every clock, because its strobe must stay high into the
next clock. The controller asks for tap 2 only for single calibration strobes.
