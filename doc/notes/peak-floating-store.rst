.. ----------------------------------------------------------------------------
.. peak-floating-store.rst  Operating point lost on the floating store
.. ----------------------------------------------------------------------------

Operating point lost on the floating store
==========================================

Symptom
-------

With the detector that used a thin-oxide auto-zero switch, the whole
circuit's operating point failed gmin stepping and source stepping and
fell back to the transient operating point, while the detector before it
converged after dynamic gmin stepping. The controller's outputs hold BLANK
low at the operating point. The detector's own deck, with the reference and
BLANK low, failed the same way at tt_27C and ss_0C.

Cause
-----

With BLANK low, HOLD had no DC path. Its only connections were the gate of
XM4, the store capacitor and the off thin-oxide switch, so femtoamperes of
gate tunnelling in that switch had to fix its voltage, and Newton iteration
could not resolve it. The capacitor to N1 played no part, since a DC
solution treats it as open. With a thick-oxide switch in its place the same
deck converged at tt_27C after dynamic gmin stepping. So did it with 1 Tohm
from HOLD to VSS or to OUT1, which is not a usable fix, because the store
would leak through it.

Fix
---

No thin-oxide gate touches the store or Y, and the idle transconductor is
held at VDD while armed, so only its output node and the store are left to
leakage. With the present detector the whole-circuit probe at tt_27C
converged after dynamic gmin stepping. In the detector's own deck with the
reference, the operating point converged at tt_27C, ss_0C and ff_70C with
BLANK driven low, high, and from an inverter whose input sits at 0.6 V. Convergence on nodes that only leakage
defines stays fragile (with an ideal bias current one of these nine cases
still fell back), so benches should keep taking a transient operating point.
