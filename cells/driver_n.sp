*------------------------------------------------------------------------------
* driver_n.sp  Gate driver for a ground switch
*------------------------------------------------------------------------------
.subckt driver_n IN OUT VMAX VSS
.ends driver_n
