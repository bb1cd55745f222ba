.. ----------------------------------------------------------------------------
.. te-code-lossy.rst  Held t_E code against the lossless quarter period
.. ----------------------------------------------------------------------------

Held t_E code against the lossless quarter period
=================================================

Symptom
-------

The first whole-circuit calibrate run at tt_27C with L_X = 330 uH held
TE_CODE 40, four codes above the code of (pi/2) sqrt(L_X x 14.5 nF), 35.93.
That run used trtol 7, which also upset the drain sensor (note 'Battery
phases ended by a latch reset under loose steps'). With the bench settings of
the note 'Whole-circuit run time', the calibrate runs at tt_27C (schematic,
``signoff sim``) held the codes below.

.. table:: Held code against the lossless and the lossy figure, tt_27C

   ======  ==========  ===========  =============
   L_X     Held code   Lossless     Lossy, sensed
   ======  ==========  ===========  =============
   264 uH  16          18.52        15.63
   330 uH  33          35.93        33.03
   396 uH  50          51.67        48.76
   ======  ==========  ===========  =============

Cause
-----

Input A compares PZ with SWT, so during a short it reads the voltage across
L_X and its 1.6 ohm, L di/dt + R_LX i, and its zero is close to the peak of
the inductor current. In the loop of the short (9.5 ohm in the fast branch,
1.6 ohm in L_X and about 0.8 ohm in two closed switches) the current
i = I e^(-alpha t) sin(omega_d t) with alpha = R/(2 L_X), and the sensed
voltage crosses zero at (pi/2 - atan(alpha'/omega_d))/omega_d with
alpha' = alpha - R_LX/L_X. That is 60 ns, about three codes, before the
lossless quarter period, which is the last column above. The code of 40
came from the sensor decisions that trtol 7 spoiled.

Fix
---

None in the circuit. The peak of the inductor current is the instant at
which the transducer has handed over the most energy, which is what t_E is
for. The calibrate and startup benches print the held code beside the
lossless code, and a difference of about three codes below it is expected.
