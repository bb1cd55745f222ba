.. ----------------------------------------------------------------------------
.. run-time.rst  Whole-circuit run time
.. ----------------------------------------------------------------------------

Whole-circuit run time
======================

1. Where the time goes
----------------------

A whole-circuit run evaluates every device at every Newton iteration, and the
PSP103 models take about 80% of the CPU time (ngspice ``rusage``, transient
load time against total analysis time). One iteration costs 3 to 4 ms. The
time follows the clock: while the 16 MHz clock runs, every edge shrinks the
step to tens of picoseconds and the step then regrows, so each cycle costs
about 45 timepoints. With the clock stopped, steps grow to the 5 us limit.

The table below gives ngspice's totals for three windows of the calibrate
bench at tt_27C with L_X = 330 uH (schematic, the settings of section 2,
separate runs to 0.3 us, 514 us and 660 us, differences of their totals). The
machine ran seven other simulations at the same time, so the seconds are
high by perhaps a fifth.

.. table:: Cost of the windows of one calibration trial

   ====================================================  =====  ==========  ========  ==========
   Window                                                CPU s  Timepoints  Rejected  Iterations
   ====================================================  =====  ==========  ========  ==========
   Operating point and reset, clock running, 0-0.3 us      9.2         238        51       1169
   Hold-off, release, arming and wait, 0.3-514 us         18.5        1026       163       4456
   One trial: auto-zero, short, battery, settle, flip    159.4        8811      1618      41925
   ====================================================  =====  ==========  ========  ==========

The trial runs the clock for about 185 cycles (auto-zero 16, short 55,
battery 17, flip 84, and the wake), at 48 timepoints a cycle. The battery
phase costs most per cycle (83 timepoints), because the sensor strobes on
every clock. The settle pause of 128 us is timed by the settle timer with the
clock stopped and costs 175 timepoints.

2. Settings and changes
-----------------------

Three changes to the benches and one to the co-simulation wrapper are in use:

* The adc bridges at the controller inputs and at the clock request switch at
  35 and 65% of VDD instead of both at 50%. Equal thresholds toggled inside
  Newton iterations and cost a rejected step at every clock edge.
* ``set xtrtol=3`` before ``run``. ngspice cuts trtol to 1 once XSPICE devices
  are present. trtol 7 halved the timepoints of a clock cycle but stepped
  across the drain sensor's latch reset and flipped its held decision (note
  'Battery phases ended by a latch reset under loose steps'), so 3 is used.
  Some runs still stop at a sensor strobe at trtol 3, and at trtol 2 as well
  (note 'Whole-circuit runs stopping in a battery phase').
* ``xmu=0.45`` damps the trapezoidal rule. Undamped, every logic node rang by
  about 30 mV from step to step after each edge, which cost timepoints, and at
  trtol 7 the startup bench stopped with 'timestep too small' at a clock edge
  at 0.26 us, which the damped run passed. On the first 0.53 ms of the
  calibrate bench at trtol 7 the damping cut the CPU time from 90 s to 57 s.
* The wrapper keeps each controller input's last known level while a bridge
  reports unknown (note 'Controller counting two steps per clock').
* The controller's output bridges have 1 ns edges instead of 100 ps. Runs
  with the faster edges stopped with 'timestep too small' near controller
  events (note 'Whole-circuit runs stopping in a battery phase').

The benches also start with the transducer discharged (``.ic``), and the
controller times its arming wait and the settle pause with the settle timer,
with the clock stopped.

3. Comparison with a tight run
------------------------------

The first calibration trial at tt_27C and 330 uH (0 to 0.66 ms, schematic) was
run twice: tight, with reltol 1e-4, trtol 1, no damping, a 1 us step limit and
both bridges at 50% of VDD, and with the settings of section 2. The table
compares the figures that the benches print.

.. table:: Tight run against the bench settings, first trial

   ===========================================  ==============  ==============
   Figure                                       Tight           Bench
   ===========================================  ==============  ==============
   CPU time (s)                                 614             187
   Timepoints (rejected)                        24566 (8740)    10075 (1832)
   Switch thresholds from the replicas (V)      0.6181, 0.6355  0.6181, 0.6358
   Battery-phase end, reversed current (mA)     2.157           2.163
   Flip end, current (mA)                       -0.324          -0.349
   Dead time (ns)                               2.459           2.458
   v_PZ at the flip start (V)                   -0.066          -0.072
   Largest v_PZ (V)                             1.003           1.003
   ===========================================  ==============  ==============

Aligned at the start of the short, v_PZ differs by at most 1.1 mV through the
extract and 5.9 mV through the flip, and the inductor current by 0.04 mA. The
switch nodes differ by up to 0.12 V at single timepoints on their edges. One
difference is larger: the bench settings resolve the peak comparator's output
edge over 4 us (19 ns in the tight run), so the wake and everything after it
come 1.56 us later. At 1 kHz that is 0.3% of a half cycle, and v_PZ is at its
flat top.

4. Budgets
----------

The run times of every bench are printed by ``make signoff`` and listed in
the README. The record 'Whole-circuit run time, attempts' gives the budget of
each run against its measured time.
