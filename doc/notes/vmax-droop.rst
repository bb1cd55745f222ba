.. ----------------------------------------------------------------------------
.. vmax-droop.rst  v_MAX droop in the first selector cut
.. ----------------------------------------------------------------------------

v_MAX droop in the first selector cut
=====================================

Symptom
-------

The first cut of the selector bench printed droop_mv of 255, 257 and 231 mV
at tt_27C, ss_0C and ff_70C, against the 100 mV row. Wider selector pairs, a
tie of 2000 to 8000 um and 80 to 100 pF on v_MAX each left it above 150 mV.

Cause
-----

Two effects added up. At the battery-phase end the last part of M_BT's gate
swing couples about 1.5 pC through its gate-drain capacitance onto the
released switch node (about 7.5 pF), which then sits about 0.2 V above v_B,
inside the selector's dead zone. At the start of an extract the ground switch
drew its 20 to 37 pC of gate charge out of v_MAX while the floating node was
within a threshold of v_B, so neither selector pair could refill it.

Fix
---

- The ground-switch drivers and their level shifters run from v_B. Their
  gate voltage is still at least 2.0 V, where R_on is specified, and their
  charge no longer comes out of v_MAX.
- switch_p splits into a main device of 900 fingers and a trailing device of
  100 fingers whose gate follows through 3.9 kohm. The main device's gate step
  lands on v_B while the trailing device still holds the drain, and the
  trailing device's own step is a tenth of it.
- The v_B tie grew from 4000 to 8000 um (1.2 ohm at ss, 70 C).

The selector bench then printed droop_mv of 76, 87 and 77 mV (schematic,
``signoff sim signoff/varlift.toml selector`` at each corner). Closing a
ground switch on a floating node still lifts that node 80 to 111 mV above
v_MAX for a few nanoseconds. No PFET gate charges during that event, and the
bench prints it apart as ground_close_mv.

The split later became 800 and 200 fingers, for releases with current still
flowing into v_B (note 'v_MAX droop at a release with forward current').
