*------------------------------------------------------------------------------
* strobe_vernier.sp  Sensor strobe vernier, thirds of a clock
*------------------------------------------------------------------------------
.subckt strobe_vernier CLK EN TAP1 TAP0 OUT VDD VSS
.ends strobe_vernier
