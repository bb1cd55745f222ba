*------------------------------------------------------------------------------
* driver_p.sp  Gate driver for a battery switch
*------------------------------------------------------------------------------
.subckt driver_p IN OUT VMAX VSS
.ends driver_p
