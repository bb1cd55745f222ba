.. ----------------------------------------------------------------------------
.. vmax-droop-forward.rst  v_MAX droop at a release with forward current
.. ----------------------------------------------------------------------------

v_MAX droop at a release with forward current
=============================================

Symptom
-------

The selector bench opened BT only with 1 mA flowing back out of v_B. With the
transducer source changed so that current still flows into v_B when BT opens,
the same bench at ss_0C (schematic, hand rerun at d9e86c9) gave these figures,
measured from the command edge until the switch gate is within 0.1 V of v_MAX.

.. list-table::
   :header-rows: 1

   * - Current into v_B at the release
     - Droop while the gate charges
     - Droop over 50 ns
   * - -1.0 mA
     - 87.6 mV
     - 87.6 mV
   * - +1.7 mA
     - 104.3 mV
     - 463 mV
   * - +3.5 mA
     - 116.2 mV
     - 492 mV
   * - +7.8 mA
     - 144.4 mV
     - 530 mV

Cause
-----

While G rises, the trailing section alone holds the released drain. At 100
fingers it is about 9 ohm, so the current still flowing into v_B and the main
device's gate step through its gate-drain capacitance lift the node above v_B
while the gate charge pulls v_MAX below it. Once the trailing gate has followed,
the node rises until the PFET's drain-body junction conducts, about 0.4 to 0.5 V
above v_MAX, and stays there until the inductor current has decayed.

A battery phase ends with forward current when its time-out comes first or when
input B decides early. An extract's time-out (t_E + 8 clocks) leaves at most
7.7 mA flowing into v_B, at pre-charge level 6 from 3.3 V into 2.0 V with
264 uH (lossless LC estimate), and a drain-back's time-out (t_E/2) always leaves
the current reversed.

Input B can decide early in a drain-back. Input B is selected through the
drain-back's short, where both switch nodes sit at ground, no select switch
conducts and GP rides on the input-A attenuator under XBP. A variant of the
sensor bench with input B selected through the short (ss_0C, 2.65 mA at the
battery start, hand run at d9e86c9) took GP to -106 mV by the end of the short,
and the preamplifier then recovered over several clocks after the battery
phase began. That polarity only delays the trip, the opposite one reads the
current as reversed. A hold that grounds MID while both nodes are low kept GP
within 1.5 mV and left the extract-sequence figures unchanged, but none of the
whole-circuit runs below ended a drain-back early, so it is not in the cell.

Fix
---

The battery switch keeps its 1000 fingers and splits them 800 and 200, so the
trailing section is about 4.5 ohm and the main device's gate step is smaller.
The selector bench now releases BT with -1.0, +1.7 and +8 mA (cases 1, 5 and
6) and gave droop_mv of 75.7, 91.6 and 80.3 mV at tt_27C, ss_0C and ff_70C
(schematic, ``signoff sim signoff/varlift.toml selector`` at f24efab). The
release with 8 mA sets it at every corner. Over 50 ns the forward cases still
reach 395 to 527 mV (forward_clamp_mv), because the junction then carries the
current.

The whole-circuit calibrate and startup benches print vmax_droop_mv and the
least reversed current at a battery-phase end (ibat_end_min_ma). In the CI run
at f24efab (schematic) the calibrate runs at ss_0C with 264 and 396 uH ended
with 59.8 and 60.9 mV and 1.39 and 1.33 mA reversed, and every release of the
other calibrate and startup runs, up to where each ended or stopped, gave 57.7
to 78.1 mV with 1.31 to 8.04 mA reversed at the turn-off commands. No release
in those runs carried current into v_B. At the one release that a startup run
at ss_0C and 264 uH reached with the 900 and 100 split before it stopped
(``signoff sim`` at d9e86c9 with the new figures), the droop was 83.9 mV
against 60.0 mV with the new split.
