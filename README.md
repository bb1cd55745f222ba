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
| varlift | cells/varlift.sp | top cell with the ports below |
| varlift_ctrl | rtl/varlift_ctrl.sv | sequencer, calibration, clock request |

## 2. Results

RESULTS_TABLE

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
