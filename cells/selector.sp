*------------------------------------------------------------------------------
* selector.sp  Maximum-supply selector with v_B tie
*------------------------------------------------------------------------------
.subckt selector SWT SWB VB TIEB VMAX VSS
.ends selector
