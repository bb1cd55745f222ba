* settle.sp  Settle timer intervals and idle current
*------------------------------------------------------------------------------
VVDD VDD  0 {vdd}
VST  STS  0 pwl(0 0 20u 0 20.1u {vdd} 400u {vdd} 400.1u 0 500u 0 500.1u {vdd} 700u {vdd} 700.1u 0)
VSH  SHS  0 pwl(0 0 450u 0 450.1u {vdd})
RST  STS  START 1k
RSH  SHS  SHORT 1k
CDN  DONE 0 5f

* bias from the reference
VVB  VB 0 {vb}
XREF VB 0 IBIAS NC2 NC3 VDD NC4 reference

VM   VDD VDDT 0
XST  START SHORT DONE IBIAS VDDT 0 settle_timer

.tran 0.1u 750u
.save v(DONE) v(VDD) i(VM)

.control
run
let half = v(VDD)[0]/2
meas tran tdone when v(done)=$&half rise=1
meas tran tarm when v(done)=$&half rise=2
if tdone < 20.1u | tdone > 400u
  echo "settle_us = failed"
else
  let settle_us = (tdone - 20.1u)*1e6
  echo "settle_us = $&settle_us"
end
if tarm < 500.1u | tarm > 700u
  echo "arm_us = failed"
else
  let arm_us = (tarm - 500.1u)*1e6
  echo "arm_us = $&arm_us"
end
meas tran iavg avg i(VM) from=410u to=450u
let idle_na = abs(iavg)*1e9
echo "idle_na = $&idle_na"
.endc
.end
