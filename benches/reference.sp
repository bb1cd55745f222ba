* reference.sp  Reference start-up and bias-ok against v_B ramp time
*------------------------------------------------------------------------------
.param tramp = {ramp}
.param tup   = {tramp*vb/2.0}
.param tdown = {max(tup, tramp) + 1.5m}
.param vlow  = 1.0
.param tlow  = {tdown + (vb - vlow)*1m}
.param tstop = {tlow + 0.2m}
.csparam tramp = {tramp}
.csparam tdown = {tdown}
.csparam vdd   = {vdd}

* supplies
* v_B reaches 2.0 V at tramp and goes on at the same slope to the corner v_B.
* After the hold it falls at 1 V/ms to 1.0 V to release BIAS_OK again.
VVB  VBS 0   pwl(0 0 {tramp} 2.0 {tup} {vb} {tdown} {vb} {tlow} {vlow} 1 {vlow})
RVB  VBS VB  10
VVDD VDD 0   {vdd}
VDDR VDDR 0  {vdd}

XREF VB 0 IB1 IB2 IB3 VDDR BIAS_OK reference
COK  BIAS_OK 0 5f

* loads: diode-connected consumer inputs on VDD
VM1  VDD L1 0
XL1  IB1 IB1 L1  L1  sg13_lv_pmos w=1u l=2u
XL2  IB2 IB2 VDD VDD sg13_lv_pmos w=1u l=2u
XL3  IB3 IB3 VDD VDD sg13_hv_pmos w=1u l=2u

.tran 1u {tstop}
.save v(VB) v(BIAS_OK) i(VM1) i(VVB) i(VDDR)

.control
run
let half = vdd/2
let twin = tdown - 0.5m
let iout = i(VM1)
let ivb = -i(VVB)
let iddr = -i(VDDR)

* start-up
meas tran tcross when v(vb)=1.999 rise=1
meas tran final find i(VM1) at=$&tdown
let off = abs(iout - final) - 0.1*abs(final)
let last = time[0]
let k = 0
while k < length(time)
  if time[k] < tdown
    if off[k] > 0
      let last = time[k]
    end
  end
  let k = k + 1
end
let start = (last - tcross)*1e6
if start < 0
  let start = 0
end
let iref_na = final*1e9
echo "start_us = $&start"
echo "iref_na = $&iref_na"

* steady state, last half millisecond of the hold
meas tran ivbavg avg ivb from=$&twin to=$&tdown
meas tran iddhigh avg iddr from=$&twin to=$&tdown
let supply = ivbavg*1e9
let idd_high = iddhigh*1e9
echo "ivb_na = $&supply"
echo "supply_na = $&supply"
echo "idd_high_na = $&idd_high"

* BIAS_OK low with VDD up and v_B absent or low
meas tran tvlow when v(vb)=1.0 rise=1
meas tran oklow max v(bias_ok) from=0 to=$&tvlow
meas tran iddlow avg iddr from=0 to=$&tvlow
let ok_low = oklow*1e3
let idd_low = iddlow*1e9
echo "bias_ok_low_mv = $&ok_low"
echo "idd_low_na = $&idd_low"

* rise
* A failed measure keeps its old value, so each starts from -1.
let trise = -1
meas tran trise when v(bias_ok)=$&half rise=1
if trise > 0
  meas tran vrise find v(vb) at=$&trise
  let late = (trise - $&tramp)*1e6
  if late < 0
    let late = 0
  end
  echo "bias_ok_vb = $&vrise"
  echo "bias_ok_us = $&late"
else
  echo "bias_ok_vb = failed, BIAS_OK never rose"
  echo "bias_ok_us = failed, BIAS_OK never rose"
end

* fall
let tfall = -1
meas tran tfall when v(bias_ok)=$&half fall=1 from=$&tdown
if tfall > 0
  meas tran vfall find v(vb) at=$&tfall
  echo "bias_ok_fall_vb = $&vfall"
else
  echo "bias_ok_fall_vb = failed, BIAS_OK never fell"
end
.endc
.end
