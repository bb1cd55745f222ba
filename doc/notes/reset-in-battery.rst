.. ----------------------------------------------------------------------------
.. reset-in-battery.rst  Reset inside a battery phase
.. ----------------------------------------------------------------------------

Reset inside a battery phase
============================

Symptom
-------

The reset bench (power stage, schematic, ``signoff sim`` at each corner)
enters the reset state 100 ns into a battery phase that follows a code 0
short from 3.0 V, with about 21 mA flowing toward v_B. SWT rose to 3.65 V at
ff_70C (v_B = 3.0 V), against the 3.3 V port limit. The same case reached
3.25 V at tt_27C (v_B = 2.5 V) and stayed below the transducer's own 3.06 V
start at ss_0C (v_B = 2.0 V). Resets in a flip or a drain-back stayed within
3.11 V at every corner.

Cause
-----

Reset opens BT and closes GT together, and the drivers open a switch faster
than they close one. In a battery phase the inductor current flows into SWT,
so while both switches are off it lifts SWT above v_B until BT's drain
junction and the selector's PMOS pair clamp it into v_MAX, a junction drop
above v_B. Whatever the dead time, the node reaches v_B + 0.65 V, so the
reset state is safe in a battery phase only while v_B stays below about
2.65 V.

Fix
---

Not made yet. A reset that arrives in a battery phase should leave the
battery switch closed until the phase ends on its own decision or time-out,
which needs the clock and the drain sensor for up to t_E plus 8 clocks after
the reset. Until then the row reset_node_peak is listed in the pending list
with this figure.
