*------------------------------------------------------------------------------
* drain_sensor.sp  Auto-zeroed drain sensor
*------------------------------------------------------------------------------
.subckt drain_sensor PZ SWT SWB EN AZ SELA SIDE STB DEC IBIAS VB VDD VSS
.ends drain_sensor
