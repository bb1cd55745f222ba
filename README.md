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
| peak_detector | cells/peak_detector.sp | MIM differentiator and auto-zeroed comparator with hysteresis |
| drain_sensor | cells/drain_sensor.sp | auto-zeroed PMOS preamplifier and StrongARM latch, inputs A and B |
| reference | cells/reference.sp | beta multiplier with start-up, about 12 nA per output |
| settle_timer | cells/settle_timer.sp | 128 us from the reference current into a MIM capacitor |
| strobe_vernier | cells/strobe_vernier.sp | sensor strobe at 0, 1/3 and 2/3 of a clock |
| clock_gate | cells/clock_gate.sp | kit NAND2 and inverter at the CLK pin |
| varlift | cells/varlift.sp | top cell: SWT, SWB, PZ, VB, VDD, VSS, CLK, CLK_REQ, RST_N, PRECHARGE[2:0], TE_CODE[5:0], READY |
| varlift_ctrl | rtl/varlift_ctrl.sv | sequencer, calibration, clock request |

## 2. Results

The figures below come from `.ci/run` on a clean clone of this repository, which took
1029 s of wall time on 8 cores, most of it in `signoff run signoff/varlift.toml` (the
whole configuration, three corners, schematic netlists with estimated wire loads; no
layout is extracted yet). Every row that failed in that run stands in
signoff/pending with its reason, so the run ends in SIGNOFF OPEN, and nothing is
signed off.

| Row | Figure | Limit | Result | Source |
|---|---|---|---|---|
| function_tt | harvest.net_power_uw, tt_27C | >= 2.0 uW | not measured: the run exceeds its 10-minute budget | schematic |
| net_power | harvest.net_power_uw, ss_0C / ff_70C | >= 2.0 uW | -0.23 / -0.81 uW, no peak trip in 52 ms | schematic |
| vmax_droop | selector.droop_mv | <= 100 mV | 76 to 87 mV over three corners, met | schematic |
| reference_start | reference.start_us | <= 500 us | 0 to 6.6 us over three ramps and three corners, met | schematic |
| quiescent | quiescent.power_uw, tt_27C | <= 1.0 uW | 0.20 uW (controller leakage of 0.07 uW is an OpenSTA estimate), met | schematic |
| sensor_trip | sensor.trip_ma, 20 seeds, 3 sigma | 0 to 2 mA | 0.03 to 1.82 mA, met | schematic |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0 and 0, met | RTL in Icarus |
| residual, ready, ripple_* | calibrate, startup, ripple | see the limits file | not measured: runs exceed their 5-minute budget or stop in ngspice | schematic |
| residual_offset, model_power | model | see the limits file | the Python model is not built | model |
| flow_* | flow | see the limits file | the OpenROAD flow is not built | flow |

The planted fault (a v_B tie drawn a tenth of its width) turns vmax_droop from met to
missed, as the faults check requires. Block benches outside the limits file, run with
`signoff sim` at the three corners on the schematic, give these figures.

| Bench | Figure | tt_27C | ss_0C | ff_70C |
|---|---|---|---|---|
| switch | ron_n_ohm / ron_p_ohm | 0.40 / 0.76 | 0.44 / 0.91 | 0.37 / 0.65 |
| driver | dead_time_ns (least of both directions) | 2.10 | 2.40 | 1.97 |
| driver | edge_ns | 1.17 | 1.47 | 1.04 |
| settle | settle_us, with the reference as bias | 128 | 161 | 96 |
| sensor | decision_ns | 1.5 | 31.3 | 0.7 |

The open items, with their reasons, are in signoff/pending. The whole-circuit runs are
the main gap: one transition costs one to two minutes of CPU, and the peak detector
does not trip in the whole circuit at ss_0C and ff_70C.

## 3. Use

The sign-off command `signoff` is required. It is installed on the build machine and is
not part of this repository. Only a run whose last line reads SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failing item is listed in signoff/pending.

Run the main job, the harvest bench on the whole circuit at the typical corner:

    make harvest

Run every test, the sign-off of each configuration in signoff/ and print the open items:

    make test

`.ci/run` installs what the tests use and calls `make test`. ngspice 45 with d_cosim,
Icarus Verilog, Yosys and OpenSTA are taken from the machine.
