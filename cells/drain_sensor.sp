*------------------------------------------------------------------------------
* drain_sensor.sp  Auto-zeroed drain sensor
*------------------------------------------------------------------------------
.subckt drain_sensor PZ SWT SWB EN AZ SELA SIDE STB DEC IBIAS VB VDD VSS

*==============================================================================
* Control logic
*==============================================================================
XIEN   ENB      EN                       VDD VSS sg13g2_inv_1
XIAZ   AZB      AZ                       VDD VSS sg13g2_inv_1
XISD   SIDEB    SIDE                     VDD VSS sg13g2_inv_1
XNGND  SEL_GND  SELA ENB                 VDD VSS sg13g2_nor2_1
XNBOT  SEL_BOT  SELA ENB SIDE            VDD VSS sg13g2_nor3_1
XNTOP  SEL_TOP  SELA ENB SIDEB           VDD VSS sg13g2_nor3_1
XNBIA  BIAS_ON  SELA ENB AZ              VDD VSS sg13g2_nor3_1
XIBIA  BIAS_OFF BIAS_ON                  VDD VSS sg13g2_inv_1

* EN and AZ at v_B level
XMEN1  ENH_B  EN    VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMEN2  ENH    ENB   VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMEP1  ENH_B  ENH   VB  VB  sg13_hv_pmos w=0.3u l=1u    as=0.1p  ad=0.1p  ps=1.3u pd=1.3u $ weak, the NMOS wins at 1.08 V
XMEP2  ENH    ENH_B VB  VB  sg13_hv_pmos w=0.3u l=1u    as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMAN1  AZH_B  AZ    VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMAN2  AZH    AZB   VSS VSS sg13_hv_nmos w=1u   l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMAP1  AZH_B  AZH   VB  VB  sg13_hv_pmos w=0.3u l=1u    as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMAP2  AZH    AZH_B VB  VB  sg13_hv_pmos w=0.3u l=1u    as=0.1p  ad=0.1p  ps=1.3u pd=1.3u

*==============================================================================
* Bias: constant-gm beta multiplier
*==============================================================================
* Weak-inversion core, I0 = n*UT*ln(8)/RB, about 0.5 uA. The stage loads are the
* same rhigh, so each gain I*RL/(n*UT) holds over process and temperature.
XMBPA  BIAS_N BIAS_P VB     VB  sg13_hv_pmos w=4u  l=1u    as=1.4p  ad=1.4p  ps=8.7u pd=8.7u $ unit mirror
XMBPB  BIAS_P BIAS_P VB     VB  sg13_hv_pmos w=4u  l=1u    as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
XMBNA  BIAS_N BIAS_N VSS    VSS sg13_hv_nmos w=20u l=0.5u  as=6.8p  ad=6.8p  ps=41u  pd=41u  $ weak inversion at 0.5 uA
XMBNB  BIAS_P BIAS_N BIAS_R VSS sg13_hv_nmos w=20u l=0.5u  as=6.8p  ad=6.8p  ps=41u  pd=41u  m=8 $ K = 8
XRB    BIAS_R VSS    VSS    rhigh w=0.5u l=55u                                          $ 150 kohm
XMBEN  IBIAS  EN     BIAS_P VSS sg13_hv_nmos w=1u  l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ reference current helps the start
XMBOF  BIAS_P ENH    VB     VB  sg13_hv_pmos w=1u  l=0.4u  as=0.34p ad=0.34p ps=2.7u pd=2.7u $ holds every tail off
XMBNF  BIAS_N ENB    VSS    VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMCB   VB     BIAS_P VB     VB  sg13_hv_pmos w=8u  l=8u    as=2.7p  ad=2.7p  ps=17u  pd=17u  $ gate as 0.3 pF bypass, tails follow v_B ripple

* start-up
* The rising ENH kicks SU high, and SU pulls BIAS_P down until the core runs
* and XMSN discharges it. Nothing draws current once the core has started.
XCSU   ENH    SU     cap_cmim w=6u l=6u                                                $ 0.05 pF
XMSN   SU     BIAS_N VSS    VSS sg13_hv_nmos w=4u   l=0.5u  as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
XMSR   SU     ENB    VSS    VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMSU   BIAS_P SU     VSS    VSS sg13_hv_nmos w=0.5u l=1u    as=0.17p ad=0.17p ps=1.7u pd=1.7u $ weak, limits the start overshoot

* stage 3 reset level
XMVP   RESET  BIAS_P VB     VB  sg13_hv_pmos w=4u  l=1u    as=1.4p  ad=1.4p  ps=8.7u pd=8.7u $ 0.5 uA
XMVN   RESET  RESET  VSS    VSS sg13_hv_nmos w=5u  l=0.5u  as=1.7p  ad=1.7p  ps=11u  pd=11u

*==============================================================================
* Input switches and input A attenuator
*==============================================================================
* Both attenuator nodes reset to ground while AZ is high, when PZ equals SWT.
* k = 0.05 keeps them within -0.17 to +0.33 V over the PZ and SWT ranges.
XCAP   PZ      SENSE_P cap_cmim w=12u l=12u                                            $ 0.22 pF
XCBP   SENSE_P VSS     cap_cmim w=50u l=53u                                            $ 4.0 pF
XCAN   SWT     SENSE_N cap_cmim w=12u l=12u
XCBN   SENSE_N VSS     cap_cmim w=50u l=53u
XMSB   SWB     SEL_BOT SENSE_P VSS sg13_hv_nmos w=8u l=0.45u as=2.7p  ad=2.7p  ps=17u  pd=17u  $ low Ron keeps PZ feed-through small
XMST   SWT     SEL_TOP SENSE_P VSS sg13_hv_nmos w=8u l=0.45u as=2.7p  ad=2.7p  ps=17u  pd=17u
XMSG   SENSE_N SEL_GND VSS     VSS sg13_hv_nmos w=8u l=0.45u as=2.7p  ad=2.7p  ps=17u  pd=17u
XMDN   SENSE_N VSS     VSS     VSS sg13_hv_nmos w=8u l=0.45u as=2.7p  ad=2.7p  ps=17u  pd=17u  $ dummy, matches the second switch on SENSE_P
XMRP   SENSE_P AZH     VSS     VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMRN   SENSE_N AZH     VSS     VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.7u pd=2.7u

*==============================================================================
* Preamplifier on v_B, three PMOS stages
*==============================================================================
* stage 1, body at v_B for headroom with the inputs near ground
XMT1   TAIL1   BIAS_P  VB     VB    sg13_hv_pmos w=4u  l=1u   as=1.4p  ad=1.4p  ps=8.7u pd=8.7u m=3 $ 1.5 uA
XM1P   OUT1_P  SENSE_P TAIL1  VB    sg13_hv_pmos w=20u l=0.5u as=6.8p  ad=6.8p  ps=41u  pd=41u  $ weak inversion, small drain for speed
XM1N   OUT1_N  SENSE_N TAIL1  VB    sg13_hv_pmos w=20u l=0.5u as=6.8p  ad=6.8p  ps=41u  pd=41u
XR1P   OUT1_P  VSS     VSS    rhigh w=0.5u l=245u                                         $ 670 kohm, 0.5 V, gain about 13
XR1N   OUT1_N  VSS     VSS    rhigh w=0.5u l=245u

* late bias for input B
* Moves a sink of about 1% of the stage current from OUT1_P to OUT1_N when AZ
* falls, so input B trips about 0.3 mV above ground. The long device runs
* stronger than its W/L says, so its length was set in simulation.
XMBI   BIAS_SINK BIAS_N   VSS    VSS sg13_hv_nmos w=0.5u l=10.7u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ sets the late bias
XMBIP  BIAS_SINK BIAS_OFF OUT1_P VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBIN  BIAS_SINK BIAS_ON  OUT1_N VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.7u pd=1.7u

* output offset storage
* Stage 2 is diode-connected while AZ is high, so it stores its own offset and
* sets its input common mode. Stage 3 inputs reset to RESET, about 0.5 V, so
* they stay above ground through a full stage 2 swing; a negative island leaks
* through its reset switch and shifts the trip point.
XC1P   OUT1_P  IN2_P   cap_cmim w=10u l=10u                                            $ 0.15 pF
XC1N   OUT1_N  IN2_N   cap_cmim w=10u l=10u
XMR2P  IN2_P   AZH     OUT2_P VSS   sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMR2N  IN2_N   AZH     OUT2_N VSS   sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* stage 2
XMT2   TAIL2   BIAS_P  VB     VB    sg13_hv_pmos w=4u  l=1u   as=1.4p  ad=1.4p  ps=8.7u pd=8.7u m=3
XM2P   OUT2_P  IN2_P   TAIL2  TAIL2 sg13_hv_pmos w=10u l=0.5u as=3.4p  ad=3.4p  ps=21u  pd=21u  $ offset stored, small is fine
XM2N   OUT2_N  IN2_N   TAIL2  TAIL2 sg13_hv_pmos w=10u l=0.5u as=3.4p  ad=3.4p  ps=21u  pd=21u
XR2P   OUT2_P  VSS     VSS    rhigh w=0.5u l=294u                                         $ 800 kohm, 0.6 V, gain about 15
XR2N   OUT2_N  VSS     VSS    rhigh w=0.5u l=294u

XC2P   OUT2_P  IN3_P   cap_cmim w=10u l=10u
XC2N   OUT2_N  IN3_N   cap_cmim w=10u l=10u
XMR3P  IN3_P   AZH     RESET  VSS   sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMR3N  IN3_N   AZH     RESET  VSS   sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* stage 3
* A buffer that keeps the latch kickback off the floating nodes.
XMT3   TAIL3   BIAS_P  VB     VB    sg13_hv_pmos w=4u  l=1u   as=1.4p  ad=1.4p  ps=8.7u pd=8.7u m=2
XM3P   OUT3_P  IN3_P   TAIL3  TAIL3 sg13_hv_pmos w=8u  l=1u   as=2.7p  ad=2.7p  ps=17u  pd=17u
XM3N   OUT3_N  IN3_N   TAIL3  TAIL3 sg13_hv_pmos w=8u  l=1u   as=2.7p  ad=2.7p  ps=17u  pd=17u
* Diode loads, not rhigh, and no lower latch common mode: with a resistor
* load, lv diodes or wider hv diodes, a quarter of the mismatch seeds stalled
* ngspice with 'timestep too small' at a strobe edge. These diodes leave the
* latch slow at 1.08 V and 0 C.
XMD3P  OUT3_P  OUT3_P  VSS    VSS   sg13_hv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u $ gain about 1
XMD3N  OUT3_N  OUT3_N  VSS    VSS   sg13_hv_nmos w=2u  l=1u   as=0.68p ad=0.68p ps=4.7u pd=4.7u
XC3P   OUT3_P  VSS     cap_cmim w=6u l=6u                                             $ 0.05 pF, absorbs the latch kickback
XC3N   OUT3_N  VSS     cap_cmim w=6u l=6u

*==============================================================================
* StrongARM latch on VDD, PMOS input
*==============================================================================
XISTB  STBB    STB EN AZB               VDD VSS sg13g2_nand3_1
XMLT   LTAIL   STBB    VDD     VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMLIP  LX_P    OUT3_P  LTAIL   VDD sg13_lv_pmos w=1u   l=0.26u as=0.34p ad=0.34p ps=2.7u pd=2.7u $ small, less kickback
XMLIN  LX_N    OUT3_N  LTAIL   VDD sg13_lv_pmos w=1u   l=0.26u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMLCP  LY_P    LY_N    LX_P    VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMLCN  LY_N    LY_P    LX_N    VDD sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMLNP  LY_P    LY_N    VSS     VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMLNN  LY_N    LY_P    VSS     VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMLRP  LY_P    STBB    VSS     VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMLRN  LY_N    STBB    VSS     VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMLXP  LX_P    STBB    VSS     VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMLXN  LX_N    STBB    VSS     VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p  ad=0.1p  ps=1.3u pd=1.3u

* hold between strobes
XNSR1  Q       LY_N    QB               VDD VSS sg13g2_nor2_1
XNSR2  QB      LY_P    Q                VDD VSS sg13g2_nor2_1
XBDEC  DEC     Q                        VDD VSS sg13g2_buf_1

.ends drain_sensor
