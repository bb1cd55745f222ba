*------------------------------------------------------------------------------
* switch_p.sp  Battery switch, sg13_hv PMOS
*------------------------------------------------------------------------------
.subckt switch_p D G S B

* 1000 fingers of 10 um in all: 0.92 ohm at ss, 70 C, v_SG 2.0 V, about
* 42 pC at 2.5 V. Drains on the shared inner diffusions, sources at both ends.

* Main device, 800 fingers
XM  D G  S B  sg13_hv_pmos  w=8000u l=0.4u ng=800
+   as=1.523e-9 ad=1.520e-9 ps=8.321e-3 pd=8.304e-3

* Trailing device, 200 fingers. Its gate follows G through 3.9 kohm, so it
* opens several nanoseconds after the main device. While G rises, the
* trailing device holds the released drain near v_B against the main
* device's gate step and against any current still flowing into v_B.
XMT D GD S B  sg13_hv_pmos  w=2000u l=0.4u ng=200
+   as=0.381e-9 ad=0.380e-9 ps=2.080e-3 pd=2.076e-3
XRT G GD B    rppd          w=1u    l=15u

.ends switch_p
