* cosim_ctrl.sp  Controller through d_cosim, reset, arming and wake
*------------------------------------------------------------------------------
* Run from the repository root after the rtl target. Nodes are listed in the
* controller's port order, and output node j is weighted 2^j in the sum that
* is compared with the expected states. DONE is driven as the settle timer
* would answer each start, and the first PEAK after the release is skipped.
*------------------------------------------------------------------------------

.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/varlift_cosim.vvp"]
.model adc  adc_bridge(in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p)
.model dac  dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p)

* ==============================================================================
* Stimulus
* ==============================================================================

vclk   clk   0 pulse(0 1.2 31.25n 0.1n 0.1n 31.15n 62.5n)
vrst   rst   0 pwl(0 0 100n 0 100.1n 1.2)
vbias  bias  0 pwl(0 1.2 6.8u 1.2 6.801u 0 7.2u 0 7.201u 1.2)
vpre   pre   0 0
vpeak  peak  0 pwl(0 0 3u 0 3.001u 1.2 3.5u 1.2 3.501u 0 6u 0 6.001u 1.2)
vdec   dec   0 0
vdone  done  0 pwl(0 0 1u 0 1.001u 1.2 1.4u 1.2 1.401u 0
+                  2u 0 2.001u 1.2 2.4u 1.2 2.401u 0
+                  4u 0 4.001u 1.2 4.4u 1.2 4.401u 0
+                  5u 0 5.001u 1.2 5.4u 1.2 5.401u 0)

ain [clk rst bias pre pre pre peak dec done] [d0 d1 d2 d3 d4 d5 d6 d7 d8] adc

* ==============================================================================
* Controller
* ==============================================================================

actrl [d0 d1 d2 d3 d4 d5 d6 d7 d8]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22]
+ ctrl
aout [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22]
+ [s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22] dac

bstate state 0 v = v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4) + 32*v(s5)
+ + 64*v(s6) + 128*v(s7) + 256*v(s8) + 512*v(s9) + 1024*v(s10) + 2048*v(s11)
+ + 4096*v(s12) + 8192*v(s13) + 16384*v(s14) + 32768*v(s15) + 65536*v(s16)
+ + 131072*v(s17) + 262144*v(s18) + 524288*v(s19) + 1048576*v(s20)
+ + 2097152*v(s21) + 4194304*v(s22)
rstate state 0 1meg

* Expected states
*   under reset          gt_on, gb_on, blank                         8195
*   hold-off, idle       gb_on, blank, settle_start                 24578
*   arming wait          gb_on, settle_start, settle_short          49154
*   armed, idle          gb_on                                          2
*   first peak skipped   hold-off again                             24578
*   auto-zero, trial 32  gb_on, clk_req, sen_en, sen_az, sen_sela,
*                        tap = 2 (tap1), blank                      10722
*   BIAS_OK low          as under reset                              8195
*   after BIAS_OK        hold-off                                   24578

.control
set num_threads=1
tran 1n 8u
let errors = 0
compose at     values 50n  0.9u  1.9u  2.7u 3.7u  6.6u  7.0u 7.8u
compose expect values 8195 24578 49154 2    24578 10722 8195 24578
let i = 0
while i < length(at)
  let when = at[i]
  let want = expect[i]
  meas tran got find v(state) at=$&when
  if abs(got - want) > 0.01
    let errors = errors + 1
    echo "at $&when: state $&got, want $&want"
  end
  let i = i + 1
end
echo "cosim_ctrl_errors = $&errors"
.endc

.end
