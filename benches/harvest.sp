* harvest.sp  Net power into v_B at 120 Hz, whole circuit
*------------------------------------------------------------------------------
* Pre-charge code 4 at 1.0 V pk-pk and 3 at 0.5 V were the best codes of an
* ideal-switch estimate; the transistor sweep over codes is not run yet.
.param dvoc    = {dvoc}
.param fvib    = 120
.param lx      = 330u
.param code    = {dvoc > 0.75 ? 4 : 3}

* The first peak after reset is not used and calibration ends with the
* seventh (3.5 periods), two transitions settle the pre-charge, and the
* window of two periods starts a quarter period after a peak, so it holds
* exactly four transitions.
.param tper    = {1/fvib}
.param twin0   = {4.75*tper}
.param twin1   = {6.75*tper}

VVB   VBSRC  0 {vb}
VVDD  VDDSRC 0 {vdd}
VRST  RSTS   0 pwl(0 0 0.3u 0 0.31u {vdd})
VFREE FREE   0 0
.include benches/fixture.sp

* controller energy estimate from report_power
.include build/syn/ctrl_power.inc
VCTE  CTE 0 {ctrl_transition_pj}
VCLK  CLK_LEAK 0 {ctrl_leakage_nw}
VWIN0 WIN0 0 {twin0}
VWIN1 WIN1 0 {twin1}

* 10 us steps between transitions; the clock edges set their own steps
.tran 5n {twin1} 0 10u
.save v(PZ) v(SWB) v(SWT) v(VB) v(VBSRC) v(VDDSRC) v(READY) i(VVB) i(VVDD) i(VIL)
+ v(xdut.g_gt) v(xdut.g_gb) v(xdut.g_bt) v(xdut.g_bb) v(xdut.vmax)
+ v(TE5) v(TE4) v(TE3) v(TE2) v(TE1) v(TE0) v(LXVAL)
+ v(RPNG) i(VRPN) v(RPPS) v(RPPG) i(VRPP)
+ v(CTE) v(CLK_LEAK) v(WIN0) v(WIN1)

.control
* ngspice cuts trtol to 1 once XSPICE devices are present, which doubles the
* timepoints of every clock cycle, and undamped trapezoidal steps ring on every
* logic node after an edge (note 'Whole-circuit run time').
option reltol=1e-3 method=trap xmu=0.45
set xtrtol=3
run
rusage all
let w0 = v(WIN0)[0]
let w1 = v(WIN1)[0]
let span = w1 - w0
meas tran ivb avg i(VVB) from=$&w0 to=$&w1
meas tran ivdd avg i(VVDD) from=$&w0 to=$&w1
meas tran vb0 find v(VB) at=$&w0
meas tran vb1 find v(VB) at=$&w1
let vbset = v(VBSRC)[0]
let vddset = v(VDDSRC)[0]
let pvb = vbset*ivb + 0.5*100n*(vb1*vb1 - vb0*vb0)/span
let pvdd = -vddset*ivdd
let pctrl = 4*v(CTE)[0]*1e-12/span + v(CLK_LEAK)[0]*1e-9
let net_power_uw = (pvb - pvdd - pctrl)*1e6
let vb_in_uw = pvb*1e6
let vdd_draw_uw = pvdd*1e6
let ctrl_estimate_uw = pctrl*1e6
echo "net_power_uw = $&net_power_uw"
echo "vb_in_uw = $&vb_in_uw"
echo "vdd_draw_uw = $&vdd_draw_uw"
echo "ctrl_estimate_uw = $&ctrl_estimate_uw"
write harvest.raw
.endc
.end
