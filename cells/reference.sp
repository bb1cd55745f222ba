*------------------------------------------------------------------------------
* reference.sp  Beta-multiplier current reference
*------------------------------------------------------------------------------
.subckt reference VB VSS IB1 IB2 IB3
.ends reference
