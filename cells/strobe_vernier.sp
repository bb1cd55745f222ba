*------------------------------------------------------------------------------
* strobe_vernier.sp  Sensor strobe vernier, thirds of a clock
*------------------------------------------------------------------------------
* Each tap is three inverting RC stages of a ninth of a clock. A single RC of
* 20.8 ns would not finish its swing within the 31 ns clock phase and narrows
* the first strobe until it is lost; alternate stages cancel each other's
* threshold error.
.subckt strobe_vernier CLK EN TAP1 TAP0 OUT VDD VSS

*==============================================================================
* Gate and tap decode
*==============================================================================
XNCK   GATED_B  CLK EN                       VDD VSS sg13g2_nand2_1
XNBY1  BYPASS1  TAP1 TAP0                    VDD VSS sg13g2_nor2_1
XIBY1  BYPASS1B BYPASS1                      VDD VSS sg13g2_inv_1
XIBY2  BYPASS2  TAP1                         VDD VSS sg13g2_inv_1

*==============================================================================
* First tap
*==============================================================================
XMDP1  DRIVE1   GATED_B  VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u       $ drives the RC and receives the previous ramp
XMDN1  DRIVE1   GATED_B  VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES1  DRIVE1   RAMP1    VSS      rppd w=0.5u l=128u                                                     $ 67 kohm, rppd for its tight spread
XCAP1  RAMP1    VSS               cap_cmim w=9.6u l=9.6u                                                 $ 0.14 pF, t50 about 7 ns
XMBN1  DRIVE1   BYPASS1  RAMP1    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u     $ bypass
XMBP1  DRIVE1   BYPASS1B RAMP1    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

XMDP2  DRIVE2   RAMP1    VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMDN2  DRIVE2   RAMP1    VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES2  DRIVE2   RAMP2    VSS      rppd w=0.5u l=128u
XCAP2  RAMP2    VSS               cap_cmim w=9.6u l=9.6u
XMBN2  DRIVE2   BYPASS1  RAMP2    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBP2  DRIVE2   BYPASS1B RAMP2    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

XMDP3  DRIVE3   RAMP2    VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMDN3  DRIVE3   RAMP2    VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES3  DRIVE3   RAMP3    VSS      rppd w=0.5u l=128u
XCAP3  RAMP3    VSS               cap_cmim w=9.6u l=9.6u
XMBN3  DRIVE3   BYPASS1  RAMP3    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBP3  DRIVE3   BYPASS1B RAMP3    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

*==============================================================================
* Second tap
*==============================================================================
XMDP4  DRIVE4   RAMP3    VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMDN4  DRIVE4   RAMP3    VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES4  DRIVE4   RAMP4    VSS      rppd w=0.5u l=151u                                                     $ 79 kohm, longer because the first tap's bypass delay counts in it
XCAP4  RAMP4    VSS               cap_cmim w=9.6u l=9.6u
XMBN4  DRIVE4   BYPASS2  RAMP4    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBP4  DRIVE4   TAP1     RAMP4    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

XMDP5  DRIVE5   RAMP4    VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMDN5  DRIVE5   RAMP4    VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES5  DRIVE5   RAMP5    VSS      rppd w=0.5u l=151u
XCAP5  RAMP5    VSS               cap_cmim w=9.6u l=9.6u
XMBN5  DRIVE5   BYPASS2  RAMP5    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBP5  DRIVE5   TAP1     RAMP5    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

XMDP6  DRIVE6   RAMP5    VDD      VDD  sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMDN6  DRIVE6   RAMP5    VSS      VSS  sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XRES6  DRIVE6   RAMP6    VSS      rppd w=0.5u l=151u
XCAP6  RAMP6    VSS               cap_cmim w=9.6u l=9.6u
XMBN6  DRIVE6   BYPASS2  RAMP6    VSS  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XMBP6  DRIVE6   TAP1     RAMP6    VDD  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.7u pd=1.7u

*==============================================================================
* Output
*==============================================================================
XMOP   RESTORED RAMP6    VDD      VDD sg13_lv_pmos w=1u   l=0.25u as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMON   RESTORED RAMP6    VSS      VSS sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.7u pd=1.7u
XBOUT  OUT      RESTORED                     VDD VSS sg13g2_buf_1

.ends strobe_vernier
