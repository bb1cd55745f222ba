* vernier.sp  Strobe vernier tap delays, strobe widths and supply current
*------------------------------------------------------------------------------

*==============================================================================
* Timing
*==============================================================================
* Rising CLK edge n is at tclk0 + n*tper. EN and the tap code follow their
* controller edges by tlag: EN a falling edge, the tap code a rising one.
* Each calibration trial sets the tap, idles four clocks, strobes once, returns
* to tap 0 two clocks after the strobe and then strobes every clock four times,
* as the battery phase does. The last block strobes four times at tap 1. Tap 2
* is used only for single strobes, so it has no steady figure.
.param tper  = 62.5n
.param tclk0 = 10n
.param tlag  = 3n
.param tedge = 1n
.param duty  = 0.5

.func trise(n) {tclk0 + n*tper + tlag}
.func tfall(n) {tclk0 + (n + 0.5)*tper + tlag}

.csparam tper  = {tper}
.csparam tclk0 = {tclk0}
.csparam vhalf = {vdd/2}

*==============================================================================
* Supplies and stimulus
*==============================================================================
VVDD   vdd_dut  0        {vdd}
VDRV   vdd_drv  0        {vdd}

VCLK   clk_src  0        pulse(0 {vdd} {tclk0 - tedge/2} {tedge} {tedge} {duty*tper - tedge} {tper})
XBCLK  clk      clk_src  vdd_drv 0 sg13g2_buf_1

VEN    en_src   0        pwl(0 0
+                            {tfall(5)}  0 {tfall(5)  + tedge} {vdd} {tfall(6)}  {vdd} {tfall(6)  + tedge} 0
+                            {tfall(8)}  0 {tfall(8)  + tedge} {vdd} {tfall(12)} {vdd} {tfall(12) + tedge} 0
+                            {tfall(17)} 0 {tfall(17) + tedge} {vdd} {tfall(18)} {vdd} {tfall(18) + tedge} 0
+                            {tfall(20)} 0 {tfall(20) + tedge} {vdd} {tfall(24)} {vdd} {tfall(24) + tedge} 0
+                            {tfall(29)} 0 {tfall(29) + tedge} {vdd} {tfall(30)} {vdd} {tfall(30) + tedge} 0
+                            {tfall(32)} 0 {tfall(32) + tedge} {vdd} {tfall(36)} {vdd} {tfall(36) + tedge} 0
+                            {tfall(41)} 0 {tfall(41) + tedge} {vdd} {tfall(45)} {vdd} {tfall(45) + tedge} 0)
XBEN   en       en_src   vdd_drv 0 sg13g2_buf_1

VTAP0  tap0     0        pwl(0 0
+                            {trise(14)} 0 {trise(14) + tedge} {vdd} {trise(20)} {vdd} {trise(20) + tedge} 0
+                            {trise(38)} 0 {trise(38) + tedge} {vdd} {trise(47)} {vdd} {trise(47) + tedge} 0)
VTAP1  tap1     0        pwl(0 0
+                            {trise(26)} 0 {trise(26) + tedge} {vdd} {trise(32)} {vdd} {trise(32) + tedge} 0)

*==============================================================================
* Device under test, loaded by the sensor's strobe gate
*==============================================================================
XDUT   clk en tap1 tap0 stb vdd_dut 0 strobe_vernier
XLOAD  stb_load stb vdd_drv vdd_drv vdd_drv 0 sg13g2_nand3_1
CSTB   stb      0        10f

.tran 0.05n {tclk0 + 61*tper} 0 0.5n

.control
save v(clk) v(stb) i(vvdd)
run

*==============================================================================
* Delay and width of every strobe
*==============================================================================
* A failed measure keeps its old value, so each one starts from -1 and every
* figure below is printed only when all strobes were found. A strobe from an
* idle line is looked for up to one and a half clocks after its edge, any
* other within one clock.
let found = 0
let width_min = 1e3
let low_min = 1e3
let fall_last = -1
foreach n 6 9 10 11 12 18 21 22 23 24 30 33 34 35 36 42 43 44 45
  let edge = tclk0 + $n*tper
  let t_from = edge - tper/4
  let t_to = edge + tper/4
  let t_clk = -1
  let t_on = -1
  let t_off = -1
  let window = tper
  foreach single 6 18 30
    if $n = $single
      let window = 1.5*tper
    end
  end
  meas tran t_clk when v(clk)=$&vhalf rise=1 from=$&t_from to=$&t_to
  if t_clk > 0
    let t_to = t_clk + window
    meas tran t_on when v(stb)=$&vhalf rise=1 from=$&t_clk to=$&t_to
  end
  if t_on > 0
    let t_to = t_on + 2*tper
    meas tran t_off when v(stb)=$&vhalf fall=1 from=$&t_on to=$&t_to
  end
  if t_off > 0
    let delay_$n = 1e9*(t_on - t_clk)
    let width = 1e9*(t_off - t_on)
    if width < width_min
      let width_min = width
    end
    if fall_last > 0
      let low = 1e9*(t_on - fall_last)
      if low < low_min
        let low_min = low
      end
    end
    let fall_last = t_off
    let found = found + 1
  else
    echo "strobe at edge $n not found"
  end
end

*==============================================================================
* Figures
*==============================================================================
if found = 19
  let tap0 = delay_6
  let tap1 = delay_18
  let tap2 = delay_30
  let step1 = tap1 - tap0
  let step2 = tap2 - tap1
  let wrap = 1e9*tper - (tap2 - tap0)
  let step1_clk = step1/(1e9*tper)
  let step2_clk = step2/(1e9*tper)
  let gap_max = step1
  let gap_min = step1
  foreach gap step2 wrap
    if $gap > gap_max
      let gap_max = $gap
    end
    if $gap < gap_min
      let gap_min = $gap
    end
  end
  echo "tap0_ns = $&tap0"
  echo "tap1_ns = $&tap1"
  echo "tap2_ns = $&tap2"
  echo "tap0_steady_ns = $&delay_12"
  echo "tap1_steady_ns = $&delay_45"
  echo "tap0_after_tap2_ns = $&delay_33"
  echo "step1_ns = $&step1"
  echo "step2_ns = $&step2"
  echo "step1_clk = $&step1_clk"
  echo "step2_clk = $&step2_clk"
  echo "wrap_ns = $&wrap"
  echo "gap_max_ns = $&gap_max"
  echo "gap_min_ns = $&gap_min"
  echo "width_min_ns = $&width_min"
  echo "low_min_ns = $&low_min"
else
  echo "a strobe is missing"
end

*==============================================================================
* Supply current
*==============================================================================
* While strobing every clock at tap 0, and idle with CLK running. The idle
* figure is leakage less the charge that CLK pumps through gate capacitance,
* so it can come out slightly negative.
let t_from = tclk0 + 9*tper
let t_to = tclk0 + 13*tper
let i_strobe = 1
let i_idle = 1
meas tran i_strobe avg i(vvdd) from=$&t_from to=$&t_to
let t_from = tclk0 + 52.25*tper
let t_to = tclk0 + 60.25*tper
meas tran i_idle avg i(vvdd) from=$&t_from to=$&t_to
if (i_strobe < 1) & (i_idle < 1)
  let istrobe_ua = -1e6*i_strobe
  let iidle_na = -1e9*i_idle
  echo "istrobe_ua = $&istrobe_ua"
  echo "iidle_na = $&iidle_na"
end
.endc
.end
