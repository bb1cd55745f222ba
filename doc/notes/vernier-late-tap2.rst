.. ----------------------------------------------------------------------------
.. vernier-late-tap2.rst  Tap 2 strobe later than one clock at the slow corner
.. ----------------------------------------------------------------------------

Tap 2 strobe later than one clock at the slow corner
====================================================

Symptom
-------

The first cut of the strobe vernier (three inverting RC stages for each tap,
with bypass switches, 42 MOSFETs) put the tap 2 strobe 71.8 ns after its CLK
edge at ss_0C: a base delay of 19.8 ns plus 52.0 ns for the two taps (vernier
bench, schematic, ``signoff sim``). That is later than one clock (62.5 ns), so
the strobe of the third third of a code came after the strobe of the next
whole clock. At tt_27C the same bench gave 11.6 ns of base delay and 21.0 and
43.2 ns for the taps.

Cause
-----

Every RC stage in the path scales with the slow corner (wcs passives give
about 1.21 times the typical RC, and the stages switch later at 1.08 V and
0 C). At tap 0 a strobe still passed through the NAND gate, six stages whose
bypassed capacitors each loaded their driver, and the output stages, so the
base delay alone was 19.8 ns at ss_0C. The two taps had grown by a quarter on
top of it.

Fix
---

The cell was reworked into two stages. A hold stage keeps the strobe high
past CLK's fall, and a delay stage delays only the rising edge through one
rppd into the tap capacitors, which the tap code switches in. The base delay
is then one stage and a buffer, 4.1 ns at ss_0C, and the tap 2 strobe comes
55.5 ns after its edge. The cell has 13 MOSFETs.
