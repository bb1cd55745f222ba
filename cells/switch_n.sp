*------------------------------------------------------------------------------
* switch_n.sp  Ground switch, sg13_hv NMOS
*------------------------------------------------------------------------------
.subckt switch_n D G S
.ends switch_n
