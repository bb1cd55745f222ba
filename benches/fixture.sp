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
* run powers up. The ramps have a corner every 30 mV, so that every run takes
* a step there whatever its own steps are. The event figures take their
* threshold crossings (100 nA x W/L) from these, at the corner of the run.
VRPN  RPND  0     0.1
VRNG  RPNG  0     pwl(0n 0.00 10n 0.03 20n 0.06 30n 0.09 40n 0.12 50n 0.15 60n 0.18 70n 0.21
+     80n 0.24 90n 0.27 100n 0.30 110n 0.33 120n 0.36 130n 0.39 140n 0.42
+     150n 0.45 160n 0.48 170n 0.51 180n 0.54 190n 0.57 200n 0.60 210n 0.63
+     220n 0.66 230n 0.69 240n 0.72 250n 0.75 260n 0.78 270n 0.81 280n 0.84
+     290n 0.87 300n 0.90 310n 0.93 320n 0.96 330n 0.99 340n 1.02 350n 1.05
+     360n 1.08 370n 1.11 380n 1.14 390n 1.17 400n 1.20 410n 1.23 420n 1.26
+     430n 1.29 440n 1.32 450n 1.35 460n 1.38 470n 1.41 480n 1.44 490n 1.47
+     500n 1.50)
XRPN  RPND  RPNG  0    switch_n
VRPS  RPPS  0     {vb}
VRPP  RPPS  RPPX  0
VRPD  RPPD  0     {vb - 0.1}
VRPG  RPPG  0     pwl(0n {vb-0.00} 10n {vb-0.03} 20n {vb-0.06} 30n {vb-0.09} 40n {vb-0.12}
+     50n {vb-0.15} 60n {vb-0.18} 70n {vb-0.21} 80n {vb-0.24}
+     90n {vb-0.27} 100n {vb-0.30} 110n {vb-0.33} 120n {vb-0.36}
+     130n {vb-0.39} 140n {vb-0.42} 150n {vb-0.45} 160n {vb-0.48}
+     170n {vb-0.51} 180n {vb-0.54} 190n {vb-0.57} 200n {vb-0.60}
+     210n {vb-0.63} 220n {vb-0.66} 230n {vb-0.69} 240n {vb-0.72}
+     250n {vb-0.75} 260n {vb-0.78} 270n {vb-0.81} 280n {vb-0.84}
+     290n {vb-0.87} 300n {vb-0.90} 310n {vb-0.93} 320n {vb-0.96}
+     330n {vb-0.99} 340n {vb-1.02} 350n {vb-1.05} 360n {vb-1.08}
+     370n {vb-1.11} 380n {vb-1.14} 390n {vb-1.17} 400n {vb-1.20}
+     410n {vb-1.23} 420n {vb-1.26} 430n {vb-1.29} 440n {vb-1.32}
+     450n {vb-1.35} 460n {vb-1.38} 470n {vb-1.41} 480n {vb-1.44}
+     490n {vb-1.47} 500n {vb-1.50})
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
* Edges of 1 ns, as the kit inverters behind them would shape anyway. Two
* calibrate runs that stopped with 'timestep too small' with 100 ps edges ran
* through the same instants with 1 ns edges.
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
