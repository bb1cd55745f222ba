* calibrate.sp  Calibrated residual at 1 kHz, whole circuit
*------------------------------------------------------------------------------
.param dvoc    = 1.0
.param fvib    = 1k
.param lx      = {lx}
.param code    = 7
* A behavioural estimate puts the peaks near 2.0 V and the flip starts near
* 1.8 V at code 7, so it is the highest safe code at 1.0 V pk-pk. The first
* peak after reset is not used and READY rises near 4.2 ms. The pre-charge
* then builds up over four flips, and the residual is taken on the two flips
* that follow.
.param tstop   = 7.25m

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
+ v(VB) v(xdut.bt_on) v(xdut.bb_on)

.control
* ngspice cuts trtol to 1 once XSPICE devices are present, which doubles the
* timepoints of every clock cycle, and undamped trapezoidal steps ring on every
* logic node after an edge (note 'Whole-circuit run time').
option reltol=1e-3 method=trap xmu=0.45
set xtrtol=3
run
rusage all
write calibrate.raw
.endc
.end
