* cosim_map.sp  XSPICE node order against d_cosim vector bits
*------------------------------------------------------------------------------
* Run from the repository root after the rtl target. The probe copies din onto
* dout[8:0] and holds dout[22] high. Output node j is weighted 2^j. With the
* first listed node as the MSB of each vector, slot s reads 2^(14+s) + 1 and
* the idle sum is 1. libvvp hosts one simulation per process, so the
* controller itself is checked in cosim_ctrl.sp.
*------------------------------------------------------------------------------

.model probe d_cosim simulation="ivlng" sim_args=["build/rtl/cosim_probe.vvp"]
.model adc   adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model dac   dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

* ==============================================================================
* Inputs, one node high per 10 ns slot
* ==============================================================================

vin0 a0 0 pwl(0 0 1n 0 1.01n 1 10n 1 10.01n 0)
vin1 a1 0 pwl(0 0 11n 0 11.01n 1 20n 1 20.01n 0)
vin2 a2 0 pwl(0 0 21n 0 21.01n 1 30n 1 30.01n 0)
vin3 a3 0 pwl(0 0 31n 0 31.01n 1 40n 1 40.01n 0)
vin4 a4 0 pwl(0 0 41n 0 41.01n 1 50n 1 50.01n 0)
vin5 a5 0 pwl(0 0 51n 0 51.01n 1 60n 1 60.01n 0)
vin6 a6 0 pwl(0 0 61n 0 61.01n 1 70n 1 70.01n 0)
vin7 a7 0 pwl(0 0 71n 0 71.01n 1 80n 1 80.01n 0)
vin8 a8 0 pwl(0 0 81n 0 81.01n 1 90n 1 90.01n 0)

ain [a0 a1 a2 a3 a4 a5 a6 a7 a8] [d0 d1 d2 d3 d4 d5 d6 d7 d8] adc

* ==============================================================================
* Probe
* ==============================================================================

aprobe [d0 d1 d2 d3 d4 d5 d6 d7 d8]
+ [p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22]
+ probe
aout [p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22] dac

bprobe sum 0 v = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5)
+ + 64*v(q6) + 128*v(q7) + 256*v(q8) + 512*v(q9) + 1024*v(q10) + 2048*v(q11)
+ + 4096*v(q12) + 8192*v(q13) + 16384*v(q14) + 32768*v(q15) + 65536*v(q16)
+ + 131072*v(q17) + 262144*v(q18) + 524288*v(q19) + 1048576*v(q20)
+ + 2097152*v(q21) + 4194304*v(q22)
rprobe sum 0 1meg

.control
set num_threads=1
tran 0.1n 100n
let errors = 0
let slot = 0
while slot < 9
  let at = slot * 10n + 6n
  let want = 2^(14 + slot) + 1
  let got = sum[0]
  meas tran got find v(sum) at=$&at
  if abs(got - want) > 0.01
    let errors = errors + 1
    echo "slot $&slot: sum $&got, want $&want"
  end
  let slot = slot + 1
end
meas tran idle find v(sum) at=95n
if abs(idle - 1) > 0.01
  let errors = errors + 1
  echo "idle: sum $&idle"
end
echo "cosim_map_errors = $&errors"
.endc

.end
