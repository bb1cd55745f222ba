* peak.sp  Peak detector: trip time, supply current, ripple immunity
*------------------------------------------------------------------------------

*==============================================================================
* Stimulus
*==============================================================================
* Each detector sees its own floating switch node, v_PC + dv/2*(1 - cos(wt))
* through the transducer's impedance, with the other node grounded by a
* switch. The true peak is at half a period. The third detector repeats the
* 0.5 V case with 100 mV pk-pk 1 MHz square ripple on its VDD. The ripple
* runs in two bursts, around arming and before the peak, where the margin to
* a threshold is smallest; all of a half cycle would take minutes.
.param fvib   = 120
.param vpc    = 1.0
.param thalf  = {0.5/fvib}
.param tblank = 50u
.param rsrc   = 10k
.param ron    = 1
.csparam thalf  = {thalf}
.csparam tblank = {tblank}
.csparam vdd = {vdd}

VVDD1  vdd1     0        {vdd}
VVDD2  vdd2     0        {vdd}
VVDD3  vdd3_src 0        {vdd}
VRIPA  vdd3_mid vdd3_src pulse(0 100m 0.2m 10n 10n {0.5u-10n} 1u 500)
VRIPB  vdd3     vdd3_mid pulse(0 100m 3.5m 10n 10n {0.5u-10n} 1u 460)
VDRV   vdd_drv  0        {vdd}

VFL1   fl1      0        sin({vpc+0.25} 0.25 {fvib} 0 0 -90)
VFL2   fl2      0        sin({vpc+0.5}  0.5  {fvib} 0 0 -90)
RFL1   fl1      swt1     {rsrc}
RFL2   fl2      swt2     {rsrc}
RFL3   fl1      swt3     {rsrc}
RGB1   swb1     0        {ron}
RGB2   swb2     0        {ron}
RGB3   swb3     0        {ron}

* switch-node load: junctions and the damper seen through the off switches
CSW1   swt1     0        10p
CSW2   swt2     0        10p
CSW3   swt3     0        10p

VBLANK blank_src 0       pwl(0 {vdd} {tblank} {vdd} {tblank+10n} 0)
XBBL   blank    blank_src vdd_drv 0 sg13g2_buf_1

* reference output stand-ins, 10 nA sinks
IREF   vdd_drv  ref_gate 10n
XMRD   ref_gate ref_gate 0 0 sg13_hv_nmos w=2u l=8u
XMR1   ibias1   ref_gate 0 0 sg13_hv_nmos w=2u l=8u
XMR2   ibias2   ref_gate 0 0 sg13_hv_nmos w=2u l=8u
XMR3   ibias3   ref_gate 0 0 sg13_hv_nmos w=2u l=8u

*==============================================================================
* Devices under test
*==============================================================================
XDUT1  swt1 swb1 blank peak1 ibias1 vdd1 0 peak_detector
XDUT2  swt2 swb2 blank peak2 ibias2 vdd2 0 peak_detector
XDUT3  swt3 swb3 blank peak3 ibias3 vdd3 0 peak_detector
CPK1   peak1    0        5f
CPK2   peak2    0        5f
CPK3   peak3    0        5f

.tran 10n 4.6m 0 2u

.control
save v(peak1) v(peak2) v(peak3) i(vvdd1)
run

* trip: first PEAK rise after the detector armed (PEAK fell after BLANK)
let worst = 0
let found = 0
foreach k 1 2
  let t_arm = -1
  let t_trip = -1
  meas tran t_arm when v(peak$k)=0.6 fall=1 from=$&tblank
  if t_arm > 0
    meas tran t_trip when v(peak$k)=0.6 rise=1 from=$&t_arm
  end
  if t_trip > 0
    let error_$k = 100*(t_trip - thalf)/(2*thalf)
    if abs(error_$k) > worst
      let worst = abs(error_$k)
    end
    let found = found + 1
  end
end
if found = 2
  echo "peak_error_pct = $&worst"
  echo "peak_error_0v5_pct = $&error_1"
  echo "peak_error_1v0_pct = $&error_2"
else
  echo "a detector did not arm or did not trip"
end

* false triggers: PEAK rises between arming and 5% before the true peak
let window = thalf*0.95
let edges = 0
foreach k 1 3
  let t_arm = -1
  meas tran t_arm when v(peak$k)=0.6 fall=1 from=$&tblank
  if t_arm > 0
    let slope_$k = deriv(v(peak$k))
    let up_$k = (slope_$k gt 0)*slope_$k/vdd
    meas tran count_$k integ up_$k from=$&t_arm to=$&window
    let edges = edges + floor(count_$k + 0.5)
  end
end
echo "false_triggers = $&edges"

meas tran i_vdd avg i(vvdd1) from=$&tblank to=$&thalf
let ivdd = -1e9*i_vdd
echo "ivdd_na = $&ivdd"
.endc
.end
