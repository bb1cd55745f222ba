*------------------------------------------------------------------------------
* switch_n.sp  Ground switch, sg13_hv NMOS
*------------------------------------------------------------------------------
.subckt switch_n D G S

* 600 fingers of 10 um: 0.44 ohm at ss, 70 C, v_GS 2.0 V, about 28 pC at 2.5 V
* Drain on the shared inner diffusions, sources at both ends
XM  D G S S  sg13_hv_nmos  w=6000u l=0.45u ng=600
+   as=1.143e-9 ad=1.140e-9 ps=6.249e-3 pd=6.228e-3

.ends switch_n
