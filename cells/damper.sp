*------------------------------------------------------------------------------
* damper.sp  RC damper on a switch node
*------------------------------------------------------------------------------
.subckt damper N VSS

* 5.6 kohm, near the node's own sqrt(L_X/C) for 6 to 10 pF
XR  N D VSS  rppd  w=1u l=21.5u

* 25 pF in four plates under the 8 pF PCell limit. 30 pF holds a release only
* 0.05 V higher and burns a fifth more on every fast swing of the node.
XC1 D VSS  cap_cmim  w=64.5e-6 l=64.5e-6
XC2 D VSS  cap_cmim  w=64.5e-6 l=64.5e-6
XC3 D VSS  cap_cmim  w=64.5e-6 l=64.5e-6
XC4 D VSS  cap_cmim  w=64.5e-6 l=64.5e-6

.ends damper
