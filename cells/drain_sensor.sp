*------------------------------------------------------------------------------
* drain_sensor.sp  Auto-zeroed drain sensor
*------------------------------------------------------------------------------
* Junction areas are the kit's computed defaults. SIDE has no load: input B
* takes the drain of the ground switch that is on, because each select switch
* is gated by the other switch node, which sits at v_B in a battery phase.
.subckt drain_sensor PZ SWT SWB EN AZ SELA SIDE STB DEC IBIAS VB VDD VSS

*==============================================================================
* Input B select
*==============================================================================
XNBS   BSEL   SELA   AZ     VDD VSS sg13g2_nor2_1

*==============================================================================
* Auto-zero at v_B level
*==============================================================================
* AZH must fall within a few tens of nanoseconds of AZ, before the short phase
* moves the inputs, so each branch draws about 0.2 uA.
XLA    AZHB   AZ     VSS    VSS sg13_hv_nmos w=0.5u l=0.45u
XLB    AZHB   BIAS2  VB     VB  sg13_hv_pmos w=2u   l=0.5u          $ two tail units
XLC    AZH    AZHB   VSS    VSS sg13_hv_nmos w=0.5u l=0.45u
XLD    AZH    BIAS2  VB     VB  sg13_hv_pmos w=2u   l=0.5u

*==============================================================================
* Bias from the reference
*==============================================================================
* The 10 nA sink alone would need microseconds to pull BIAS1 down from v_B.
* When EN rises, IBIAS charges XCK through XSWI and takes that charge from
* BIAS1, which lands near its final level. BIASN floats up while disabled, so
* N2 starts hard and pulls BIAS2 down at once.
XSWI   BIAS1  EN     IBIAS  VSS sg13_hv_nmos w=0.5u l=0.45u
XCK    IBIAS  VSS    cap_cmim w=3.3u l=3.3u                         $ 16 fF, kick of 0.2 to 0.4 V
XD1    BIAS1  BIAS1  VB     VB  sg13_hv_pmos w=1u   l=2u            $ small gate, settles in 0.3 us
XP1    BIASN  BIAS1  VB     VB  sg13_hv_pmos w=1u   l=2u   m=4      $ 50 nA
XN1    BIASN  BIASN  NFOOT  VSS sg13_hv_nmos w=1u   l=4u            $ long, limits DIBL in the ratio
XN2    BIAS2  BIASN  NFOOT  VSS sg13_hv_nmos w=1u   l=4u   m=4      $ 0.2 uA
XSWN   NFOOT  EN     VSS    VSS sg13_hv_nmos w=1u   l=0.45u         $ cuts the tails at once
XD2    BIAS2  BIAS2  VB     VB  sg13_hv_pmos w=1u   l=0.5u m=2      $ 0.1 uA per unit

* stage tails, 1.9, 1.5 and 1.5 uA at tt
XT1    TAIL1  BIAS2  VB     VB  sg13_hv_pmos w=1u   l=0.5u m=19
XT2    TAIL2  BIAS2  VB     VB  sg13_hv_pmos w=1u   l=0.5u m=15
XT3    TAIL3  BIAS2  VB     VB  sg13_hv_pmos w=1u   l=0.5u m=15

*==============================================================================
* Inputs
*==============================================================================
* input A attenuator, k = 0.11
XCAP   PZ     GP     cap_cmim w=18u   l=18u                         $ 0.49 pF, offset referred to v_PZ falls with k
XCBP   GP     VSS    cap_cmim w=51.5u l=51.5u                       $ 4.0 pF
XCAN   SWT    GN     cap_cmim w=18u   l=18u
XCBN   GN     VSS    cap_cmim w=51.5u l=51.5u
XDN    GN     VSS    VSS    VSS sg13_hv_nmos w=16u  l=0.45u         $ dummy, with XBN matches XBP's junction and leakage
XRP    GP     AZH    VZ     VSS sg13_hv_nmos w=0.5u l=1u            $ gate at v_B, on at VZ near VDD/2
XRN    GN     AZH    VZ     VSS sg13_hv_nmos w=0.5u l=1u

* Zero level. Input A stores its zero at VZ, near half of VDD, so a swing of
* 3.3 V (0.36 V at the attenuator) leaves GP and GN above ground, where no
* NMOS on them conducts. Input B stores its zero at ground, where it reads.
XISA   SELB   SELA   VDD    VSS sg13g2_inv_1
XZF    SELA   SELA   VZ     VSS sg13_hv_nmos w=4u   l=1u            $ pull-up from SELA, charges GP and GN (9 pF) in the auto-zero
XZK    VZ     VZ     VSS    VSS sg13_hv_nmos w=1u   l=4u            $ with XZF sets VZ, 0.3 uA at most
XZD    VZ     SELB   VSS    VSS sg13_hv_nmos w=1u   l=0.45u         $ ground while input B is selected

* input B, on from the battery phase and while disabled
* The BSEL switch on GN ties it to REFB, which sets the late bias.
XXB    SWB    SWT    MID    VSS sg13_hv_nmos w=8u   l=0.45u         $ gate at v_B, low R_on against PZ feed-through
XXT    SWT    SWB    MID    VSS sg13_hv_nmos w=8u   l=0.45u
XBP    MID    BSEL   GP     VSS sg13_hv_nmos w=24u  l=0.45u         $ PZ couples to GP through C_a in input B
XBN    REFB   BSEL   GN     VSS sg13_hv_nmos w=8u   l=0.45u
XMC    MID    SELA   VSS    VSS sg13_hv_nmos w=1u   l=0.45u         $ holds MID at ground under XBP in input A

*==============================================================================
* Preamplifier on v_B
*==============================================================================
* stage 1, output offset stored on C1
XM1P   O1P    GP     TAIL1  VB  sg13_hv_pmos w=20u  l=1u   ng=8     $ weak inversion, gain about 7
XM1N   O1N    GN     TAIL1  VB  sg13_hv_pmos w=20u  l=1u   ng=8     $ 1.4 mV offset, see the bias note
XR1P   O1P    VSS    VSS    rhigh w=0.5u l=110u                     $ 330 kohm
XR1N   O1N    VSS    VSS    rhigh w=0.5u l=110u
XC1P   O1P    I2P    cap_cmim w=10u   l=10u                         $ 0.15 pF, R1*C1 settles within the auto-zero
XC1N   O1N    I2N    cap_cmim w=10u   l=10u

* stage 2, closed on itself during auto-zero
* VL2 lifts the outputs, and so I2, far enough that a full stage 1 swing
* never takes I2 below ground.
XA2P   I2P    AZH    O2P    VSS sg13_hv_nmos w=0.15u l=0.45u        $ minimum, least charge injection
XA2N   I2N    AZH    O2N    VSS sg13_hv_nmos w=0.15u l=0.45u
XM2P   O2P    I2P    TAIL2  VB  sg13_hv_pmos w=2u   l=0.45u ng=2    $ small, light Miller load on stage 1
XM2N   O2N    I2N    TAIL2  VB  sg13_hv_pmos w=2u   l=0.45u ng=2
XR2P   O2P    VL2    VSS    rhigh w=0.5u l=100u
XR2N   O2N    VL2    VSS    rhigh w=0.5u l=100u
XRL2   VL2    VSS    VSS    rhigh w=0.5u l=60u                      $ 0.35 V common-mode lift

* stage 3 and output offset storage at the latch
* The latch inputs are reset to VL3, so the offsets of stages 2 and 3 are
* stored on C3 and only the latch offset is left, divided by the gain.
XM3P   O3P    O2P    TAIL3  VB  sg13_hv_pmos w=2u   l=0.45u ng=2
XM3N   O3N    O2N    TAIL3  VB  sg13_hv_pmos w=2u   l=0.45u ng=2
XR3P   O3P    VL3    VSS    rhigh w=0.5u l=100u
XR3N   O3N    VL3    VSS    rhigh w=0.5u l=100u
XC3P   O3P    LIP    cap_cmim w=14u   l=14u
XC3N   O3N    LIN    cap_cmim w=14u   l=14u
XA3P   LIP    AZH    VL3    VSS sg13_hv_nmos w=0.15u l=0.45u
XA3N   LIN    AZH    VL3    VSS sg13_hv_nmos w=0.15u l=0.45u
XRL3   VL3    REFB   VSS    rhigh w=0.5u l=125u                     $ latch common mode about 0.7 V

* late bias: stage 3 tail current into rppd, about 0.3 mV at tt
* Both track the reference, so REFB is proportional to temperature, as R_on is.
XRB    REFB   VSS    VSS    rppd  w=2u   l=1.15u

*==============================================================================
* StrongARM latch on VDD
*==============================================================================
* NMOS inputs kick the floating latch inputs upward only, where the reset
* switches stay off. The slow cross-coupled pair and the output capacitors
* keep regeneration near 0.3 ns, which trapezoidal runs resolve.
XLT    LTAIL  STB    VSS    VSS sg13_lv_nmos w=1u   l=0.13u
XLIP   LXP    LIP    LTAIL  VSS sg13_lv_nmos w=4u   l=0.4u          $ 4 mV offset, the only one not stored
XLIN   LXN    LIN    LTAIL  VSS sg13_lv_nmos w=4u   l=0.4u
XLNP   LYP    LYN    LXP    VSS sg13_lv_nmos w=1u   l=0.5u
XLNN   LYN    LYP    LXN    VSS sg13_lv_nmos w=1u   l=0.5u
XLPP   LYP    LYN    VDD    VDD sg13_lv_pmos w=0.5u l=0.5u
XLPN   LYN    LYP    VDD    VDD sg13_lv_pmos w=0.5u l=0.5u
XLRP   LYP    STB    VDD    VDD sg13_lv_pmos w=1u   l=0.13u         $ wide reset, never loses the race to the held pair
XLRN   LYN    STB    VDD    VDD sg13_lv_pmos w=1u   l=0.13u
XLXP   LXP    STB    VDD    VDD sg13_lv_pmos w=1u   l=0.13u
XLXN   LXN    STB    VDD    VDD sg13_lv_pmos w=1u   l=0.13u
XLEQ   LYP    STB    LYN    VDD sg13_lv_pmos w=0.5u l=0.13u         $ equalises the outputs during reset
XCYP   LYP    VSS    cap_cmim w=3u    l=3u                          $ 13 fF
XCYN   LYN    VSS    cap_cmim w=3u    l=3u

*==============================================================================
* Decision hold
*==============================================================================
* LYN low sets DEC (input above reference), LYP low clears it.
XHPQ   DEC    DECB   VDD    VDD sg13_lv_pmos w=0.5u l=0.13u
XHNQ   DEC    DECB   VSS    VSS sg13_lv_nmos w=0.3u l=0.5u          $ weak keeper, the set device wins
XHPB   DECB   DEC    VDD    VDD sg13_lv_pmos w=0.5u l=0.13u
XHNB   DECB   DEC    VSS    VSS sg13_lv_nmos w=0.3u l=0.5u
XSQ    DEC    LYN    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u
XSB    DECB   LYP    VDD    VDD sg13_lv_pmos w=0.6u l=0.13u
XCDQ   DEC    VSS    cap_cmim w=2.6u  l=2.6u                        $ 10 fF, no trapezoidal ringing
XCDB   DECB   VSS    cap_cmim w=2.6u  l=2.6u

.ends drain_sensor
