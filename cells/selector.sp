*------------------------------------------------------------------------------
* selector.sp  Maximum-supply selector with v_B tie
*------------------------------------------------------------------------------
.subckt selector SWT SWB VB TIEB VMAX VSS

* ==============================================================================
* Switch-node pair
* ==============================================================================
* A node more than one threshold above v_B feeds v_MAX
XPT  SWT VB  VMAX VMAX  sg13_hv_pmos  w=200u l=0.4u ng=20
XPB  SWB VB  VMAX VMAX  sg13_hv_pmos  w=200u l=0.4u ng=20

* ==============================================================================
* Battery pair
* ==============================================================================
* In series, so that v_B feeds v_MAX only while it is above both nodes
XPVT VB  SWT MID  VMAX  sg13_hv_pmos  w=400u l=0.4u ng=40
XPVB MID SWB VMAX VMAX  sg13_hv_pmos  w=400u l=0.4u ng=40

* ==============================================================================
* v_B tie
* ==============================================================================
* 1.2 ohm at ss, 70 C, so that a battery-switch gate charges from v_B
XPTIE VB TIEG VMAX VMAX  sg13_hv_pmos  w=8000u l=0.4u ng=800

* Tie gate buffer
XBN1 TIEM TIEB VSS  VSS   sg13_hv_nmos  w=2u  l=0.45u
XBP1 TIEM TIEB VMAX VMAX  sg13_hv_pmos  w=4u  l=0.4u
XBN2 TIEG TIEM VSS  VSS   sg13_hv_nmos  w=10u l=0.45u
XBP2 TIEG TIEM VMAX VMAX  sg13_hv_pmos  w=20u l=0.4u ng=2

* ==============================================================================
* Reservoir, 50 pF in seven plates
* ==============================================================================
XC1  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC2  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC3  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC4  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC5  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC6  VMAX VSS  cap_cmim  w=69e-6 l=69e-6
XC7  VMAX VSS  cap_cmim  w=69e-6 l=69e-6

.ends selector
