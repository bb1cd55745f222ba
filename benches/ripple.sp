* ripple.sp  Calibrated code and peak triggers under supply ripple
*------------------------------------------------------------------------------
* One transient holds two calibrations at 1 kHz: a quiet one, then after a
* reset a second one with 100 mV pk-pk 1 MHz square ripple (10 ns edges) on
* both rails. One transient keeps the controller in one Icarus run.
.param dvoc    = 1.0
.param fvib    = 1k
.param lx      = 330u
.param code    = 4
.param trip    = 4.25m
.param tstop   = 8.6m

* ==============================================================================
* Ripple windows
* ==============================================================================

* The ripple runs while the drain sensor is enabled, which holds every
* decision, and over the last 100 us before each peak of the second
* calibration, where the armed peak detector is closest to its threshold.
* Elsewhere it rests, because 1 MHz edges through a whole calibration would
* cost more timepoints than all of its transitions.
VPKW  PKWIN  0   pulse(0 {vdd} {trip + 0.15m} 1n 1n 0.15m {1/fvib/2})
* AFTER waits until the reset has cleared READY, so that the end of the run
* follows the second calibration's READY.
VAFT  AFTER  0   pwl(0 0 {trip + 1u} 0 {trip + 1.001u} {vdd})
ARWA  [PKWIN xdut.SEN_EN AFTER READY] [DPKWIN DSEN DAFTER DREADY] rip_adc
ARWO  [DPKWIN DSEN] DWIN rip_or
ARWN  [DWIN DAFTER] DRUN_RIP rip_and
ARIP  [DRUN_RIP ~DRIP] DRIP rip_half
ARDA  [DRIP] [RIPV] rip_dac
AEND  [DAFTER DREADY] DEND rip_and
AEDA  [DEND] [ENDV] end_dac
.model rip_adc  adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1n fall_delay=1n
.model rip_or   d_or       rise_delay=1n fall_delay=1n
.model rip_and  d_and      rise_delay=1n fall_delay=1n
.model rip_half d_and      rise_delay=500n fall_delay=500n
.model rip_dac  dac_bridge out_low=0 out_high=0.1 t_rise=10n t_fall=10n
.model end_dac  dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* ==============================================================================
* Supplies with ripple, reset at trip
* ==============================================================================

VVB   VBSRC  VBR {vb}
EVB   VBR    0   RIPV 0 1
VVDD  VDDSRC VDR {vdd}
EVD   VDR    0   RIPV 0 1
VRST  RSTS   0   pwl(0 0 0.3u 0 0.31u {vdd} {trip} {vdd} {trip+10n} 0 {trip+0.3u} 0 {trip+0.31u} {vdd})
VFREE FREE   0 0
VTRIP TRIP   0   {trip}
.include benches/fixture.sp

.tran 5n {tstop} 0 5u
.save v(PZ) v(SWB) v(SWT) v(READY) i(VIL) v(TRIP) v(RIPV) v(ENDV)
+ v(xdut.g_gt) v(xdut.g_gb) v(xdut.g_bt) v(xdut.g_bb) v(xdut.vmax)
+ v(TE5) v(TE4) v(TE3) v(TE2) v(TE1) v(TE0) v(LXVAL) v(VDDSRC)
+ v(RPNG) i(VRPN) v(RPPS) v(RPPG) i(VRPP)

.control
* ngspice cuts trtol to 1 once XSPICE devices are present, which doubles the
* timepoints of every clock cycle, and undamped trapezoidal steps ring on every
* logic node after an edge (note 'Whole-circuit run time').
option reltol=1e-3 method=trap xmu=0.45
set xtrtol=3
* The run ends once the second calibration is ready.
stop when v(ENDV) > 0.5
run
rusage all
write ripple.raw
.endc
.end
