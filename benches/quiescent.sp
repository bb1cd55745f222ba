* quiescent.sp  Idle power of both rails, clock running at the pin
*------------------------------------------------------------------------------
* No vibration. The hold-off and the arming wait are over by 340 us at every
* corner, and the clock then runs freely at the pin. The power is averaged
* over 16 clock periods, so every clock edge counts in it.
.param dvoc    = 0
.param fvib    = 120
.param lx      = 330u
.param code    = 4
.param tfree   = 400u
.param twin0   = {tfree + 0.5u}
.param twin1   = {twin0 + 16/16e6}

VVB   VBSRC  0 {vb}
VVDD  VDDSRC 0 {vdd}
VRST  RSTS   0 pwl(0 0 0.3u 0 0.31u {vdd})
VFREE FREE   0 pwl(0 0 {tfree} 0 {tfree+10n} {vdd})
.include benches/fixture.sp

.include build/syn/ctrl_power.inc
VCLK  CLK_LEAK 0 {ctrl_leakage_nw}
VWIN0 WIN0 0 {twin0}
VWIN1 WIN1 0 {twin1}

.tran 1n {twin1} 0 10u
.save i(VVB) i(VVDD) v(VBSRC) v(VDDSRC) v(CLK_LEAK) v(WIN0) v(WIN1) v(CLK_REQ)

.control
option reltol=1e-3 method=trap xmu=0.45
set xtrtol=3
run
rusage all
let w0 = v(WIN0)[0]
let w1 = v(WIN1)[0]
meas tran ivb avg i(VVB) from=$&w0 to=$&w1
meas tran ivdd avg i(VVDD) from=$&w0 to=$&w1
meas tran req max v(CLK_REQ) from=$&w0 to=$&w1
let pvb = -v(VBSRC)[0]*ivb
let pvdd = -v(VDDSRC)[0]*ivdd
let pctrl = v(CLK_LEAK)[0]*1e-9
let power_uw = (pvb + pvdd + pctrl)*1e6
let vb_uw = pvb*1e6
let vdd_uw = pvdd*1e6
let ctrl_leakage_estimate_uw = pctrl*1e6
* The window must lie between transfers, with the clock request low.
if req < v(VDDSRC)[0]/2
  echo "power_uw = $&power_uw"
end
echo "vb_uw = $&vb_uw"
echo "vdd_uw = $&vdd_uw"
echo "ctrl_leakage_estimate_uw = $&ctrl_leakage_estimate_uw"
.endc
.end
