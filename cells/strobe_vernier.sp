*------------------------------------------------------------------------------
* strobe_vernier.sp  Sensor strobe vernier, thirds of a clock
*------------------------------------------------------------------------------
.subckt strobe_vernier CLK EN TAP1 TAP0 OUT VDD VSS

*==============================================================================
* Hold stage
*==============================================================================
* HOLD falls while CLK and EN are both high and rises slowly after either
* falls, which keeps a delayed strobe high past CLK's fall. The tap 2 strobe
* rises after CLK has fallen, so at tap 2 the hold outlasts the low phase, and
* with EN held high the strobe rises once and stays high. The controller asks
* for tap 2 only for single calibration strobes.
XMHC   HOLD_TOP  CLK   VDD       VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.095p ps=1.68u pd=0.88u $ 3.8 kohm, small against the hold resistors; drain shared with XMHE
XMHE   HOLD_TOP  EN    VDD       VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p  ad=0.095p ps=1.68u pd=0.88u
XMHT   HOLD_TOP  TAP1  HOLD_MID  VDD sg13_lv_pmos w=0.5u l=0.13u                                         $ shorts XRHB at taps 0 and 1; its source sits at VDD, so it conducts fully
XRHB   HOLD_TOP  HOLD_MID  VSS   rppd w=0.5u l=438u                                                      $ 223 kohm, keeps the tap 2 strobe over 20 ns wide
XRHA   HOLD_MID  HOLD      VSS   rppd w=0.5u l=166u                                                      $ 84 kohm, 7 to 18 ns of hold, which must end inside the low phase
XMNC   HOLD      CLK   HOLD_FOOT VSS sg13_lv_nmos w=2u   l=0.13u as=0.38p  ad=0.68p  ps=2.38u pd=4.68u $ drops HOLD in about 1 ns, so a strobe from idle matches a steady one
XMNE   HOLD_FOOT EN    VSS       VSS sg13_lv_nmos w=2u   l=0.13u as=0.68p  ad=0.38p  ps=4.68u pd=2.38u $ HOLD_FOOT is shared diffusion
XCH    HOLD      VSS   cap_cmim  w=11.5u l=11.5u                                                         $ 0.2 pF

*==============================================================================
* Delay stage
*==============================================================================
* RAMP rises through XRD into the tap capacitors and is read by the buffer at
* about half of VDD. The capacitor switches go to VSS, so the tap code must
* change only while RAMP is low, or an opened capacitor keeps its charge.
XMDP   DELAY_TOP HOLD  VDD       VDD sg13_lv_pmos w=0.5u l=0.13u                                         $ 3.8 kohm, 3 percent of XRD
XRD    DELAY_TOP RAMP  VSS       rppd w=0.5u l=279u                                                      $ 142 kohm, one 20.8 ns step with 0.2 pF; caps the crowbar current at 10 uA
XMDN   RAMP      HOLD  VSS       VSS sg13_lv_nmos w=2u   l=0.13u                                         $ empties 0.6 pF within a few ns, so the strobe end hardly depends on the tap

* tap capacitors
XCU    RAMP      UNIT_BOTTOM     cap_cmim w=11.5u l=11.5u                                                $ 0.2 pF, first step
XMSU   UNIT_BOTTOM   TAP0  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u                                         $ 1.6 kohm, 0.3 ns against a 28 ns ramp
XCD1   RAMP      DOUBLE_BOTTOM   cap_cmim w=11.5u l=11.5u                                                $ two unit capacitors, so both steps match
XCD2   RAMP      DOUBLE_BOTTOM   cap_cmim w=11.5u l=11.5u
XMSD   DOUBLE_BOTTOM TAP1  VSS   VSS sg13_lv_nmos w=0.5u l=0.13u                                         $ 1.6 kohm, 0.6 ns against a 57 ns ramp

*==============================================================================
* Output
*==============================================================================
XBUF   OUT       RAMP  VDD       VSS sg13g2_buf_1                                                        $ squares the ramp for the sensor's latch

.ends strobe_vernier
