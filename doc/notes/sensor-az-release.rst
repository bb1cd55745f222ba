.. ----------------------------------------------------------------------------
.. sensor-az-release.rst  Late auto-zero release in the drain sensor
.. ----------------------------------------------------------------------------

Late auto-zero release in the drain sensor
==========================================

Symptom
-------

With a level shifter biased at a few nA per branch, the stored zero of stages
2 and 3 depended on the first edges of the short, and the input-A offset and
the input-B trip moved with them.

Cause
-----

The auto-zero switches of stages 2 and 3 are driven from AZH at v_B level.
AZH fell long after AZ, while the short was already moving the inputs, so the
switches stored part of the input step along with the offsets.

Fix
---

Each level-shifter branch draws about 0.2 uA from the stage bias, and AZH now
falls 15 to 20 ns after AZ. The controller drops AZ one clock before the
short, so the stored zero is complete before the inputs move.
