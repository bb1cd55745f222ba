*------------------------------------------------------------------------------
* level_shifter.sp  Latch level shifter, VDD to v_MAX
*------------------------------------------------------------------------------
.subckt level_shifter IN OUT OUTB VDD VMAX VSS

* ==============================================================================
* Input inverter on VDD
* ==============================================================================
XIN  INB IN  VSS  VSS   sg13_lv_nmos  w=0.74u l=0.13u
XIP  INB IN  VDD  VDD   sg13_lv_pmos  w=1.12u l=0.13u

* ==============================================================================
* Latch
* ==============================================================================
* Pull-downs at v_GS = VDD must beat the pull-ups at v_SG = 3.3 V, ss, cold
XN1  A   IN  VSS  VSS   sg13_hv_nmos  w=6u    l=0.45u
XN2  B   INB VSS  VSS   sg13_hv_nmos  w=6u    l=0.45u
* Long pull-ups, under a third of the pull-down current at ss, cold, v_MAX 3.3 V
XP1  A   B   VMAX VMAX  sg13_hv_pmos  w=0.5u  l=1u
XP2  B   A   VMAX VMAX  sg13_hv_pmos  w=0.5u  l=1u

* ==============================================================================
* Output inverters
* ==============================================================================
* Each output takes its fast edge from the node that its pull-down drives,
* and keeps the latch nodes free of the driver load.
XON  OUT  A  VSS  VSS   sg13_hv_nmos  w=1u    l=0.45u
XOP  OUT  A  VMAX VMAX  sg13_hv_pmos  w=2u    l=0.4u
XOBN OUTB B  VSS  VSS   sg13_hv_nmos  w=1u    l=0.45u
XOBP OUTB B  VMAX VMAX  sg13_hv_pmos  w=2u    l=0.4u

.ends level_shifter
