* calibrate.sp  Calibrated residual at 1 kHz, whole circuit
*------------------------------------------------------------------------------
.param dvoc    = 1.0
.param fvib    = 1k
.param lx      = {lx}
.param code    = 4
.param tstop   = 6.2m

VVB   VBSRC  0 {vb}
VVDD  VDDSRC 0 {vdd}
VRST  RSTS   0 pwl(0 0 0.3u 0 0.31u {vdd})
VFREE FREE   0 0
.include benches/fixture.sp

.tran 5n {tstop} 0 5u
.save v(PZ) v(SWB) v(SWT) v(READY) i(VIL)
+ v(xdut.g_gt) v(xdut.g_gb) v(xdut.g_bt) v(xdut.g_bb) v(xdut.vmax)
+ v(TE5) v(TE4) v(TE3) v(TE2) v(TE1) v(TE0) v(LXVAL) v(VDDSRC)
+ v(RPNG) i(VRPN) v(RPPS) v(RPPG) i(VRPP)

.control
* Whole-circuit runs take ngspice's default reltol, because 1e-4 made one
* transition about 1.5 times slower. Gear integration stopped with 'timestep
* too small' as the peak comparator tripped; trapezoidal integration ran on.
option reltol=1e-3 method=trap
run
rusage all
write calibrate.raw
.endc
.end
