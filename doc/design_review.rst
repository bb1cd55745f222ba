.. ----------------------------------------------------------------------------
.. design_review.rst  Plan review findings and their coverage
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The plan was broken by working concrete cases through it before any circuit
was drawn. Each finding below names the case that fails, how serious it is,
what the design does about it and which test or run shows that it holds. The
fixes are part of the block design and the controller.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Code 4, typical. A 1.5 mV offset at input B ends the battery phase with
       4.3 mA still flowing into SWT, which nothing clamps. A fixed late bias
       large enough to hide the offset costs 0.9 uW.
     - High
     - Input B is auto-zeroed during the half cycle, while the on ground switch
       carries no current, and trips with a designed 1 mA late bias.
     - Row sensor_trip (sensor bench, 20 mismatch seeds, 0 to 2 mA reversed
       at 3 sigma). Rows battery_end_min and battery_end_max (harvest, current
       at every battery-phase end).
   * - DR-2
     - Code 5 typical and codes 5 to 7 fast. A released switch node rings with
       L_X and its own 6 to 10 pF to 3.4 to 5.3 V.
     - High
     - An RC damper on each switch node. The safe-code rule covers the switch
       nodes as well as v_PZ.
     - Rows swnode_peak (harvest) and swnode_peak_cal (calibrate) at 3.3 V.
       A recorded run of codes 4 to 7 at the three corners is planned and
       not built yet (signoff/pending, sweep-codes).
   * - DR-3
     - Fast corner, v_B = 3.0 V. 2 ns between mid-swings with 5 ns gate edges
       overlaps GT and BT by 0.7 ns.
     - Medium
     - 1 to 4 ns of dead time between threshold crossings, gate edges of
       2 ns at most, and drivers that turn their switch off faster than on.
     - Locked row dead_time (harvest, threshold crossings, every corner).
       The driver bench prints the dead time of one pair in both directions.
   * - DR-4
     - Calibration at 330 uH, trial code 32. GT opens on a whole clock before
       the 2/3 strobe and the search ends at code 0.
     - High
     - In calibration the short phase lasts at least one whole clock past the
       strobe.
     - The controller testbench checks every strobe against its short phase.
       Locked row residual at 264, 330 and 396 uH.
   * - DR-5
     - Every battery-phase end. BT turns off with SWT within millivolts of
       v_B, the second pair of the selector is off, and BT's gate charge
       sags v_MAX by about 0.6 V.
     - High
     - A v_B tie PFET closed from the first clock after both ground switches
       close until the flip ends, and about 50 pF of MIM on v_MAX.
     - Locked row vmax_droop (selector bench, the DR-5 case at every corner).
   * - DR-6
     - A vernier of kit delay cells needs 270 to 850 transistors and makes one
       harvest run take 19 to 38 minutes.
     - High
     - One RC or current-starved stage per vernier tap, and fewer than 400
       devices outside the controller.
     - Unit test test_top_cell_under_400. CI prints the run time of every
       configuration and of the whole run.
   * - DR-7
     - Typical, CLK running between transitions. A latch clock gate draws
       about 0.25 uW that co-simulation never shows.
     - Medium
     - A kit NAND2 at transistor level at the CLK pin, enabled only while CLK
       is low. The controller's own energy and leakage are subtracted as an
       OpenSTA estimate.
     - Locked row quiescent (CLK running at the pin).
   * - DR-8
     - Power-up at 3.0 V pk-pk with v_B = 2.0 V. Trials without a flip pump
       v_PZ to 4.5 V in either polarity.
     - High
     - First a fixed flip closed every trial. That flip started from a
       reversed v_PZ (DR-12), so each trial now ends with a drain-back
       extract of the opposite polarity, which empties the transducer.
     - The recorded calibrate run at 3.0 V pk-pk (make calibrate-3v, ff_70C);
       its trials still exceed 3.3 V, and so do the flips after READY at
       v_B = 3.0 V (DR-25; signoff/pending, calibrate-3v). The controller
       testbench checks every drain-back.
   * - DR-9
     - Code 7 at 1.0 V pk-pk. The battery phase starts at zero current and the
       sensor never sees reversal, so GB and BT stay on.
     - High
     - The extract's battery phase is skipped at code 7, and every battery
       phase has a time-out (DR-19).
     - The controller testbench with a sensor that never trips, and codes 6
       and 7 in the planned code sweep (signoff/pending, sweep-codes).
   * - DR-10
     - A flip ending 112 ns late leaves 0.4 mA reversed and opens GB into a
       rising node.
     - Medium
     - The flip ends three clocks early, so its residual current forward-biases
       the NMOS junction.
     - Row flip_end (harvest, forward current at every flip end) and the flip
       length checks of the controller testbench.
   * - DR-11
     - The residual row taken on small flips. At code 4 and 1 kHz a flip
       starts near 0.85 V, where a t_E error of 15 LSB still meets 0.12 V.
     - High
     - The calibrate bench runs at code 7, the highest safe code at 1.0 V
       pk-pk, and prints the voltage at the start of every measured flip.
     - Project row flip_start (calibrate, at least 1.5 V at 264, 330 and
       396 uH) beside the locked row residual.
   * - DR-12
     - A calibration flip that starts from a reversed v_PZ ends early and
       drives the released node upward, to 3.7 V at 2 V pk-pk and v_B = 3 V.
     - High
     - No flip before READY. A trial ends with the settle pause, GB still on,
       and a drain-back extract of the opposite polarity at t_E(trial).
     - Row swnode_peak_cal (calibrate). The controller testbench checks the
       switch states of every drain-back. The recorded run at 3.0 V pk-pk
       (make calibrate-3v) is open in signoff/pending (calibrate-3v).
   * - DR-13
     - v_B ramping with RST_N released. The search starts on a partial supply
       and holds a code 20 LSB short.
     - High
     - BIAS_OK from the reference holds the controller in reset until the
       bias current and v_B are up, and its fall restarts the search.
     - Project row code_error (startup, held code within 3 LSB of the code of
       (pi/2) sqrt(L_X x 14.5 nF)). The reference bench prints the v_B at
       which BIAS_OK rises and falls. The controller testbench drops BIAS_OK
       in every phase.
   * - DR-14
     - CLK running at the pin and a wake 1 ns before CLK falls. A lone NAND2
       passes a 1 ns clock pulse.
     - High
     - The clock gate admits a wake only while CLK is low, from kit cells
       at transistor level, with no VDD energy per idle clock edge.
     - Project row wake_gclk_min (wake bench, wake swept over one clock
       period, every corner). Runts on the first two edges after a wake in
       the controller testbench.
   * - DR-15
     - One fixed ripple phase may never place an edge in a sensor decision.
     - Medium
     - The ripple bench applies the ripple in windows around every decision
       and over the armed stretch before every peak.
     - Project rows sensor_ripple and sensor_ripple_late (sensor ripple
       bench, an edge at 16 offsets from -60 to +30 ns about the strobe, both
       polarities, every corner) and the locked rows ripple_code and
       ripple_trigger.
   * - DR-16
     - A 40 mV input-A offset stores 87 ns of t_E error, which a 2 V flip
       turns into 87 mV.
     - Medium
     - The residual budget is kept in time and input A is held to 5 mV
       (3 sigma) referred to v_PZ.
     - Project row sensor_offset_a (sensor bench, 20 mismatch seeds). The
       model bench is not built yet (signoff/pending, model).
   * - DR-17
     - Codes 0 and 1 at 3.0 V pk-pk leave v_PZ reversed after the extract,
       and the flip that follows ends early into a released node.
     - High
     - The sensor reads the sign of v_PZ at input A in the flip's first
       clock, and a reversed reading ends the flip on its second edge.
     - The controller testbench with reversed readings. The recorded code
       sweep at 3.0 V pk-pk is pending (sweep-codes).
   * - DR-18
     - An exchange of the ground switches at a trial's battery end opens GB
       with about 1 mA flowing and lifts SWB to 3.6 V.
     - High
     - No exchange. The settle pause runs with GB on, so the current dies in
       GT's junction, and the drain-back starts from there.
     - Row swnode_peak_cal (calibrate).
   * - DR-19
     - A missed input-B decision with a 2 t_E time-out pulls the energy back
       from v_B and leaves v_PZ near 3.4 V.
     - High
     - Time-outs of t_E plus 8 clocks for an extract and t_E/2 for a
       drain-back.
     - The controller testbench with a sensor that never trips in either
       phase. The recorded harvest with input B held low for one transition
       is pending (missed-decision).
   * - DR-20
     - A wake inside the gate's balance point still gives a partial pulse.
     - Medium
     - Every register that the first two edges after a wake reach is a
       synchroniser, holds a constant in the wait states or sits behind the
       step-clock gate.
     - Runts of 1 to 3 ns on the first two edges after a wake, 16 phases,
       in the controller testbench.
   * - DR-21
     - 280 clock cycles per transition at the first cut's cost make CI take
       22 to 75 minutes.
     - Medium
     - A working target of 40 s per transition, analog timers for the long
       waits, and startup checked against the code of L_X instead of a
       second calibration.
     - CI prints the run time of every bench. The budgets are not met yet
       (signoff/pending, run-time).
   * - DR-22
     - A reset during a flip that opens GT forces up to 7.9 mA into SWT.
     - Medium
     - Reset holds both ground switches on and every other switch off, and
       the first peak after a release is not used.
     - Project rows reset_node_peak and reset_vpz_peak (reset bench, every
       corner) and resets in every phase in the controller testbench. A reset
       inside a battery phase at v_B = 3.0 V lifts the node to v_B plus a
       junction drop (note 'Reset inside a battery phase').
   * - DR-23
     - A trial from -3.0 V takes GP 0.33 V below ground; its NMOS conduct at
       ff_70C and the search holds code 5 against 36.
     - High
     - Input A zeroes at VZ, near VDD/2, with MID grounded.
     - Row sensor_offset_a_3v, every corner; make calibrate-3v.
   * - DR-24
     - BT opening with 1.7 to 7.8 mA into v_B lifted SWT 104 to 144 mV above
       v_MAX at ss_0C.
     - Medium
     - Trailing section of 200 fingers.
     - droop_mv cases 5 and 6; rows vmax_droop_cal, vmax_droop_startup,
       release_cal and release_startup.
   * - DR-25
     - After READY at 3.0 V pk-pk, v_B = 3.0 V, flip pre-charge adds to the
       swing; v_PZ exceeds 3.3 V until the switch node conducts through the
       open battery switch.
     - High
     - None yet.
     - Row vpz_bound; calibrate-3v in signoff/pending.
