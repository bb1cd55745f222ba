*------------------------------------------------------------------------------
* level_shifter.sp  Latch level shifter, VDD to v_MAX
*------------------------------------------------------------------------------
.subckt level_shifter IN OUT OUTB VDD VMAX VSS
.ends level_shifter
