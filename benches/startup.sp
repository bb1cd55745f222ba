* startup.sp  Ready after a 1 ms v_B ramp, whole circuit
*------------------------------------------------------------------------------
.param dvoc    = 1.0
.param fvib    = 1k
.param lx      = 330u
.param code    = 4
.param tstop   = 6m

* 2.0 V at 1 ms, on at the same slope to the corner v_B
VVB   VBSRC  0 pwl(0 0 1m 2.0 {vb*0.5m} {vb} 1 {vb})
VVDD  VDDSRC 0 {vdd}
VRST  RSTS   0 pwl(0 0 0.3u 0 0.31u {vdd})
VFREE FREE   0 0
.include benches/fixture.sp

* With v_B at zero the v_B domain floats, and at ss_0C neither gmin nor
* source stepping found an operating point. A 1 Tohm shunt on every node
* gives each one a path, at a few pA.
.option rshunt=1e12

* Steps of at most 0.5 us while v_B ramps. Longer trapezoidal steps failed
* to converge where the BIAS_OK latch hands over from its v_B-absent default.
.tran 5n {tstop} 0 0.5u
.save v(READY) v(VDDSRC) v(TE5) v(TE4) v(TE3) v(TE2) v(TE1) v(TE0) v(LXVAL)
+ v(SWT) v(SWB) v(VB) i(VIL) v(xdut.vmax) v(xdut.g_gt) v(xdut.g_gb) v(xdut.g_bt) v(xdut.g_bb)
+ v(xdut.bt_on) v(xdut.bb_on) v(RPNG) i(VRPN) v(RPPS) v(RPPG) i(VRPP)

.control
* ngspice cuts trtol to 1 once XSPICE devices are present, which doubles the
* timepoints of every clock cycle, and undamped trapezoidal steps ring on every
* logic node after an edge (note 'Whole-circuit run time').
option reltol=1e-3 method=trap xmu=0.45
set xtrtol=3
* The run ends once READY is up at every logic rail (1.08 V at least).
stop when v(READY) > 1.0
run
rusage all
write startup.raw
let half = v(VDDSRC)[0]/2
meas tran tready when v(READY)=$&half rise=1
let ready_half_cycles = tready/0.5m
echo "ready_half_cycles = $&ready_half_cycles"
.endc
.end
