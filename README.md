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
| drain_sensor | cells/drain_sensor.sp | auto-zeroed PMOS preamplifier and StrongARM latch, inputs A (MIM attenuator, k = 0.11) and B, bias from the reference |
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
before READY. RST_N low or BIAS_OK low puts both ground switches on and every other
switch off, clears READY and restarts the search, and the first peak after a release
is not used.

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone of this repository at
commit c641adb, with an empty HOME (`signoff run signoff/varlift.toml`: the whole
configuration, three corners, schematic netlists with estimated wire loads; no layout
is extracted yet). The sign-off part took 4923 s of wall time on 8 cores. That run
ended in SIGNOFF FAIL only because signoff/pending did not yet list the rows it found
unmet; the list now holds each of them with its measured value and cause, and a later
commit changed nothing that is simulated. Nothing is signed off.

Net power into v_B, the main figure, is 2.39 uW at tt_27C from the whole circuit on
transistors (harvest, 1.0 V pk-pk, 120 Hz, v_B = 2.5 V, pre-charge code 4), against
the 2.0 uW limit. The controller's share in it is an OpenSTA estimate (0.12 uW).

| Row | Limit | tt_27C | ss_0C | ff_70C | Status |
|---|---|---|---|---|---|
| function_tt, harvest.net_power_uw | >= 2.0 uW | 2.39 | | | met |
| net_power | >= 2.0 uW | 2.39 | stopped at 29.2 ms | 1.90 | open |
| net_power_low (stretch), 0.5 V pk-pk | >= 0.5 uW | 0.14 | | | open |
| vpz_bound, harvest.vpz_peak_v | <= 3.3 V | 1.81 | stopped | 1.83 | open |
| dead_time, harvest.dead_time_ns | >= 0 ns | 2.45 | stopped | 2.28 | open |
| residual, 264 / 330 / 396 uH | <= 0.12 V | 0.0025 / 0.0014 / 0.0074 | READY never rose | 0.0094 / 0.026 / 0.062 | open |
| ripple_code | <= 1 LSB | 7 | READY never rose | 1 | open |
| ripple_trigger | 0 | 0 | READY never rose | 0 | open |
| vmax_droop | <= 100 mV | 76.2 | 87.3 | 77.1 | met |
| ready, startup.ready_half_cycles | <= 10 | stopped at 3.52 ms | no first step | 8.25 | open |
| reference_start | <= 500 us | 0 to 4.6 | 0 to 2.1 | 0 to 6.6 | met |
| quiescent | <= 1.0 uW | 0.20 | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | met |
| residual_offset, model_agreement, flow_* | see the limits file | | | | not built |

"Stopped" means that ngspice gave up with 'timestep too small' during a drain-sensor
strobe in a battery phase (doc/notes, 'Whole-circuit runs stopping in a battery
phase'). At ss_0C the 1 kHz calibration drive leaves the controller no time to re-arm
between peaks, so calibrate, ripple and startup miss every other half cycle ('Half
cycles missed at 1 kHz and ss_0C'). The project's own rows from the design review and
the block benches gave these figures in the same run.

| Row | Limit | tt_27C | ss_0C | ff_70C |
|---|---|---|---|---|
| sensor_trip, 20 seeds, mean +/- 3 sigma | 0 to 2 mA | 0.020 to 1.981 | | |
| sensor_decision | <= 20 ns | 2.54 | 3.90 | 2.27 |
| sensor_lag_a | <= 20 ns | 13.3 | 17.6 | 9.0 |
| swnode_peak (harvest) | <= 3.3 V | 2.55 | stopped | 2.54 |
| swnode_peak_cal (calibrate) | <= 3.3 V | 2.55 | READY never rose | 3.04 |
| battery_end_min | >= 0 mA | 1.89 | stopped | 2.09 |
| battery_end_max | <= 2 mA | 2.46 | stopped | 2.87 |
| flip_end | >= 0 mA | 0.35 | stopped | 0.48 |
| peak_trip, 120 Hz | <= 208 us | 83.5 | 88.3 | 154.0 |
| peak_trip_1k | <= 25 us | 20.8 | 23.7 | 17.7 |
| peak_current | <= 60 nA | 41.2 | 34.3 | 51.8 |
| peak_false | 0 | 0 | 0 | 0 |
| vernier_tap2 | <= 62.5 ns | 44.6 | 55.5 | 35.9 |
| vernier_gap / width / low | > 0 / >= 15 / >= 10 ns | 20.7 / 20.8 / 22.8 | 11.1 / 22.4 / 16.4 | 16.6 / 20.7 / 26.8 |

The held t_E code is printed beside the code of (pi/2) sqrt(L_X x 14.5 nF): 16, 33 and
50 against 18.52, 35.93 and 51.67 at tt_27C for 264, 330 and 396 uH. Input A senses
the inductor voltage, whose zero in the lossy loop comes about three codes early
('Held t_E code against the lossless quarter period').

The planted fault (a v_B tie drawn a tenth of its width) turns vmax_droop from met to
missed, as the faults check requires. Block benches that no row uses were last run
with `signoff sim` at the three corners on the schematic, and the cells have not
changed since.

| Bench | Figure | tt_27C | ss_0C | ff_70C |
|---|---|---|---|---|
| switch | ron_n_ohm / ron_p_ohm | 0.40 / 0.76 | 0.44 / 0.91 | 0.37 / 0.65 |
| driver | dead_time_ns (least of both directions) | 2.10 | 2.40 | 1.97 |
| driver | edge_ns | 1.17 | 1.47 | 1.04 |
| settle | settle_us, with the reference as bias | 128 | 161 | 96 |

The figure below shows one transition of that harvest run at tt_27C (schematic, from
the CI run), made by `scripts/plot_transition.py`: the extract on the left and the
flip on the right, with the settle pause cut out.

![One harvest transition at tt_27C](doc/transition_tt.png)

### Run times

Every whole-circuit run is over its budget. The CI run gave these CPU times for one
thread each, with eight runs at a time on the 8 cores. The analysis is in the note
'Whole-circuit run time' and the attempts in 'Whole-circuit run time, attempts'.

| Bench | Runs | CPU time per run | Budget |
|---|---|---|---|
| harvest | 4 | 1177 s (stopped) to 2097 s | 15 min |
| calibrate | 9 | 576 to 1498 s | 12 min |
| ripple | 3 | 2405 to 3002 s | 25 min |
| startup | 3 | 612 (no first step) to 885 s | 12 min |
| quiescent | 1 | 38 s | 2 min |
| sensor | 3 corners and 20 seeds | about 150 s of wall time each | 2 min |
| peak | 3 | about 420 s of wall time each | 2 min |
| selector, reference, vernier | 3 to 9 | 1 to 107 s of wall time each | 2 min |

## 3. Use

The sign-off command `signoff` is required. It is installed on the build machine and is
not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the main job, the harvest bench on the whole circuit at the typical corner. It
runs 1.0 and 0.5 V pk-pk side by side, takes about 35 minutes and prints
net_power_uw for each:

    make harvest

Run every test, the sign-off of each configuration in signoff/ and print the open items:

    make test

`.ci/run` installs what the tests use and calls `make test`. ngspice 45 with d_cosim,
Icarus Verilog, Yosys and OpenSTA are taken from the machine.
