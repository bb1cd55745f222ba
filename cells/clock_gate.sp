*------------------------------------------------------------------------------
* clock_gate.sp  Clock gate at the CLK pin
*------------------------------------------------------------------------------
.subckt clock_gate CLK EN GCLK VDD VSS
.ends clock_gate
