.. ----------------------------------------------------------------------------
.. run-time.rst  Whole-circuit run time, attempts
.. ----------------------------------------------------------------------------

Whole-circuit run time, attempts
================================

The working target is about 40 s of CPU per transition, which gives budgets
on one thread of 15 minutes for harvest, 12 for calibrate and startup, 25 for
ripple and 2 for every other bench, and a whole CI run under 60 minutes on 8
cores. Each attempt below was measured with ngspice ``rusage`` on the
schematic at tt_27C. The analysis behind them is in the note 'Whole-circuit
run time'.

1. Attempt 1: bridge thresholds and trtol
-----------------------------------------

The adc bridges at the controller inputs and the clock request moved to 35
and 65% of VDD, and ``set xtrtol=7`` restored trtol 7. On the first 200 us of
the calibrate bench the CPU time fell from 112 s (5079 timepoints) to 52 s
(2969 timepoints), and a calibration transition cost about 5000 timepoints,
143 to 170 s. Calibrate at 330 uH then took 40 CPU minutes for 6.2 ms
(77,368 timepoints, 12 transitions). trtol 7 was later found to misresolve the
drain sensor's latch reset and was dropped for trtol 3 in attempt 3.

2. Attempt 2: clocked waits and device count
--------------------------------------------

The controller's 64-clock arming wait went to the settle timer with the clock
stopped (about 1300 timepoints down to about 380), the reset with the clock
running was cut from 2 us to 0.3 us (about 1450 timepoints down to 400), the
drain sensor went from 116 to 47 MOSFETs with its bias from the reference,
and the strobe vernier from 42 to 13. Calibrate at 330 uH (4.75 ms, six trials
and three flips, still at trtol 7) took 1238 s of CPU for 39,894 timepoints
(8798 rejected), about 137 s per transition.

3. Attempt 3: damped trapezoidal steps
--------------------------------------

``xmu=0.45`` damps the ringing that the trapezoidal rule left on every logic
node after an edge, and trtol went from 7 to 3. On the first 0.53 ms of the
calibrate bench the damping alone cut the CPU time from 90 s to 57 s at
trtol 7. At trtol 3 one calibration trial costs 159 s of CPU and 8811
timepoints (section 1 of the note), which is where the runs below stand.

4. Result
---------

The CI run at commit c641adb (one thread per run, eight runs at a time on
8 cores, schematic) gave the times below against the budgets.

.. table:: Measured CPU time per run against the budget

   ==========  ====  ==============================  ========
   Bench       Runs  CPU time per run                Budget
   ==========  ====  ==============================  ========
   harvest     4     1177 s (stopped) to 2097 s      15 min
   calibrate   9     576 to 1498 s                   12 min
   ripple      3     2405 to 3002 s                  25 min
   startup     3     612 (no first step) to 885 s    12 min
   quiescent   1     38 s                            2 min
   ==========  ====  ==============================  ========

The sign-off part of that CI run took 4923 s of wall time, against 60 minutes
for the whole run.

The budgets are missed by about two to four times, the factor that the
clock edges at about 45 timepoints a cycle set. They stay in signoff/pending
with the measured times. The 576 to 605 s of calibrate at ss_0C are short
because READY never rose there, so fewer transitions ran.
