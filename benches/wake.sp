* wake.sp  Clock gate pulses after a wake and idle charge
*------------------------------------------------------------------------------

*==============================================================================
* Timing
*==============================================================================
* Rising CLK edge n is at tclk0 + n*tper. Event k starts in period 2 + k*span,
* where the clock request rises (k + 0.5)/16 of a period after the rising
* edge. The half step keeps every phase 2 ns or more from the rising edge,
* which is the balance point of the admission latch. The request falls tlag
* after falling edge n + hold, so each event must give exactly hold pulses.
* After the last event the gate idles for nidle periods.
.param tper  = 62.5n
.param tclk0 = 20n
.param tedge = 1n
.param tlag  = 3n
.param span  = 6
.param hold  = 3
.param nidle = 64

.func tstart(k) {tclk0 + (2 + k*span)*tper}
.func ton(k)    {tstart(k) + (k + 0.5)*tper/16}
.func toff(k)   {tstart(k) + (hold + 0.5)*tper + tlag}

.param tidle0 = {tstart(16) + 2.25*tper}
.param tidle1 = {tidle0 + nidle*tper}

.csparam tper   = {tper}
.csparam tclk0  = {tclk0}
.csparam span   = {span}
.csparam hold   = {hold}
.csparam nidle  = {nidle}
.csparam tidle0 = {tidle0}
.csparam tidle1 = {tidle1}
.csparam vhalf  = {vdd/2}

*==============================================================================
* Supplies and stimulus
*==============================================================================
* The controller drives the request through an inverter, so its source is
* active low here and the request keeps the inverter's own edge.
VRUN   vdd_run   0  {vdd}
VLOW   vdd_low   0  {vdd}
VHIGH  vdd_high  0  {vdd}

VCLK   clk       0  pulse(0 {vdd} {tclk0 - tedge/2} {tedge} {tedge} {tper/2 - tedge} {tper})
VREQ   req_n     0  pwl(0 {vdd}
+  {ton(0)  - tedge/2} {vdd} {ton(0)  + tedge/2} 0 {toff(0)  - tedge/2} 0 {toff(0)  + tedge/2} {vdd}
+  {ton(1)  - tedge/2} {vdd} {ton(1)  + tedge/2} 0 {toff(1)  - tedge/2} 0 {toff(1)  + tedge/2} {vdd}
+  {ton(2)  - tedge/2} {vdd} {ton(2)  + tedge/2} 0 {toff(2)  - tedge/2} 0 {toff(2)  + tedge/2} {vdd}
+  {ton(3)  - tedge/2} {vdd} {ton(3)  + tedge/2} 0 {toff(3)  - tedge/2} 0 {toff(3)  + tedge/2} {vdd}
+  {ton(4)  - tedge/2} {vdd} {ton(4)  + tedge/2} 0 {toff(4)  - tedge/2} 0 {toff(4)  + tedge/2} {vdd}
+  {ton(5)  - tedge/2} {vdd} {ton(5)  + tedge/2} 0 {toff(5)  - tedge/2} 0 {toff(5)  + tedge/2} {vdd}
+  {ton(6)  - tedge/2} {vdd} {ton(6)  + tedge/2} 0 {toff(6)  - tedge/2} 0 {toff(6)  + tedge/2} {vdd}
+  {ton(7)  - tedge/2} {vdd} {ton(7)  + tedge/2} 0 {toff(7)  - tedge/2} 0 {toff(7)  + tedge/2} {vdd}
+  {ton(8)  - tedge/2} {vdd} {ton(8)  + tedge/2} 0 {toff(8)  - tedge/2} 0 {toff(8)  + tedge/2} {vdd}
+  {ton(9)  - tedge/2} {vdd} {ton(9)  + tedge/2} 0 {toff(9)  - tedge/2} 0 {toff(9)  + tedge/2} {vdd}
+  {ton(10) - tedge/2} {vdd} {ton(10) + tedge/2} 0 {toff(10) - tedge/2} 0 {toff(10) + tedge/2} {vdd}
+  {ton(11) - tedge/2} {vdd} {ton(11) + tedge/2} 0 {toff(11) - tedge/2} 0 {toff(11) + tedge/2} {vdd}
+  {ton(12) - tedge/2} {vdd} {ton(12) + tedge/2} 0 {toff(12) - tedge/2} 0 {toff(12) + tedge/2} {vdd}
+  {ton(13) - tedge/2} {vdd} {ton(13) + tedge/2} 0 {toff(13) - tedge/2} 0 {toff(13) + tedge/2} {vdd}
+  {ton(14) - tedge/2} {vdd} {ton(14) + tedge/2} 0 {toff(14) - tedge/2} 0 {toff(14) + tedge/2} {vdd}
+  {ton(15) - tedge/2} {vdd} {ton(15) + tedge/2} 0 {toff(15) - tedge/2} 0 {toff(15) + tedge/2} {vdd})

*==============================================================================
* Device under test, request inverter as in the top cell
*==============================================================================
XREQ   en        req_n  vdd_run 0 sg13g2_inv_1
XDUT   clk  en   gclk   vdd_run 0 clock_gate
CGCLK  gclk      0      10f

*==============================================================================
* Idle references, clock stopped low and high
*==============================================================================
* Their leakage is the baseline for the running gate's idle charge. The mean
* of both stands for a clock that spends half its time in each state.
XREQL  en_low    vdd_low  vdd_low  0 sg13g2_inv_1
XLOW   0    en_low  gclk_low  vdd_low  0 clock_gate
CLOW   gclk_low  0      10f

* The high reference starts low for 10 ns, so its latch is cleared as in the
* running gate and not left where the operating point put it.
VCLKH  clk_high  0  pwl(0 0 10n 0 {10n + tedge} {vdd})
XREQH  en_high   vdd_high vdd_high 0 sg13g2_inv_1
XHIGH  clk_high en_high gclk_high vdd_high 0 clock_gate
CHIGH  gclk_high 0      10f

.tran 0.05n {tidle1} 0 0.5n

.control
set num_threads=1
save v(clk) v(en) v(gclk) i(vrun) i(vlow) i(vhigh)

* Tighten reltol for the idle charge. Each clock edge moves about a
* femtocoulomb in and out of VDD, and at 1e-4 the residue read twice the
* 1e-6 value; 1e-5 reads within 15% of it.
option reltol=1e-5
run

*==============================================================================
* Pulses of every event
*==============================================================================
* A failed measure keeps its old value, so each one starts from -1. Every
* rise is matched to the CLK edge it should follow, so a pulse that starts
* inside a CLK high phase shows as a large lag even when its width passes.
let half = vhalf
let lost = 0
let errors = 0
let width_min = 1e3
let low_min = 1e3
let lag_max = -1e3
let fall_last = -1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let first = 2 + $k*span
  let t_from = tclk0 + first*tper + ($k + 0.5)*tper/16
  let t_to = tclk0 + (first + span)*tper + ($k + 1.5)*tper/16
  if $k = 15
    let t_to = tidle0
  end
  let count = 0
  foreach j 1 2 3 4 5
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(gclk)=$&half rise=$j from=$&t_from to=$&t_to
    if t_rise > 0
      let count = count + 1
      let t_end = t_rise + 2*tper
      meas tran t_fall when v(gclk)=$&half fall=1 from=$&t_rise to=$&t_end
      if t_fall > 0
        let width = 1e9*(t_fall - t_rise)
        if width < width_min
          let width_min = width
        end
        if fall_last > 0
          let low = 1e9*(t_rise - fall_last)
          if low < low_min
            let low_min = low
          end
        end
        let fall_last = t_fall
        let lag = 1e9*(t_rise - tclk0 - (first + $j)*tper)
        if abs(lag) > lag_max
          let lag_max = abs(lag)
        end
      else
        echo "event $k: pulse $j has no falling edge"
        let lost = lost + 1
      end
    end
  end
  if count <> hold
    let errors = errors + 1
  end
  echo "event $k: $&count pulses, $&hold expected"
end

*==============================================================================
* Idle charge per clock edge
*==============================================================================
* The stretch holds whole periods and starts a quarter period after a rising
* edge, so no edge lies on its ends. Any pulse in it counts as an error.
let t_rise = -1
meas tran t_rise when v(gclk)=$&half rise=1 from=$&tidle0 to=$&tidle1
if t_rise > 0
  echo "pulse in the idle stretch at $&t_rise"
  let errors = errors + 1
end

let q_run = 1
let q_low = 1
let q_high = 1
meas tran q_run integ i(vrun) from=$&tidle0 to=$&tidle1
meas tran q_low integ i(vlow) from=$&tidle0 to=$&tidle1
meas tran q_high integ i(vhigh) from=$&tidle0 to=$&tidle1

*==============================================================================
* Figures
*==============================================================================
if lost = 0 and width_min < 1e3
  echo "gclk_min_ns = $&width_min"
  echo "gclk_low_min_ns = $&low_min"
  echo "gclk_lag_max_ns = $&lag_max"
else
  echo "gclk_min_ns failed: $&lost pulses not measured"
end
echo "pulse_errors = $&errors"

* Drawn charge is negative in the source currents, so each is at most zero.
if q_run < 1 and q_low < 1 and q_high < 1
  let edges = 2*nidle
  let idle_fc_per_edge = -1e15*(q_run - (q_low + q_high)/2)/edges
  let idle_run_pa = -1e12*q_run/(tidle1 - tidle0)
  let idle_stopped_pa = -1e12*(q_low + q_high)/2/(tidle1 - tidle0)
  echo "idle_fc_per_edge = $&idle_fc_per_edge"
  echo "idle_run_pa = $&idle_run_pa"
  echo "idle_stopped_pa = $&idle_stopped_pa"
else
  echo "idle_fc_per_edge failed: no idle charge measured"
end
.endc
.end
