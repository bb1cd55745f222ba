*------------------------------------------------------------------------------
* switch_p.sp  Battery switch, sg13_hv PMOS
*------------------------------------------------------------------------------
.subckt switch_p D G S B
.ends switch_p
