* ripple.sp  Calibrated code and peak triggers under supply ripple
*------------------------------------------------------------------------------
* One transient holds two calibrations at 1 kHz: a quiet one, then after a
* reset a second one with 100 mV pk-pk 1 MHz square ripple (10 ns edges) on
* both rails. One transient keeps the controller in one Icarus run.
.param dvoc    = 1.0
.param fvib    = 1k
.param lx      = 330u
.param code    = 4
.param clkfree = 0
.param trip    = 4.25m
.param tstop   = 8.6m

VVB   VBSRC  VBR {vb}
VRB   VBR    0   pulse(0 0.1 {trip} 10n 10n 490n 1u)
VVDD  VDDSRC VDR {vdd}
VRD   VDR    0   pulse(0 0.1 {trip} 10n 10n 490n 1u)
VRST  RSTS   0   pwl(0 0 2u 0 2.01u {vdd} {trip} {vdd} {trip+10n} 0 {trip+2u} 0 {trip+2.01u} {vdd})
VTRIP TRIP   0   {trip}
.include benches/fixture.sp

.tran 5n {tstop} 0 1u
.save v(PZ) v(SWB) v(SWT) v(READY) v(TE5) v(TE4) v(TE3) v(TE2) v(TE1) v(TE0)
+ v(xdut.g_gt) v(xdut.g_gb) v(xdut.g_bt) v(xdut.g_bb) v(xdut.vmax) v(TRIP)

.control
* Whole-circuit runs take ngspice's default reltol, because 1e-4 made one
* transition about 1.5 times slower. Gear integration stopped with 'timestep
* too small' as the peak comparator tripped; trapezoidal integration ran on.
option reltol=1e-3 method=trap
run
write ripple.raw
.endc
.end
