*------------------------------------------------------------------------------
* varlift.sp  Varlift top cell
*------------------------------------------------------------------------------
* The controller is the XSPICE instance ACTRL. Its models ctrl, ctrl_in and
* ctrl_out are defined by the testbench, which knows where the compiled
* controller lies. Controller outputs leave inverted and are restored by kit
* inverters, so every logic input of an analog block sees a kit cell.
.subckt varlift SWT SWB PZ VB VDD VSS CLK CLK_REQ RST_N
+ PRECHARGE2 PRECHARGE1 PRECHARGE0
+ TE_CODE5 TE_CODE4 TE_CODE3 TE_CODE2 TE_CODE1 TE_CODE0 READY

* ==============================================================================
* Power stage
* ==============================================================================

XPS   SWT  SWB  VB   SWD  SBD  VBI  VMAX G_GT G_GB G_BT G_BB
+     GT_ON GB_ON BT_ON BB_ON TIE_ON VDD VSS power_stage

* ==============================================================================
* Sensing, bias and timing
* ==============================================================================

XREF  VBI  VSS  IB_PK IB_DS IB_ST VDD BIAS_OK reference
XPK   SWD  SBD  BLANK PEAK IB_PK VDD VSS peak_detector
XDS   PZ   SWD  SBD  SEN_EN SEN_AZ SEN_SELA SEN_SIDE STB DEC IB_DS VBI VDD VSS
+     drain_sensor
XST   SETTLE_START SETTLE_SHORT DONE IB_ST VDD VSS settle_timer
XSV   GCLK STB_EN TAP1 TAP0 STB VDD VSS strobe_vernier
XCG   CLK  CLK_REQ GCLK VDD VSS clock_gate

* ==============================================================================
* Controller
* ==============================================================================

AIN   [GCLK RST_N BIAS_OK PRECHARGE2 PRECHARGE1 PRECHARGE0 PEAK DEC DONE]
+     [D_CLK D_RSTN D_BIAS D_PC2 D_PC1 D_PC0 D_PEAK D_DEC D_DONE] ctrl_in
ACTRL [D_CLK D_RSTN D_BIAS D_PC2 D_PC1 D_PC0 D_PEAK D_DEC D_DONE]
+     [~D_GT ~D_GB ~D_BT ~D_BB ~D_TIE ~D_REQ ~D_EN ~D_AZ ~D_SELA ~D_SIDE
+      ~D_STB ~D_TAP1 ~D_TAP0 ~D_BLANK ~D_SETTLE ~D_SHORT
+      ~D_TE5 ~D_TE4 ~D_TE3 ~D_TE2 ~D_TE1 ~D_TE0 ~D_READY] ctrl
AOUT  [D_GT D_GB D_BT D_BB D_TIE D_REQ D_EN D_AZ D_SELA D_SIDE
+      D_STB D_TAP1 D_TAP0 D_BLANK D_SETTLE D_SHORT
+      D_TE5 D_TE4 D_TE3 D_TE2 D_TE1 D_TE0 D_READY]
+     [N_GT N_GB N_BT N_BB N_TIE N_REQ N_EN N_AZ N_SELA N_SIDE
+      N_STB N_TAP1 N_TAP0 N_BLANK N_SETTLE N_SHORT
+      N_TE5 N_TE4 N_TE3 N_TE2 N_TE1 N_TE0 N_READY] ctrl_out

* output inverters
XIGT  GT_ON        N_GT     VDD VSS sg13g2_inv_1
XIGB  GB_ON        N_GB     VDD VSS sg13g2_inv_1
XIBT  BT_ON        N_BT     VDD VSS sg13g2_inv_1
XIBB  BB_ON        N_BB     VDD VSS sg13g2_inv_1
XITI  TIE_ON       N_TIE    VDD VSS sg13g2_inv_1
XIRQ  CLK_REQ      N_REQ    VDD VSS sg13g2_inv_1
XIEN  SEN_EN       N_EN     VDD VSS sg13g2_inv_1
XIAZ  SEN_AZ       N_AZ     VDD VSS sg13g2_inv_1
XISA  SEN_SELA     N_SELA   VDD VSS sg13g2_inv_1
XISD  SEN_SIDE     N_SIDE   VDD VSS sg13g2_inv_1
XISB  STB_EN       N_STB    VDD VSS sg13g2_inv_1
XIT1  TAP1         N_TAP1   VDD VSS sg13g2_inv_1
XIT0  TAP0         N_TAP0   VDD VSS sg13g2_inv_1
XIBL  BLANK        N_BLANK  VDD VSS sg13g2_inv_1
XIST  SETTLE_START N_SETTLE VDD VSS sg13g2_inv_1
XISS  SETTLE_SHORT N_SHORT  VDD VSS sg13g2_inv_1
XIE5  TE_CODE5     N_TE5    VDD VSS sg13g2_inv_1
XIE4  TE_CODE4     N_TE4    VDD VSS sg13g2_inv_1
XIE3  TE_CODE3     N_TE3    VDD VSS sg13g2_inv_1
XIE2  TE_CODE2     N_TE2    VDD VSS sg13g2_inv_1
XIE1  TE_CODE1     N_TE1    VDD VSS sg13g2_inv_1
XIE0  TE_CODE0     N_TE0    VDD VSS sg13g2_inv_1
XIRD  READY        N_READY  VDD VSS sg13g2_inv_1

.ends varlift
