* sensor.sp  Drain sensor: input A offset, input B trip, timing, current
*------------------------------------------------------------------------------

*==============================================================================
* Stimulus timing
*==============================================================================
* One auto-zero serves both inputs, as in a calibration trial: input A sees a
* slow ramp of V(PZ) - V(SWT) down and up through zero, then input B sees the
* drain of a 0.35 ohm ground switch while its current reverses, first slowly,
* then at the 9 mA/us of a real battery-phase end.
.param tper   = 62.5n
.param tstb0  = 10n
.param ton    = 0.1u
.param tazoff = 1.2u
.param tshort = 1.26u
.param ta0    = 1.4u
.param ta1    = 2.9u
.param ta2    = 4.4u
.param va     = 12m
.param vpk    = 1.0
.param tb0    = 4.5u
.param tb1    = 4.8u
.param tb2    = 7.3u
.param tf0    = 7.35u
.param tf1    = 7.55u
.param tf2    = 8.217u
.param tdis   = 8.35u
.param rdrain = 0.35
.csparam tper = {tper}
.csparam tstb0 = {tstb0}
.csparam ta0 = {ta0}
.csparam ta1 = {ta1}
.csparam ta2 = {ta2}
.csparam tb1 = {tb1}
.csparam tb2 = {tb2}
.csparam tf1 = {tf1}
.csparam tdis = {tdis}
.csparam va = {va}
.csparam rdrain = {rdrain}

*==============================================================================
* Supplies and bias
*==============================================================================
VVB    vb_src   0        {vb}
RVB    vb_src   vbat     1
CVB    vbat     0        50p
VVDD   vdd_src  0        {vdd}
RVDD   vdd_src  vdd_dut  1
CVDD   vdd_dut  0        10p
VDRV   vdd_drv  0        {vdd}

* reference output stand-in, 10 nA sink
IREF   vdd_drv  ref_gate 10n
XMRD   ref_gate ref_gate 0 0 sg13_hv_nmos w=2u l=8u
XMRO   ibias    ref_gate 0 0 sg13_hv_nmos w=2u l=8u

*==============================================================================
* Switch nodes and transducer node
*==============================================================================
* GB stand-in: the current source is the inductor, positive = reversed
IDRN   0        swb      pwl(0 0 {tb0} 0 {tb0+50n} -4m {tb1} -4m {tb1+20n} -0.3m {tb2} 2.2m
+                             {tf0} -3m {tf1} -3m {tf2} 3m {tdis} 3m {tdis+50n} 0)
RDRN   swb      0        {rdrain}

* SWT: floats with PZ until GT closes, then v_B during the battery phase
VSWT   swt_src  0        pwl(0 {vpk} {tshort} {vpk} {tshort+10n} 0 {tb0} 0 {tb0+10n} {vb})
RSWT   swt_src  swt      10

* PZ: ramps through SWT = 0 while input A is selected
VPZ    pz_src   0        pwl(0 {vpk} {tshort} {vpk} {ta0} {va} {ta1} {-va} {ta2} {va} {tb0} {va})
RPZ    pz_src   pz       10

*==============================================================================
* Controls
*==============================================================================
VEN    en       0        pwl(0 0 {ton} 0 {ton+2n} {vdd} {tdis} {vdd} {tdis+2n} 0)
VAZ    az       0        pwl(0 0 {ton} 0 {ton+2n} {vdd} {tazoff} {vdd} {tazoff+2n} 0)
VSELA  sela     0        pwl(0 {vdd} {tb0} {vdd} {tb0+2n} 0)
VSIDE  side     0        0
VCLK   clk      0        pulse(0 {vdd} {tstb0} 1n 1n {tper/2-1n} {tper})
XBSTB  stb      clk      vdd_drv 0 sg13g2_buf_1

*==============================================================================
* Device under test
*==============================================================================
XDUT   pz swt swb en az sela side stb dec ibias vbat vdd_dut 0 drain_sensor
XLOAD  dec_load dec      vdd_drv 0 sg13g2_inv_1

.tran 0.1n 9.05u 0 5n

.control
save v(dec) v(stb) v(pz) v(swt) v(swb) i(vvb) i(vvdd)
run

* input A: DEC falls on the down ramp and rises on the up ramp
let slope_a = 2*va/(ta1 - ta0)
let t_fall = 0
let t_rise = 0
meas tran t_fall when v(dec)=0.6 fall=1 from=$&ta0 to=$&ta1
meas tran t_rise when v(dec)=0.6 rise=1 from=$&ta1 to=$&ta2
if (t_fall > 0) & (t_rise > 0)
  let w_fall = t_fall - tper
  let w_rise = t_rise - tper
  meas tran s_fall when v(stb)=0.6 rise=last from=$&w_fall to=$&t_fall
  meas tran s_rise when v(stb)=0.6 rise=last from=$&w_rise to=$&t_rise
  let v_fall = va - slope_a*(s_fall - ta0)
  let v_rise = -va + slope_a*(s_rise - ta1)
  let offset_a = 1000*(v_fall + v_rise)/2
  let lag_a = 1e9*(v_rise - v_fall)/2/slope_a
  echo "offset_a_mv = $&offset_a"
  echo "lag_a_ns = $&lag_a"
else
  echo "input A did not trip in both directions"
end

* input B, slow ramp
let t_trip = 0
meas tran t_trip when v(dec)=0.6 rise=1 from=$&tb1 to=$&tb2
if t_trip > 0
  let w_trip = t_trip - tper
  meas tran s_trip when v(stb)=0.6 rise=last from=$&w_trip to=$&t_trip
  meas tran v_trip find v(swb) at=$&s_trip
  let trip = 1000*v_trip/rdrain
  let decision = 1e9*(t_trip - s_trip)
  echo "trip_ma = $&trip"
  echo "decision_ns = $&decision"
else
  echo "input B did not trip on the slow ramp"
end

* input B, battery-phase slope
let t_fast = 0
meas tran t_fast when v(dec)=0.6 rise=1 from=$&tf1 to=$&tdis
if t_fast > 0
  let w_fast = t_fast - tper
  meas tran s_fast when v(stb)=0.6 rise=last from=$&w_fast to=$&t_fast
  meas tran v_fast find v(swb) at=$&s_fast
  let trip_fast = 1000*v_fast/rdrain
  echo "trip_fast_ma = $&trip_fast"
else
  echo "input B did not trip on the fast ramp"
end

* supply current
let w_on0 = tb1
let w_on1 = tb2
let w_off0 = tdis + 0.4u
let w_off1 = tdis + 0.7u
meas tran i_vb_on   avg i(vvb)  from=$&w_on0  to=$&w_on1
meas tran i_vdd_on  avg i(vvdd) from=$&w_on0  to=$&w_on1
meas tran i_vb_off  avg i(vvb)  from=$&w_off0 to=$&w_off1
meas tran i_vdd_off avg i(vvdd) from=$&w_off0 to=$&w_off1
let ien  = -1e6*(i_vb_on + i_vdd_on)
let ioff = -1e9*(i_vb_off + i_vdd_off)
echo "ien_ua = $&ien"
echo "ioff_na = $&ioff"
.endc
.end
