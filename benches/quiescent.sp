* quiescent.sp  Idle power of both rails, clock running at the pin
*------------------------------------------------------------------------------
* No vibration. The controller has finished its hold-off by 150 us, and the
* clock runs at the pin from 175 us.
.param dvoc    = 0
.param fvib    = 120
.param lx      = 330u
.param code    = 4
.param clkfree = 1
.param tstop   = 200u

VVB   VBSRC  0 {vb}
VVDD  VDDSRC 0 {vdd}
VRST  RSTS   0 pwl(0 0 2u 0 2.01u {vdd})
.include benches/fixture.sp

.include build/syn/ctrl_power.inc
VCLK  CLK_LEAK 0 {ctrl_leakage_nw}

.tran 1n {tstop} 0 20n
.save i(VVB) i(VVDD) v(VBSRC) v(VDDSRC) v(CLK_LEAK)

.control
* Whole-circuit runs take ngspice's default reltol, because 1e-4 made one
* transition about 1.5 times slower. Gear integration stopped with 'timestep
* too small' as the peak comparator tripped; trapezoidal integration ran on.
option reltol=1e-3 method=trap
run
meas tran ivb avg i(VVB) from=180u to=200u
meas tran ivdd avg i(VVDD) from=180u to=200u
let pvb = -v(VBSRC)[0]*ivb
let pvdd = -v(VDDSRC)[0]*ivdd
let pctrl = v(CLK_LEAK)[0]*1e-9
let power_uw = (pvb + pvdd + pctrl)*1e6
let vb_uw = pvb*1e6
let vdd_uw = pvdd*1e6
let ctrl_leakage_estimate_uw = pctrl*1e6
echo "power_uw = $&power_uw"
echo "vb_uw = $&vb_uw"
echo "vdd_uw = $&vdd_uw"
echo "ctrl_leakage_estimate_uw = $&ctrl_leakage_estimate_uw"
.endc
.end
