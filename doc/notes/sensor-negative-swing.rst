.. ----------------------------------------------------------------------------
.. sensor-negative-swing.rst  Input A losing its zero after a large swing
.. ----------------------------------------------------------------------------

Input A losing its zero after a large swing
===========================================

Symptom
-------

Power-up at 3.0 V pk-pk, ff_70C, 330 uH, code 4 (``make calibrate-3v`` at
commit d457cd1, whole circuit on schematic netlists, before the fix): READY at 4.12 ms with
code 5 against 35.93, an error of -30.9 LSB. The run then stopped with
'timestep too small' at 4.61 ms, after v_PZ had reached 3.26 V and a switch
node 3.52 V.

The sensor bench with v0 = 3.0 (``signoff sim signoff/varlift.toml sensor
--at v0=3.0 --samples 0`` at d457cd1, schematic, nominal devices) gave an input-A offset referred
to v_PZ of +28.5 mV (side 0) and -27.2 mV (side 1) at tt_27C and -2.8 and
-2.2 mV at ss_0C; at ff_70C DEC changed before the static trip on both
sides, so there was no figure. At v0 = 1.0 the same bench gave 0.2 to
1.5 mV.

Cause
-----

Input A stored its zero with GP and GN at ground. The attenuator (k = 0.11)
then takes GP 0.33 V below ground in a negative half from -3.0 V, and GP and
GN both in a positive half. Every NMOS on those nodes has its gate at ground,
so it conducts from the node that is below ground. A DC operating point of
the kit model alone (run here by hand, not kept) gives 1.4 uA at ff_70C for a
24 um device with its source at -0.33 V (0.05 uA at tt_27C), against 0.2 nA
at -0.06 V. XBP, with the input-B path behind it, and XBN are the
widest. The charge lost moves the trip by tens of millivolts of v_PZ within
a trial, and at ff_70C by more than the trial's own swing near zero. A wrong
upper bit is never revisited by the binary search.

Fix
---

Input A now stores its zero at VZ, near half of VDD (0.49 to 0.65 V over
the corners in a DC run of the two devices alone), from a source follower fed by SELA with a diode-connected load,
so a swing of 3.3 V leaves GP and GN at 0.13 V or more. The reset switches
take their gate from the v_B-level auto-zero signal, which turns them on at
that level. Input B still stores its zero at ground, where it reads.

This alone left a shift of +2.3 mV at ff_70C on both sides (sensor bench,
nominal). The bench rerun by hand with MID, GP and GN saved shows that the
start of the short kicks MID, behind XBP, to -74 mV through the channel charge of the
select switch that turns off, and XBP then conducts from GP at VZ into MID.
A 1 um switch now holds MID at ground while input A is selected.

With both changes (commit 670bf1f, schematic, and the CI run at 6fcbec1)
the bench gives -0.29 to +0.29 mV at every corner for
v0 = 1.0 and 3.0, and 0.05 mV at ff_70C for v0 = 3.3. The 12 fF capacitor on
GN that matched XBP's junction at ground became a 16 um dummy switch, which with XBN matches
XBP's junction at any bias; with the capacitor, side 0 at v0 = 3.0 gave 0.96 mV
at ff_70C, because the junction on GP is smaller at VZ than at ground.

``make calibrate-3v`` with the cell of 670bf1f: 396 uH held code 50 against 51.67
(-1.7 LSB); the 264 and 330 uH runs stopped with 'timestep too small' at 3.51
and 1.51 ms, before READY. During calibration v_PZ reached 3.36 V and the
switch nodes 3.46 V (396 uH) and 3.62 V (264 uH), over the 3.3 V bound; the
trials at 3.0 V pk-pk are not yet within the bound.

Input B in a trial
------------------

The sensor bench runs a trial: input A's auto-zero, the short, then input B
in the battery phase with the same stored zero. Input B now reads at ground
with a zero taken at VZ. With 20 seeds at tt_27C (schematic, 670bf1f and the
CI run at 6fcbec1) its trip spread grew from a
sigma of 0.30 to 0.45 mA (-0.36 to 2.31 mA at 3 sigma, limit 0 to 2 mA).

Runs by hand with the same mismatch draws (new devices placed last, so every
other device keeps its draw; scratch netlists, not kept) found the cause. Holding VZ at ground restores the old
trip of each seed. VZ is still rising at the end of the auto-zero (0.61 V
there, 0.65 V later at ff_70C), because the follower and its diode carry only
tens of nanoamperes near balance, and GP and GN follow it through XRP and XRN
with time constants that differ by their mismatch: one seed ends the
auto-zero with 0.09 mV between GP and GN, about 0.3 mA of input-B trip. A
cascode on the stage-1 tail and a stage-1 well tied to its source did not
restore the trips, and a stage-1 pair of four times the area changed the
spread little.

A 2 um switch between GP and GN during the auto-zero (XEQ, gate AZH) was
tried in a copy of the cell. In the sensor bench at ss_0C the operating point
then failed to converge with the default 100 iterations, and the transient
that ngspice falls back to left the transducer stand-in uncharged and BIASN
at 0.2 V, so the first side's bias started late and AZH never rose; with
``.option itl1=1000`` in the bench it converged without stepping. With both,
``signoff sim`` (schematic) gave an input-B trip of 0.29 to 1.73 mA and an
input-A offset of -4.58 to 4.63 mV at 3 sigma (20 seeds, tt_27C), -0.28 to
+0.29 mV at v0 = 3.0 at every corner and an unchanged sensor_ripple.

A ``.ci/run`` of that copy on a clean clone (schematic) moved every ff_70C
calibration low: codes 16 against 18.52 (264 uH), 33 against 35.93 (330 uH
and the harvest) and 31 against 35.93 (start-up, -4.93 LSB, limit 3), and the
264 uH residual rose from 0.070 to 0.419 V, on flips from 1.13 V. The
tt_27C codes were those of the cell without XEQ (-1.93 and -1.67 LSB). The
sensor bench at ff_70C shows no such shift, and the cause is not found, so
XEQ is not in the cell and row sensor_trip stays open.

``make calibrate-3v`` with XEQ: the 264, 330 and 396 uH runs stopped with
'timestep too small' at 4.02, 2.01 and 1.52 ms, in a transfer and before
READY. Up to the stops v_PZ peaked at 3.01 V and the switch nodes at 3.54,
3.43 and 3.25 V.
