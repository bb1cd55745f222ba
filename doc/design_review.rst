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
       |v_PZ| to 4.5 V.
     - High
     - Every calibration trial ends with a fixed flip of 2 t_E(0) less one
       clock (85 clocks), shorter than the shortest half period.
     - A recorded calibrate run at 3.0 V pk-pk, planned and not built yet
       (signoff/pending, calibrate-3v). The controller testbench
       checks the calibration flip length.
   * - DR-9
     - Code 7 at 1.0 V pk-pk. The battery phase starts at zero current and the
       sensor never sees reversal, so GB and BT stay on.
     - High
     - The battery phase times out at 2 t_E less one clock and is skipped at
       code 7.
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
