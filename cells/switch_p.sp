*------------------------------------------------------------------------------
* switch_p.sp  Battery switch, sg13_hv PMOS
*------------------------------------------------------------------------------
.subckt switch_p D G S B

* 1000 fingers of 10 um in all: 0.92 ohm at ss, 70 C, v_SG 2.0 V, about
* 42 pC at 2.5 V. Drains on the shared inner diffusions, sources at both ends.

* Main device, 900 fingers
XM  D G  S B  sg13_hv_pmos  w=9000u l=0.4u ng=900
+   as=1.713e-9 ad=1.710e-9 ps=9.361e-3 pd=9.342e-3

* Trailing device, 100 fingers. Its gate follows G through 3.9 kohm, so it
* opens about 5 ns after the main device. The main device's gate step then
* lands on v_B instead of lifting the released drain above v_MAX.
XMT D GD S B  sg13_hv_pmos  w=1000u l=0.4u ng=100
+   as=0.190e-9 ad=0.190e-9 ps=1.040e-3 pd=1.038e-3
XRT G GD B    rppd          w=1u    l=15u

.ends switch_p
