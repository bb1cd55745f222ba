* reference.sp  Reference start-up against v_B ramp time
*------------------------------------------------------------------------------
.param tramp = {ramp}
.param tstop = {tramp + 1.5m}

* supplies
* ramp reaches 2.0 V at tramp and goes on at the same slope to the corner v_B
VVB  VBS 0   pwl(0 0 {tramp} 2.0 {tramp*vb/2.0} {vb} 1 {vb})
RVB  VBS VB  10
VVDD VDD 0   {vdd}

XREF VB 0 IB1 IB2 IB3 reference

* loads: diode-connected consumer inputs on VDD
VM1  VDD L1 0
XL1  IB1 IB1 L1  L1  sg13_lv_pmos w=1u l=2u
XL2  IB2 IB2 VDD VDD sg13_lv_pmos w=1u l=2u
XL3  IB3 IB3 VDD VDD sg13_hv_pmos w=1u l=2u

.tran 1u {tstop}
.save v(VB) i(VM1) i(VVB)

.control
run
let iout = i(VM1)
let final = iout[length(iout)-1]
let ivb = -i(VVB)
let ivbend = ivb[length(ivb)-1]
meas tran tcross when v(vb)=1.999 rise=1
let off = abs(iout - final) - 0.1*abs(final)
let last = time[0]
let k = 0
while k < length(time)
  if off[k] > 0
    let last = time[k]
  end
  let k = k + 1
end
let start = (last - tcross)*1e6
if start < 0
  let start = 0
end
let iref_na = final*1e9
let ivb_na = ivbend*1e9
echo "start_us = $&start"
echo "iref_na = $&iref_na"
echo "ivb_na = $&ivb_na"
.endc
.end
