.. ----------------------------------------------------------------------------
.. wake-gate.rst  Clock gate opening inside a CLK high phase
.. ----------------------------------------------------------------------------

Clock gate opening inside a CLK high phase
==========================================

1. Symptom
----------

The first clock gate (a NAND2 of CLK and EN, then an inverter) was run in the
wake bench at tt_27C, with the clock request rising at 16 phases of one clock.
Every request that rose while CLK was high opened GCLK at once, so 8 of the 16
events gave 4 pulses where 3 were expected. The first pulse of such an event
started inside the high phase, the narrowest was 1.9 ns wide, and a pulse
rose up to 62.3 ns away from the CLK edge it belonged to.

2. Cause
--------

The peak detector trips at any moment, and the request reaches the gate
through one inverter, so EN has no fixed phase to CLK. A plain AND passes
whatever part of the high phase is left after EN rises. A standard
latch-based gate (``sg13g2_lgcp_1``) fixes the phase, but its internal clock
inverters switch against VDD on every edge while the gate is idle.

3. Fix
------

EN now sets a NOR latch (RUN) only while CLK is low, and GCLK is CLK AND RUN.
The set term is NOR3(ENB, RUN, CLK) and the reset term NOR3(EN, RUNB, CLK).
In both steady states each term is held low by a static input, so CLK edges
alone change nothing. CLK drives the PMOS nearest the output of each NOR3 and
the bottom NMOS of the NAND, so the series node next to it is held at VSS
rather than charged from VDD.

The wake bench then gives exactly 3 pulses in every event, no pulse in the
idle stretch and GCLK pulses of at least 31 ns at every corner.

The idle figure needs a tighter tolerance than the project default. Each CLK
edge moves about a femtocoulomb in and out of VDD through gate overlap and
channel charge, and the net residue is a hundredth of that. At reltol 1e-4
the bench read 0.028 fC per edge, at 1e-5 0.017 fC and at 1e-6 0.015 fC, so
the bench runs at 1e-5.
