# Varlift

Varlift is a piezoelectric energy-harvesting front end on IHP SG13G2, designed at
transistor level. It is a series switched-inductor bridge: four thick-oxide switches
and one off-chip inductor L_X rectify the transducer current and, between half cycles,
pre-charge the transducer in the opposite polarity, so the next half cycle works
against a larger damping voltage. Every transition is split into extract, settle and
flip. The extract step sends most of the energy to the storage rail v_B (2.0 to 3.0 V)
and leaves the fast branch of the transducer partly charged, the settle pause lets the
slow branch follow, and the flip inverts what is left. At power-up the block calibrates
its own energy-transfer time t_E by a binary search on the sign of v_PZ, sensed at the
end of a trial transfer.

## 1. Block diagram

```
               L_X 330 uH
        SWT o----/\/\/\----o PZ ==[ transducer ]== SWB o
            |                                          |
   +--------+---------+                     +----------+--------+
   | M_GT  M_BT damper|                     | M_GB  M_BB damper |
   +--+-----+---------+                     +--+-----+----------+
      |     |        \______ selector (v_MAX) ____/   |     |
   driver_n driver_p                              driver_n driver_p
      |     |                                        |     |
   level shifters (v_B for M_GT/M_GB, v_MAX for M_BT/M_BB and the v_B tie)
      |
   varlift_ctrl (SystemVerilog, co-simulated)  <-- CLK via clock_gate, RST_N, PRECHARGE[2:0]
      ^        ^            ^            |
   peak_detector  drain_sensor <-- strobe_vernier
      ^        ^            ^
      +-- reference (beta multiplier on v_B) --> settle_timer
```

| Block | File | Function |
|---|---|---|
| switch_n | cells/switch_n.sp | M_GT and M_GB, sg13_hv NMOS, 6000/0.45 um |
| switch_p | cells/switch_p.sp | M_BT and M_BB, sg13_hv PMOS, 10000/0.4 um with a trailing section |
| driver_n, driver_p | cells/driver_*.sp | three inverters tapered by five, turn-off faster than turn-on |
| damper | cells/damper.sp | 5.6 kohm rppd and 25 pF MIM on each switch node |
| selector | cells/selector.sp | v_MAX = max(SWT, SWB, v_B), v_B tie PFET, 50 pF reservoir |
| level_shifter | cells/level_shifter.sp | latch shifter from VDD to v_B or v_MAX |
| peak_detector | cells/peak_detector.sp | MIM differentiator into a comparator whose offset is stored while blanked |
| drain_sensor | cells/drain_sensor.sp | auto-zeroed PMOS preamplifier and StrongARM latch, inputs A (MIM attenuator, k = 0.11, zero stored near VDD/2) and B (zero at ground), bias from the reference |
| reference | cells/reference.sp | beta multiplier with start-up, about 12 nA per output, and BIAS_OK (core running and v_B above about 1.8 V) on VDD |
| settle_timer | cells/settle_timer.sp | 128 us (settle pause, hold-off) or 64 us (arming wait) from the reference current into a MIM capacitor |
| strobe_vernier | cells/strobe_vernier.sp | sensor strobe at 0, 1/3 and 2/3 of a clock |
| clock_gate | cells/clock_gate.sp | kit NOR latch that admits a wake only while CLK is low, NAND2 and inverter at the CLK pin |
| power_stage | cells/power_stage.sp | switches, drivers, shifters, selector, dampers and wire loads, one level above the leaf cells |
| varlift | cells/varlift.sp | top cell: SWT, SWB, PZ, VB, VDD, VSS, CLK, CLK_REQ, RST_N, PRECHARGE[2:0], TE_CODE[5:0], READY |
| varlift_ctrl | rtl/varlift_ctrl.sv | sequencer, calibration, clock request |

### Operation

The controller runs each transition from a peak of the transducer voltage, as the
table below lists for the end of a positive half cycle; a negative one mirrors it.
The clock runs only while a phase needs it, and the long waits are timed by the
settle timer with the clock stopped.

| Phase | Switches on | Ends |
|---|---|---|
| auto-zero | GB | 17 clocks, sensor input B (input A in a trial) |
| short | GB, GT | t_E x (7 - k)/8 (k = PRECHARGE); t_E(trial) plus one clock in a trial |
| battery | GB, BT | input B reads the current reversed, or t_E plus 8 clocks |
| settle | GB | settle timer, 128 us |
| flip auto-zero | GB | 17 clocks, sensor input A |
| flip | GB, GT | 2 t_E less three clocks, or the second clock if input A reads v_PZ reversed |
| hold-off, arming | GT | settle timer, 128 us with the detector blanked, then 64 us |

Until READY each transition is a calibration trial. The sign of v_PZ at t_E(trial)
sets one bit of the code, MSB first, and the trial ends after its settle pause with a
drain-back: an auto-zero, a short of t_E(trial) and a mirrored battery phase (GT and
BB, ended by the sensor or after t_E/2), after which GT stays on. There is no flip
before READY. While VDD is within its range, RST_N low or BIAS_OK low puts both ground
switches on and every other switch off, clears READY and restarts the search, and the
first peak after a release is not used.

VDD must be within its range before v_B rises and while v_B is present. With v_B
present and VDD absent the level shifters settle at random, and both switches of one
node can conduct and short v_B.

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of this repository at
commit 9077629, with an empty HOME (`signoff run signoff/varlift.toml`: the whole
configuration, three corners, schematic netlists with estimated wire loads; no layout
is extracted yet). The sign-off part took 5590 s of wall time on 8 cores. That run
ended in SIGNOFF FAIL because the four peak rows were not yet in signoff/pending; the
list now holds them with their cause, and no later commit changes anything that is
simulated. Nothing is signed off.

A later run of `.ci/run` on a clean clone at commit 670bf1f (input A's zero moved to VZ)
reproduced none of the typical-corner harvest: that run stopped with 'timestep too
small' at 29.2 ms, inside the window, so function_tt has no figure now and is open.
The same run gave 1.83 uW at ff_70C, residuals of 0.070 and 0.008 V at ff_70C (264
and 396 uH) on flips from 1.86 and 1.95 V, and a ripple code shift of 6 at ss_0C;
signoff/pending holds every figure of that run. The tables below are from 9077629
unless marked.

Net power into v_B, the main figure, was 2.21 uW at tt_27C from the whole circuit on
transistors (harvest, 1.0 V pk-pk, 120 Hz, v_B = 2.5 V, pre-charge code 4), against
the 2.0 uW limit. The controller's share in it is an OpenSTA estimate (0.13 uW).
Most other whole-circuit runs stopped with 'timestep too small' before their end
(note 'Whole-circuit runs stopping in a battery phase'), which is marked "stopped".

| Row | Limit | tt_27C | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| function_tt, harvest.net_power_uw | >= 2.0 uW | 2.21 (stopped at 670bf1f) | | | open |
| net_power | >= 2.0 uW | 2.21 | stopped at 45.9 ms | 1.72 | open |
| net_power_low (stretch), 0.5 V pk-pk | >= 0.5 uW | 0.02 | | | open |
| vpz_bound, harvest.vpz_peak_v | <= 3.3 V | 1.81 | stopped | 1.83 | open |
| dead_time, harvest.dead_time_ns | >= 0 ns | 2.45 | stopped | 2.28 | open |
| residual, 264 / 330 / 396 uH | <= 0.12 V | stopped / 0.006 / stopped | 0.001 / stopped / stopped | all stopped | open |
| ripple_code | <= 1 LSB | stopped | stopped | 1 | open |
| ripple_trigger | 0 | stopped | stopped | 1 | open |
| vmax_droop (**) | <= 100 mV | 75.7 | 91.6 | 80.3 | met |
| ready, startup.ready_half_cycles (***) | <= 10 | 10.31 | 10.38 | 10.23 | missed at tt_27C, ss_0C and ff_70C |
| reference_start | <= 500 us | 0 to 5.1 | 0 to 2.3 | 0 to 7.2 | met |
| quiescent | <= 1.0 uW | 0.238 | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| residual_offset, model_agreement, flow_* | see the limits file | | | | not built |

The project's own rows from the design review and the block benches gave these
figures in the same run.

| Row | Limit | tt_27C | ss_0C | ff_70C |
|---|---|---|---|---|
| sensor_trip, 20 seeds, mean +/- 3 sigma (*) | 0 to 2 mA | -0.36 to 2.31 | | |
| sensor_offset_a, 20 seeds, mean +/- 3 sigma (*) | -5 to 5 mV | -4.05 to 3.68 | | |
| sensor_offset_a_3v, trials from +/-3.0 V (*) | -5 to 5 mV | 0.29 | -0.28 | 0.29 |
| sensor_decision | <= 20 ns | 3.24 | 4.45 | 2.33 |
| sensor_lag_a | <= 20 ns | 13.2 | 17.6 | 8.0 |
| sensor_ripple | <= 1 LSB | 0.055 | 0.054 | 0.054 |
| sensor_ripple_late | 0 | 0 | 5 | 0 |
| swnode_peak (harvest) | <= 3.3 V | 2.55 | stopped | 2.54 |
| swnode_peak_cal (calibrate) | <= 3.3 V | 2.55 (330 uH) | 2.44 (264 uH) | stopped |
| flip_start (calibrate) | >= 1.5 V | 1.40 (330 uH) | 0.85 (264 uH) | stopped |
| code_error (startup) (***) | -3 to 3 LSB | -1.93 | -1.93 | -4.93 |
| vmax_droop_cal, vmax_droop_startup (***) | <= 100 mV | stopped | 59.8 and 60.9 (264 and 396 uH); startup stopped | stopped |
| release_cal, release_startup (***) | >= 0 mA | stopped | 1.39 and 1.33 (264 and 396 uH); startup stopped | stopped |
| battery_end_min | >= 0 mA | 1.89 | stopped | 2.00 |
| battery_end_max | <= 2 mA | 4.94 | stopped | 5.71 |
| flip_end | >= 0 mA | -0.005 | stopped | -0.007 |
| reset_node_peak / reset_vpz_peak | <= 3.3 V | 3.25 / 3.00 | 3.06 / 3.00 | 3.65 / 3.00 |
| peak_trip, 120 Hz | <= 208 us | stopped | 88.3 | 128.0 |
| peak_trip_1k | <= 25 us | stopped | 23.7 | 17.7 |
| peak_current | <= 60 nA | stopped | 34.3 | 51.8 |
| peak_false | 0 | stopped | 1 | 2 |
| vernier_tap2 | <= 62.5 ns | 44.6 | 55.5 | 35.9 |
| vernier_gap / width / low | > 0 / >= 15 / >= 10 ns | 20.7 / 20.8 / 22.8 | 11.1 / 22.4 / 16.4 | 16.6 / 20.7 / 26.8 |
| settle_pause / arming_wait | 89.6 to 166.4 / 40 to 90 us | 127.9 / 64.1 | 160.7 / 81.3 | 90.3 / 47.8 |
| bias_ok_vb / bias_ok_fall, 10 ms ramp | 1.6 to 1.95 / 1.4 to 1.9 V | 1.76 / 1.62 | 1.88 / 1.73 | 1.63 / 1.48 |
| reference_supply | <= 40 nA | 35.8 | | |
| wake_gclk_min | >= 25 ns | 31.2 | 31.2 | 31.2 |
| wake_pulses / wake_idle | 0 / <= 0.2 fC | 0 / 0.018 | 0 / 0.005 | 0 / 0.081 |

(*) From the CI run at 6fcbec1 (schematic; 20 seeds at tt_27C, nominal devices at the
other corners), after input A moved its zero to VZ. Before that change the same rows gave 0.14 to 1.94 mA and -3.41 to 4.04 mV (CI at
9077629), and sensor_offset_a_3v gave (`signoff sim` at d457cd1) +28.5 mV at tt_27C and no trip at ff_70C. sensor_trip now
misses; signoff/pending gives the cause.

Power-up at 3.0 V pk-pk, ff_70C, code 4 (`make calibrate-3v`, schematic): before the
input-A repair (d457cd1) the 330 uH run held code 5 against 35.93. After it (670bf1f)
the 396 uH run held 50 against 51.67; the 264 and 330 uH runs stopped before READY.
During calibration v_PZ reached 3.36 V and a switch node 3.46 to 3.62 V. After READY at
code 4 with v_B = 3.0 V, the flips' pre-charge adds to the swing and v_PZ rises above
the bound on every half cycle, further than in the trials, until the switch node
conducts through the open battery switch; no run of the project's own gives a figure
for it yet.

The held t_E code is printed beside the code of (pi/2) sqrt(L_X x 14.5 nF): 34 against
35.93 at tt_27C and 330 uH, and 16 against 18.52 at ss_0C and 264 uH. Battery phases
of the drain-back end later than those of the extracts (4.1 to 4.9 mA reversed against
1.9 to 2.5 mA in the harvest run at tt_27C), flip_end counts the release from reset
as a flip end, and the calibrate flips at 1 kHz build up slowly; signoff/pending
gives each with its cause.

The vmax_droop row releases BT with 1.0 mA reversed and with 1.7 and 8 mA still
flowing into v_B, the most that an extract's time-out can leave; the figure is taken
until the switch gate is within 0.1 V of v_MAX, and the release with 8 mA sets it at
every corner. After that a forward current lifts the released node 0.40 to 0.53 V
above v_MAX, onto the PFET's drain-body junction, until the current has decayed
(note 'v_MAX droop at a release with forward current'). The whole-circuit calibrate
and startup benches print the droop at every battery-switch release and the least
reversed current at a battery-phase end (rows vmax_droop_cal, vmax_droop_startup, release_cal and
release_startup).

(***) From the CI run at 54dc05e (schematic): the three startup runs at 330 uH reached
READY and those at 264 uH stopped before it. In the CI run at f24efab every
battery-switch release of the calibrate and startup runs, up to the point where a run
ended or stopped, gave 57.7 to 78.1 mV, with 1.31 to 8.04 mA reversed at the turn-off
commands.

(**) `signoff sim signoff/varlift.toml selector` at each corner, schematic, at f24efab,
which split the battery switch 800 and 200; the earlier split gave 76.2, 87.3 and 77.1 mV
without the forward releases.

The planted fault (a v_B tie drawn a tenth of its width) turns vmax_droop from met to
missed, as the faults check requires (288.9, 206.6 and 345.2 mV at tt_27C, ss_0C and
ff_70C, `signoff sim` on a copy of f24efab with the fault's patch).

The figure below shows one transition of the harvest run at tt_27C (schematic, from
an earlier CI run at commit c641adb, before the sequence changes), made by
`scripts/plot_transition.py`: the extract on the left and the
flip on the right, with the settle pause cut out.

![One harvest transition at tt_27C](doc/transition_tt.png)

### Run times

Every whole-circuit run that ends is over its budget. The run of `.ci/run` at 6fcbec1
on this build machine gave these CPU times for one thread each, with eight runs at a
time on the 8 cores; the sign-off took 2339 s of wall time, shortened by the runs that
stopped. The analysis is in the note
'Whole-circuit run time' and the attempts in 'Whole-circuit run time, attempts'.

| Bench | Runs | CPU time per run | Budget |
|---|---|---|---|
| harvest | 4 | 1252 s for ff_70C, which ran to the end; the others stopped at 82 to 419 s | 15 min |
| calibrate | 9 | 921 to 993 s for the three that ran to the end | 12 min |
| ripple | 3 | 1711 s for ss_0C, which ran to the end; 151 and 1185 s (stopped) | 25 min |
| startup | 3 | 533 s for tt_27C; 188 and 362 s (stopped) | 12 min |
| sensor, 20 seeds, 3 corners and v0 = 3.0 | 26 | 80 to 131 s of wall time each | 2 min |
| sensor_ripple, wake | 3 each | 106 to 118 and 44 to 48 s of wall time | 2 min |

## 3. Use

The sign-off command `signoff` is required. It is installed on the build machine and is
not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the main job, the harvest bench on the whole circuit at the typical corner. It
runs 1.0 and 0.5 V pk-pk side by side, takes about 35 minutes and prints
net_power_uw for each:

    make harvest

Run the power-up at 3.0 V pk-pk at ff_70C for 264, 330 and 396 uH, outside CI (about
30 minutes of CPU a run; figures in section 2):

    make calibrate-3v

Run every test, the sign-off of each configuration in signoff/ and print the open items:

    make test

`.ci/run` installs what the tests use and calls `make test`. ngspice 45 with d_cosim,
Icarus Verilog, Yosys and OpenSTA are taken from the machine.
