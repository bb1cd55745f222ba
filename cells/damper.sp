*------------------------------------------------------------------------------
* damper.sp  RC damper on a switch node
*------------------------------------------------------------------------------
.subckt damper N VSS
.ends damper
