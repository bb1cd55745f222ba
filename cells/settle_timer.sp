*------------------------------------------------------------------------------
* settle_timer.sp  Settle timer, 128 us
*------------------------------------------------------------------------------
.subckt settle_timer START DONE IBIAS VDD VSS
.ends settle_timer
