*------------------------------------------------------------------------------
* clock_gate.sp  Clock gate at the CLK pin
*------------------------------------------------------------------------------
* CLK drives the NAND's bottom input, so with EN low a running clock moves no
* internal node that VDD must recharge.
.subckt clock_gate CLK EN GCLK VDD VSS
XNAND GCLKB EN  CLK VDD VSS sg13g2_nand2_1
XINV  GCLK  GCLKB   VDD VSS sg13g2_inv_1
.ends clock_gate
