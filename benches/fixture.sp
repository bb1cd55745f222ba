*------------------------------------------------------------------------------
* fixture.sp  Whole-circuit bench fixture
*------------------------------------------------------------------------------
* Expects .param dvoc fvib lx code, and ideal sources at VBSRC, VDDSRC, RSTS
* and FREE from the testbench.

* ==============================================================================
* Transducer and inductor
* ==============================================================================

.param cfast = 14.5n  rfast = 9.5  cslow = 2.3n  rslow = 20k
.param ipk   = {dvoc*3.14159265*fvib*(cfast + cslow)}

IPZ   SWB   PZ    sin(0 {ipk} {fvib})
RFAST PZ    NFAST {rfast}
CFAST NFAST SWB   {cfast}
RSLOW PZ    NSLOW {rslow}
CSLOW NSLOW SWB   {cslow}

* The transducer starts discharged. Left to the operating point, every switch
* node sits at v_B through leakage, and the first ground switch to close then
* dumps 17 nF into ground within nanoseconds.
.ic v(PZ)=0 v(SWT)=0 v(SWB)=0 v(NFAST)=0 v(NSLOW)=0

LX    PZ    LXM   {lx}
VIL   LXM   LXI   0
RLX   LXI   SWT   1.6

* ==============================================================================
* Supplies
* ==============================================================================

* storage rail: 2 nH and 0.2 ohm of wiring into 100 nF of decoupling
LVB   VBSRC VBL   2n
RVB   VBL   VB    0.2
CVB   VB    VBC   100n
RVBC  VBC   0     0.1

* logic rail
RVDD  VDDSRC VDD  1
CVDD  VDD   0     10n

* ==============================================================================
* Clock, reset and pins
* ==============================================================================

* The system starts CLK low about 100 ns after CLK_REQ and stops it low.
* FREE high runs it freely.
AREQ  [CLK_REQ FREE] [DREQ DFREE] clk_adc
ADLY  DREQ  DREQD clk_latency
AOR   [DREQD DFREE] DRUN clk_or
AAND  [DRUN DNCK] DCK clk_and
AINV  DCK   DNCK  clk_half
ADAC  [DCK] [CLKS] clk_dac
RCLK  CLKS  CLK   50
.model clk_adc     adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p
.model clk_latency d_buffer   rise_delay=100n fall_delay=1n
.model clk_or      d_or       rise_delay=10p fall_delay=10p
.model clk_and     d_and      rise_delay=10p fall_delay=10p
.model clk_half    d_inverter rise_delay=31.24n fall_delay=31.24n
.model clk_dac     dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* reset
RRST  RSTS  RST_N 1k

* static pre-charge code
VPC2  PCS2  0     {vdd*floor(code/4)}
VPC1  PCS1  0     {vdd*(floor(code/2) - 2*floor(code/4))}
VPC0  PCS0  0     {vdd*(code - 2*floor(code/2))}
RPC2  PCS2  PC2   1k
RPC1  PCS1  PC1   1k
RPC0  PCS0  PC0   1k

* ==============================================================================
* Switch threshold replicas
* ==============================================================================

* One copy of each switch cell at |v_DS| = 0.1 V, its gate ramped while the
* run powers up, where the time steps are short. The event figures take their
* threshold crossings (100 nA x W/L) from these, at the corner of the run.
VRPN  RPND  0     0.1
VRNG  RPNG  0     pwl(0 0 0.5u 1.5)
XRPN  RPND  RPNG  0    switch_n
VRPS  RPPS  0     {vb}
VRPP  RPPS  RPPX  0
VRPD  RPPD  0     {vb - 0.1}
VRPG  RPPG  0     pwl(0 {vb} 0.5u {vb - 1.5})
XRPP  RPPD  RPPG  RPPX RPPX switch_p

* L_X of the run, for the code figures
VLXV  LXVAL 0     {lx}

* ==============================================================================
* Device under test
* ==============================================================================

* the top cell; signoff supplies its leaf cells
.include cells/power_stage.sp
.include cells/varlift.sp

XDUT  SWT SWB PZ VB VDD 0 CLK CLK_REQ RST_N PC2 PC1 PC0
+     TE5 TE4 TE3 TE2 TE1 TE0 READY varlift

CLTE5 TE5   0 20f
CLTE4 TE4   0 20f
CLTE3 TE3   0 20f
CLTE2 TE2   0 20f
CLTE1 TE1   0 20f
CLTE0 TE0   0 20f
CLRDY READY 0 20f
CLREQ CLK_REQ 0 20f

* controller and its bridges
.model ctrl     d_cosim    simulation="ivlng" sim_args=["$ROOT/build/rtl/varlift_cosim.vvp"]
* Separate thresholds, because a bridge whose two levels are equal toggles
* inside Newton iterations and costs a rejected step at every clock edge.
.model ctrl_in  adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
