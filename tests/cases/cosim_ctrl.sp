* cosim_ctrl.sp  Controller through d_cosim, reset, hold-off and wake
*------------------------------------------------------------------------------
* Run from the repository root after the rtl target. Nodes are listed in the
* controller's port order, and output node j is weighted 2^j in the sum that
* is compared with the expected states.
*------------------------------------------------------------------------------

.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/varlift_cosim.vvp"]
.model adc  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

* ==============================================================================
* Stimulus
* ==============================================================================

vclk   clk   0 pulse(0 1.2 31.25n 0.1n 0.1n 31.15n 62.5n)
vrst   rst   0 pwl(0 0 100n 0 100.1n 1.2)
vpre   pre   0 0
vpeak  peak  0 pwl(0 0 3u 0 3.001u 1.2)
vdec   dec   0 0
vdone  done  0 pwl(0 0 1u 0 1.001u 1.2)

ain [clk rst pre pre pre peak dec done] [d0 d1 d2 d3 d4 d5 d6 d7] adc

* ==============================================================================
* Controller
* ==============================================================================

actrl [d0 d1 d2 d3 d4 d5 d6 d7]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21]
+ ctrl
aout [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21]
+ [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21] dac

bstate state 0 v = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5)
+ + 64*v(s6) + 128*v(s7) + 256*v(s8) + 512*v(s9) + 1024*v(s10) + 2048*v(s11)
+ + 4096*v(s12) + 8192*v(s13) + 16384*v(s14) + 32768*v(s15) + 65536*v(s16)
+ + 131072*v(s17) + 262144*v(s18) + 524288*v(s19) + 1048576*v(s20)
+ + 2097152*v(s21)
rstate state 0 1meg

* Expected states
*   under reset          gb_on, clk_req, blank                       8226
*   hold-off, idle       gb_on, blank, settle_start                 24578
*   armed, idle          gb_on                                          2
*   auto-zero, trial 32  gb_on, clk_req, sen_en, sen_az, sen_sela,
*                        tap = 2 (tap1), blank                      10722

.control
set num_threads=1
tran 1n 4u
let errors = 0
meas tran reset find v(state) at=50n
if abs(reset - 8226) > 0.01
  let errors = errors + 1
  echo "under reset: $&reset, want 8226"
end
meas tran hold find v(state) at=900n
if abs(hold - 24578) > 0.01
  let errors = errors + 1
  echo "hold-off: $&hold, want 24578"
end
meas tran armed find v(state) at=2.5u
if abs(armed - 2) > 0.01
  let errors = errors + 1
  echo "armed: $&armed, want 2"
end
meas tran zero find v(state) at=3.5u
if abs(zero - 10722) > 0.01
  let errors = errors + 1
  echo "auto-zero: $&zero, want 10722"
end
echo "cosim_ctrl_errors = $&errors"
.endc

.end
