* settle.sp  Settle timer interval and idle current
*------------------------------------------------------------------------------
VVDD VDD  0 {vdd}
VST  STS  0 pwl(0 0 20u 0 20.1u {vdd} 400u {vdd} 400.1u 0)
RST  STS  START 1k
CDN  DONE 0 5f

* bias from the reference
VVB  VB 0 {vb}
XREF VB 0 IBIAS NC2 NC3 VDD NC4 reference

VM   VDD VDDT 0
XST  START DONE IBIAS VDDT 0 settle_timer

.tran 0.1u 450u
.save v(DONE) v(VDD) i(VM)

.control
run
let half = v(VDD)[0]/2
meas tran tdone when v(done)=$&half rise=1
let settle_us = (tdone - 20.1u)*1e6
meas tran iavg avg i(VM) from=410u to=450u
let idle_na = abs(iavg)*1e9
echo "settle_us = $&settle_us"
echo "idle_na = $&idle_na"
.endc
.end
