*------------------------------------------------------------------------------
* power_stage.sp  Switches, drivers, shifters, selector and dampers
*------------------------------------------------------------------------------
* A level above the leaf cells, included by the decks that use it. The gate
* and v_MAX nodes are ports so that benches can watch them.
.subckt power_stage SWT SWB VB SWD SBD VBI VMAX G_GT G_GB G_BT G_BB
+ GT_ON GB_ON BT_ON BB_ON TIE_ON VDD VSS

* estimated wire loads, pin to switch drains and v_B
RWT   SWT  SWD  30m
RWB   SWB  SBD  30m
RWV   VB   VBI  30m
CWT   SWD  VSS  0.5p
CWB   SBD  VSS  0.5p
CWM   VMAX VSS  1p

* switches
XGT   SWD  G_GT VSS           switch_n
XGB   SBD  G_GB VSS           switch_n
XBT   SWD  G_BT VBI  VMAX     switch_p
XBB   SBD  G_BB VBI  VMAX     switch_p

* drivers; the ground switches are driven from v_B, so their gate charge
* never comes out of v_MAX
XDGT  H_GTB G_GT VBI  VSS     driver_n
XDGB  H_GBB G_GB VBI  VSS     driver_n
XDBT  H_BT  G_BT VMAX VSS     driver_p
XDBB  H_BB  G_BB VMAX VSS     driver_p

* level shifters
XLGT  GT_ON  H_GT  H_GTB  VDD VBI  VSS level_shifter
XLGB  GB_ON  H_GB  H_GBB  VDD VBI  VSS level_shifter
XLBT  BT_ON  H_BT  H_BTB  VDD VMAX VSS level_shifter
XLBB  BB_ON  H_BB  H_BBB  VDD VMAX VSS level_shifter
XLTI  TIE_ON H_TIE H_TIEB VDD VMAX VSS level_shifter

* selector and dampers
XSEL  SWD  SBD  VBI  H_TIEB VMAX VSS selector
XDMT  SWD  VSS  damper
XDMB  SBD  VSS  damper

.ends power_stage
