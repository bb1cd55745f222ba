* vernier.sp  Strobe vernier: base delay and tap delays
*------------------------------------------------------------------------------

*==============================================================================
* Stimulus timing
*==============================================================================
* Three bursts of three strobes, at TAP = 0, 1 and 2. EN and TAP change only
* while CLK is low. The first strobe of a burst leaves an idle line, as a
* calibration strobe does; the third shows the line when it strobes every clock.
* At the slow corner the second tap plus the base delay exceeds one clock, so
* strobes are counted from the start of each burst.
.param tper  = 62.5n
.param tclk0 = 10n
.param t1on  = {tclk0 + 1*tper - 20n}
.param t1off = {tclk0 + 3*tper + 45n}
.param t2on  = {tclk0 + 7*tper - 20n}
.param t2off = {tclk0 + 9*tper + 45n}
.param t3on  = {tclk0 + 13*tper - 20n}
.param t3off = {tclk0 + 15*tper + 45n}
.param ttap  = {tclk0 + 5*tper + 45n}
.param ttap2 = {tclk0 + 11*tper + 45n}
.csparam tper  = {tper}
.csparam tclk0 = {tclk0}

*==============================================================================
* Supplies and stimulus
*==============================================================================
VVDD   vdd_src  0        {vdd}
RVDD   vdd_src  vdd_dut  1
CVDD   vdd_dut  0        2p
VDRV   vdd_drv  0        {vdd}

VCLK   clk_src  0        pulse(0 {vdd} {tclk0-0.5n} 1n 1n {tper/2-1n} {tper})
XBCLK  clk      clk_src  vdd_drv 0 sg13g2_buf_1
VEN    en_src   0        pwl(0 0 {t1on} 0 {t1on+1n} {vdd} {t1off} {vdd} {t1off+1n} 0
+                            {t2on} 0 {t2on+1n} {vdd} {t2off} {vdd} {t2off+1n} 0
+                            {t3on} 0 {t3on+1n} {vdd} {t3off} {vdd} {t3off+1n} 0)
XBEN   en       en_src   vdd_drv 0 sg13g2_buf_1
VTAP0  tap0     0        pwl(0 0 {ttap} 0 {ttap+1n} {vdd} {ttap2} {vdd} {ttap2+1n} 0)
VTAP1  tap1     0        pwl(0 0 {ttap2} 0 {ttap2+1n} {vdd})

*==============================================================================
* Device under test, loaded by the sensor strobe input
*==============================================================================
XDUT   clk en tap1 tap0 stb vdd_dut 0 strobe_vernier
XLOAD  stb_load stb vdd_drv vdd_drv vdd_drv 0 sg13g2_nand3_1
CSTB   stb      0        10f

.tran 0.02n 1.45u 0 1n

.control
save v(clk) v(stb) i(vvdd)
run

* first and third strobe of each burst, against their CLK edges
let found = 0
foreach n 1 7 13
  let t_from = tclk0 + $n*tper - 5n
  let t_to = t_from + 4*tper
  let c_first = -1
  let c_third = -1
  let s_first = -1
  let s_third = -1
  meas tran c_first when v(clk)=0.6 rise=1 from=$&t_from to=$&t_to
  meas tran c_third when v(clk)=0.6 rise=3 from=$&t_from to=$&t_to
  meas tran s_first when v(stb)=0.6 rise=1 from=$&t_from to=$&t_to
  meas tran s_third when v(stb)=0.6 rise=3 from=$&t_from to=$&t_to
  if (c_first > 0) & (c_third > 0) & (s_first > 0) & (s_third > 0)
    let first_$n = 1e9*(s_first - c_first)
    let third_$n = 1e9*(s_third - c_third)
    let found = found + 1
  end
end

if found = 3
  let tap1 = first_7 - first_1
  let tap2 = first_13 - first_1
  let tap1_cont = third_7 - third_1
  let tap2_cont = third_13 - third_1
  echo "base_ns = $&first_1"
  echo "tap1_ns = $&tap1"
  echo "tap2_ns = $&tap2"
  echo "tap1_cont_ns = $&tap1_cont"
  echo "tap2_cont_ns = $&tap2_cont"
else
  echo "a strobe is missing"
end

* supply current while strobing at TAP = 2 and while idle
let w_on0 = tclk0 + 13*tper
let w_on1 = tclk0 + 16*tper
meas tran i_strobe avg i(vvdd) from=$&w_on0 to=$&w_on1
meas tran i_idle   avg i(vvdd) from=1.3u to=1.425u
let strobe_ua = -1e6*i_strobe
let idle_na = -1e9*i_idle
echo "istrobe_ua = $&strobe_ua"
echo "iidle_na = $&idle_na"
.endc
.end
