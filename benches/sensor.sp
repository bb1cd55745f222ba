* sensor.sp  Drain sensor: input A offset and lag, input B trip, timing, current
*------------------------------------------------------------------------------

*==============================================================================
* Timing
*==============================================================================
* Each side runs the controller's sequence: auto-zero, a calibration short
* with input A, then a battery phase with input B. SIDE changes between the
* sides. Clock edges fall on tclk0 + n*tper.
.param tper    = 62.5n
.param tclk0   = 10n
.param lx      = 330u
.param cpz     = 16.8n
.param resr    = 9.5
.param ron     = 0.35
.param lb      = 2n
.param cdie    = 1n
.param tedge   = 2n
.param v0      = 1.0
.param t4      = {1.5708*sqrt(lx*cpz)}
.param ipk     = {v0*sqrt(cpz/lx)}

* input A: the short runs at the trial slope through zero, then the current
* eases off and v_PZ comes back through zero at 20 mV/us for the static trip
.param tramp   = 150n
.param tslow   = {2u*max(1, v0)}
.param ia_slow = {-20e3*cpz}

* input B: the battery phase from 6.5 mA forward at 8.5 mA/us, then back to
* 0.6 mA forward and through zero again at 2 mA/us for the static trip
.param ib0     = 6.5m
.param slope_b = 8.5e3
.param ib_low  = -3m
.param ib_back = 0.6m
.param slope_s = 2e3
.param ib_end  = -2.6m

* side 0 starts at clock 16, side 1 40 clocks after side 0 ends
.param n0      = 16
.param ngap    = 40

.param ton0    = {tclk0 + n0*tper}
.param taz0    = {ton0 + 15*tper}
.param tsh0    = {ton0 + 16*tper}
.param tst10   = {tsh0 + 54.667*tper}
.param tst20   = {tsh0 + 57.667*tper}
.param tae0    = {tsh0 + 59.167*tper}
.param tbat0   = {tclk0 + tper*(floor((tae0 + tramp + tslow - tclk0)/tper) + 1)}
.param tfe0    = {tbat0 + 20n + (ib0 - ib_low)/slope_b}
.param tsl0    = {tfe0 + 0.4u}
.param tend0   = {tsl0 + (ib_back - ib_end)/slope_s}
.param toff0   = {tclk0 + tper*(floor((tend0 - tclk0)/tper) + 2)}
.param tsa0    = {tclk0 + tper*(floor((tae0 - tclk0)/tper) + 2)}
.param nsa0    = {floor((tend0 - tsa0)/tper) + 1}

.param ton1    = {toff0 + ngap*tper}
.param taz1    = {ton1 + 15*tper}
.param tsh1    = {ton1 + 16*tper}
.param tst11   = {tsh1 + 54.667*tper}
.param tst21   = {tsh1 + 57.667*tper}
.param tae1    = {tsh1 + 59.167*tper}
.param tbat1   = {tclk0 + tper*(floor((tae1 + tramp + tslow - tclk0)/tper) + 1)}
.param tfe1    = {tbat1 + 20n + (ib0 - ib_low)/slope_b}
.param tsl1    = {tfe1 + 0.4u}
.param tend1   = {tsl1 + (ib_back - ib_end)/slope_s}
.param toff1   = {tclk0 + tper*(floor((tend1 - tclk0)/tper) + 2)}
.param tsa1    = {tclk0 + tper*(floor((tae1 - tclk0)/tper) + 2)}
.param nsa1    = {floor((tend1 - tsa1)/tper) + 1}

.param tmid    = {(toff0 + ton1)/2}
.param nsa     = {floor((tend1 - tsa0)/tper) + 1}
.param tstop   = {toff1 + 10u}

.csparam vdd   = {vdd}
.csparam tper  = {tper}
.csparam tclk0 = {tclk0}
.csparam tramp = {tramp}
.csparam taz0  = {taz0}
.csparam taz1  = {taz1}
.csparam tsh0  = {tsh0}
.csparam tsh1  = {tsh1}
.csparam tst10 = {tst10}
.csparam tst20 = {tst20}
.csparam tst11 = {tst11}
.csparam tst21 = {tst21}
.csparam tae0  = {tae0}
.csparam tae1  = {tae1}
.csparam tbat0 = {tbat0}
.csparam tbat1 = {tbat1}
.csparam tfe0  = {tfe0}
.csparam tfe1  = {tfe1}
.csparam tsl0  = {tsl0}
.csparam tsl1  = {tsl1}
.csparam tend0 = {tend0}
.csparam tend1 = {tend1}
.csparam toff1 = {toff1}
.csparam tstop = {tstop}

*==============================================================================
* Supplies and bias
*==============================================================================
* The battery current charges 100 nF behind 0.2 ohm and 2 nH, which ring with
* the die capacitance at the pin: a damped sine of I*sqrt(L/C) at
* 1/(2*pi*sqrt(L*C)), decaying with 2*L/R. The ring is written out because an
* explicit 2 nH stalled trapezoidal runs.
GQB    0        vq       ibt      0        1
CQB    vq       0        100n
RQB    vq       0        1e9
BVB    vb_s     0        v = vb + 0.2*v(ibt) + v(vq) + v(ring0) + v(ring1)
BRG0   ring0    0        v = time > tbat0 ? ib0*sqrt(lb/cdie)*exp(-(time-tbat0)/(2*lb/0.2))
+                          *sin((time-tbat0)/sqrt(lb*cdie))*(1-exp(-(time-tbat0)/tedge)) : 0
BRG1   ring1    0        v = time > tbat1 ? ib0*sqrt(lb/cdie)*exp(-(time-tbat1)/(2*lb/0.2))
+                          *sin((time-tbat1)/sqrt(lb*cdie))*(1-exp(-(time-tbat1)/tedge)) : 0
VMVB   vb_s     vb_dut   0

VVDD   vdd      0        {vdd}
VMDD   vdd      vdd_dut  0

* The reference runs from a clean v_B: its start-up node is a few-nA node
* behind 1.5 pF, and the ring above stalled trapezoidal runs there.
VVBR   vbr      0        {vb}
XREF   vbr      0        vdd ibias vdd vdd bias_ok reference

*==============================================================================
* Power stage stand-in
*==============================================================================
* The inductor current of each side (forward positive) drains the transducer
* capacitance and enters v_B during the battery phase. The ground switch
* that is on carries it through R_on.
VIL0   il0      0        pwl(0 0 {tsh0} 0
+ {tsh0+1*t4/8} {ipk*0.19509} {tsh0+2*t4/8} {ipk*0.38268} {tsh0+3*t4/8} {ipk*0.55557}
+ {tsh0+4*t4/8} {ipk*0.70711} {tsh0+5*t4/8} {ipk*0.83147} {tsh0+6*t4/8} {ipk*0.92388}
+ {tsh0+7*t4/8} {ipk*0.98079} {tae0} {ipk}
+ {tae0+tramp} {ia_slow} {tbat0} {ia_slow} {tbat0+20n} {ib0} {tfe0} {ib_low}
+ {tfe0+0.3u} {ib_back} {tsl0} {ib_back} {tend0} {ib_end} {tend0+30n} 0)
VIL1   il1      0        pwl(0 0 {tsh1} 0
+ {tsh1+1*t4/8} {ipk*0.19509} {tsh1+2*t4/8} {ipk*0.38268} {tsh1+3*t4/8} {ipk*0.55557}
+ {tsh1+4*t4/8} {ipk*0.70711} {tsh1+5*t4/8} {ipk*0.83147} {tsh1+6*t4/8} {ipk*0.92388}
+ {tsh1+7*t4/8} {ipk*0.98079} {tae1} {ipk}
+ {tae1+tramp} {ia_slow} {tbat1} {ia_slow} {tbat1+20n} {ib0} {tfe1} {ib_low}
+ {tfe1+0.3u} {ib_back} {tsl1} {ib_back} {tend1} {ib_end} {tend1+30n} 0)
VIBT0  ibt      ibt1     pwl(0 0 {tbat0} 0 {tbat0+20n} {ib0} {tfe0} {ib_low}
+ {tfe0+0.3u} {ib_back} {tsl0} {ib_back} {tend0} {ib_end} {tend0+30n} 0)
VIBT1  ibt1     0        pwl(0 0 {tbat1} 0 {tbat1+20n} {ib0} {tfe1} {ib_low}
+ {tfe1+0.3u} {ib_back} {tsl1} {ib_back} {tend1} {ib_end} {tend1+30n} 0)

* transducer capacitance, magnitude of v_PZ
GC0    vc0      0        il0      0        1
CC0    vc0      0        {cpz}
RC0    vc0      vpk      1e9
GC1    vc1      0        il1      0        1
CC1    vc1      0        {cpz}
RC1    vc1      vpk      1e9
VPK    vpk      0        {v0}

* phases: auto-zero (the other node floats), short, battery
VAZ0   az0      0        pwl(0 1 {tsh0} 1 {tsh0+2n} 0)
VSH0   sh0      0        pwl(0 0 {tsh0} 0 {tsh0+2n} 1 {tbat0} 1 {tbat0+2n} 0)
VBT0   bt0      0        pwl(0 0 {tbat0} 0 {tbat0+2n} 1 {toff0} 1 {toff0+2n} 0)
VAZ1   az1      0        pwl(0 1 {tsh1} 1 {tsh1+2n} 0)
VSH1   sh1      0        pwl(0 0 {tsh1} 0 {tsh1+2n} 1 {tbat1} 1 {tbat1+2n} 0)
VBT1   bt1      0        pwl(0 0 {tbat1} 0 {tbat1+2n} 1 {toff1} 1 {toff1+2n} 0)

* side 0: GB on, SWT floats, shorts or goes to v_B
BON0   on0      0        v = -ron*v(il0)
BPZ0   vpz0     0        v = v(vc0) - resr*v(il0)
BOT0   ot0      0        v = v(az0)*(v(on0) + v(vpz0)) + v(sh0)*ron*v(il0) + v(bt0)*v(vb_s)

* side 1: GT on, SWB floats, shorts or goes to v_B
BON1   on1      0        v = -ron*v(il1)
BPZ1   vpz1     0        v = resr*v(il1) - v(vc1)
BOT1   ot1      0        v = v(az1)*(v(on1) - v(vpz1)) + v(sh1)*ron*v(il1) + v(bt1)*v(vb_s)

* The nodes pass from side 0 to side 1 over 1 us in the gap: SWB rises to
* v0 and PZ leaves the residual of side 0, which stalled runs as steps.
VW0    w0       0        pwl(0 1 {tmid-0.5u} 1 {tmid+0.5u} 0)
BSWT   swt_s    0        v = v(w0)*v(ot0) + (1 - v(w0))*v(on1)
BSWB   swb_s    0        v = v(w0)*v(on0) + (1 - v(w0))*v(ot1)
BPZ    pz_s     0        v = v(w0)*(v(on0) + v(vpz0)) + (1 - v(w0))*(v(ot1) + v(vpz1))
RSWT   swt_s    swt      1
RSWB   swb_s    swb      1
RPZ    pz_s     pz       10

*==============================================================================
* Controller signals through kit inverters
*==============================================================================
VENB   enb      0        pwl(0 {vdd} {ton0} {vdd} {ton0+1n} 0 {toff0} 0 {toff0+1n} {vdd}
+                            {ton1} {vdd} {ton1+1n} 0 {toff1} 0 {toff1+1n} {vdd})
VAZB   azb      0        pwl(0 {vdd} {ton0} {vdd} {ton0+1n} 0 {taz0} 0 {taz0+1n} {vdd}
+                            {ton1} {vdd} {ton1+1n} 0 {taz1} 0 {taz1+1n} {vdd})
VSELB  selb     0        pwl(0 {vdd} {ton0} {vdd} {ton0+1n} 0 {tbat0} 0 {tbat0+1n} {vdd}
+                            {ton1} {vdd} {ton1+1n} 0 {tbat1} 0 {tbat1+1n} {vdd})
VSIDB  sideb    0        pwl(0 {vdd} {tmid} {vdd} {tmid+1n} 0)
XIEN   en       enb      vdd 0 sg13g2_inv_1
XIAZ   az       azb      vdd 0 sg13g2_inv_1
XISL   sela     selb     vdd 0 sg13g2_inv_1
XISD   side     sideb    vdd 0 sg13g2_inv_1

* strobes: every clock from the slow input-A ramp to the end of the battery
* phase, and two calibration strobes per side at 2/3 of a clock after an edge
* One pulse train serves both sides. Two trains on the same clock grid give
* breakpoints that differ by rounding, and the run stops on them.
* XBSTB stands for the vernier's output buffer, which squares an RC ramp of
* a few ns, so the requests ramp over 3 ns.
VSA    sa       0        pulse(0 1 {tsa0-1.5n} 3n 3n {tper/2-3n} {tper} {nsa})

* Breakpoints 0.1 ns apart where each request crosses the buffer threshold.
* Without them ngspice doubled its step from the ramp start until one step
* of 0.5 to 1 ns spanned the buffer edge and the latch decision. Newton
* failed there and gear never recovered, down to 1e-20 s, whatever node it
* then named. These sources set breakpoints only and drive nothing. They
* keep 0.05 ns clear of the clock edges, where other sources break.
VKS    ks       0        pulse(0 1 {tsa0-0.15n} 0.1n 0.1n 0.1n {tper} {nsa})
VKT    kt       0        pwl(0 0 {tst10+0.35n} 0 {tst10+0.45n} 1 {tst10+0.55n} 1 {tst10+0.65n} 0
+                            {tst20+0.35n} 0 {tst20+0.45n} 1 {tst20+0.55n} 1 {tst20+0.65n} 0
+                            {tst11+0.35n} 0 {tst11+0.45n} 1 {tst11+0.55n} 1 {tst11+0.65n} 0
+                            {tst21+0.35n} 0 {tst21+0.45n} 1 {tst21+0.55n} 1 {tst21+0.65n} 0)
VGT    gt       0        pwl(0 0 {tsa0-tper/4} 0 {tsa0-tper/4+1n} 1
+                            {tsa0+nsa0*tper-tper/4} 1 {tsa0+nsa0*tper-tper/4+1n} 0
+                            {tsa1-tper/4} 0 {tsa1-tper/4+1n} 1
+                            {tsa1+nsa1*tper-tper/4} 1 {tsa1+nsa1*tper-tper/4+1n} 0)
VT10   tr       r3       pulse(0 1 {tst10-1n} 3n 3n {tper-6n} {tper} 1)
VT20   r3       r4       pulse(0 1 {tst20-1n} 3n 3n {tper-6n} {tper} 1)
VT11   r4       r5       pulse(0 1 {tst11-1n} 3n 3n {tper-6n} {tper} 1)
VT21   r5       0        pulse(0 1 {tst21-1n} 3n 3n {tper-6n} {tper} 1)
BREQ   req      0        v = vdd*(v(sa)*v(gt) + v(tr))
XBSTB  stb      req      vdd 0 sg13g2_buf_1

*==============================================================================
* Device under test
*==============================================================================
XDUT   pz swt swb en az sela side stb dec ibias vb_dut vdd_dut 0 drain_sensor

* controller input and wiring
XLOAD  dec_load dec      vdd 0 sg13g2_inv_1
CSTB   stb      0        20f
CDEC   dec      0        10f
CEN    en       0        10f
CAZ    az       0        10f
CSELA  sela     0        10f
CSIDE  side     0        10f

* The auto-zero storage nodes hold charge only, so they start at ground.
.ic v(xdut.i2p)=0 v(xdut.i2n)=0 v(xdut.lip)=0 v(xdut.lin)=0

* A 1 ns step limit keeps runs from stalling at the strobe edges.
.tran 0.2n {tstop} 0 1n

.control
save v(pz) v(swt) v(stb) v(dec) v(il0) v(il1) i(vmvb) i(vmdd) v(xdut.o3p) v(xdut.o3n)
run

let vh = vdd/2
let da = v(pz) - v(swt)
let d3 = v(xdut.o3p) - v(xdut.o3n)
let errors = 0
let failed = 0
let dec_worst = 0
let settle_worst = 0

foreach side 0 1
  if $side = 0
    let tazf = taz0
    let tsh = tsh0
    let tst1 = tst10
    let tst2 = tst20
    let tae = tae0
    let tbat = tbat0
    let tfe = tfe0
    let tsl = tsl0
    let tend = tend0
    let want1 = 1
  else
    let tazf = taz1
    let tsh = tsh1
    let tst1 = tst11
    let tst2 = tst21
    let tae = tae1
    let tbat = tbat1
    let tfe = tfe1
    let tsl = tsl1
    let tend = tend1
    let want1 = 0
  end

  * bias drift over the last 300 ns of the auto-zero
  let wa = tazf - 300n
  let wb = tazf - 200n
  let wc = tazf - 100n
  meas tran ivb_a avg i(vmvb) from=$&wa to=$&wb
  meas tran ivb_b avg i(vmvb) from=$&wc to=$&tazf
  let settle = 100*abs(ivb_b - ivb_a)/ivb_b
  if settle > settle_worst
    let settle_worst = settle
  end

  * calibration strobes: DEC is read on the next clock edge
  foreach k 1 2
    if $k = 1
      let ts = tst1
      let want = want1
    else
      let ts = tst2
      let want = 1 - want1
    end
    let tread = ts + tper/3 - 0.5n
    let dpre = -1
    let dread = -1
    meas tran dpre find v(dec) at=$&ts
    meas tran dread find v(dec) at=$&tread
    let pre = 0
    if dpre > vh
      let pre = 1
    end
    let got = 0
    if dread > vh
      let got = 1
    end
    if got <> want
      let errors = errors + 1
    end

    * decision time only where DEC changes, so no search comes back empty
    if got <> pre
      let tflip = -1
      let tstb = -1
      let w1 = ts - 2n
      meas tran tstb when v(stb)=$&vh rise=1 from=$&w1 to=$&tread
      meas tran tflip when v(dec)=$&vh cross=1 from=$&ts to=$&tread
      if (tflip > 0) & (tstb > 0)
        let dt = 1e9*(tflip - tstb)
        if dt > dec_worst
          let dec_worst = dt
        end
      else
        let failed = failed + 1
      end
    end
  end

  * input A: static trip where v_PZ comes back through zero
  let w0 = tae + tramp
  let tflip = -1
  let tstb = -1
  if $side = 0
    meas tran tflip when v(dec)=$&vh rise=1 from=$&w0 to=$&tbat
  else
    meas tran tflip when v(dec)=$&vh fall=1 from=$&w0 to=$&tbat
  end
  if tflip > 0
    let w1 = tflip - tper
    meas tran tstb when v(stb)=$&vh rise=last from=$&w1 to=$&tflip
  end
  if tstb > 0
    let tprev = tstb - tper
    meas tran a_now find da at=$&tstb
    meas tran a_prev find da at=$&tprev
    meas tran o_now find d3 at=$&tstb
    meas tran o_prev find d3 at=$&tprev
    let off_$side = 1000*(a_now + a_prev)/2
    let o3trip = (o_now + o_prev)/2
    let dt = 1e9*(tflip - tstb)
    if dt > dec_worst
      let dec_worst = dt
    end

    * input A lag at the trial slope: time from the input passing its static
    * trip level to stage 3 passing the level that tripped the latch
    * Stage 3 is searched from 1 us before the input crossing, past the
    * steps at the start of the short.
    let aoff = off_$side/1000
    let tin = -1
    let tout = -1
    if $side = 0
      meas tran tin when da=$&aoff fall=1 from=$&tsh to=$&tae
    else
      meas tran tin when da=$&aoff rise=1 from=$&tsh to=$&tae
    end
    let w2 = tin - 1u
    if (tin > 0) & ($side = 0)
      meas tran tout when d3=$&o3trip rise=1 from=$&w2 to=$&tae
    end
    if (tin > 0) & ($side = 1)
      meas tran tout when d3=$&o3trip fall=1 from=$&w2 to=$&tae
    end
    if (tin > 0) & (tout > 0)
      let lag_$side = 1e9*(tout - tin)
    else
      let failed = failed + 1
    end
  else
    let failed = failed + 1
  end

  * input B at the battery-phase slope: the phase ends on the next clock edge
  let tflip = -1
  let tstb = -1
  meas tran tflip when v(dec)=$&vh rise=1 from=$&tbat to=$&tfe
  if tflip > 0
    let w1 = tflip - tper
    meas tran tstb when v(stb)=$&vh rise=last from=$&w1 to=$&tflip
  end
  if tstb > 0
    let tread = tclk0 + tper*floor((tstb - tclk0)/tper + 0.5) + tper
    let dt = 1e9*(tflip - tstb)
    if dt > dec_worst
      let dec_worst = dt
    end
    if tflip < tread
      meas tran i_stb find v(il$side) at=$&tstb
      meas tran i_end find v(il$side) at=$&tread
      let fast_$side = -1000*i_stb
      let end_$side = -1000*i_end
    else
      let failed = failed + 1
    end
  else
    let failed = failed + 1
  end

  * input B on the slow ramp
  let tflip = -1
  let tstb = -1
  meas tran tflip when v(dec)=$&vh rise=1 from=$&tsl to=$&tend
  if tflip > 0
    let w1 = tflip - tper
    meas tran tstb when v(stb)=$&vh rise=last from=$&w1 to=$&tflip
  end
  if tstb > 0
    let tprev = tstb - tper
    meas tran i_now find v(il$side) at=$&tstb
    meas tran i_prev find v(il$side) at=$&tprev
    let trip_$side = -1000*(i_now + i_prev)/2
    let dt = 1e9*(tflip - tstb)
    if dt > dec_worst
      let dec_worst = dt
    end
  else
    let failed = failed + 1
  end
end

* supply current while strobing every clock, and 5 to 10 us after disable
let wa = tsl0
let wb = tend0
meas tran ivb_on avg i(vmvb) from=$&wa to=$&wb
meas tran idd_on avg i(vmdd) from=$&wa to=$&wb
let wa = toff1 + 5u
let wb = toff1 + 10u
meas tran ivb_off avg i(vmvb) from=$&wa to=$&wb
meas tran idd_off avg i(vmdd) from=$&wa to=$&wb

let tlast = time[length(time) - 1]
if tlast < tstop - 1n
  let failed = failed + 1
end

if failed = 0
  let offset_a = off_0
  if abs(off_1) > abs(off_0)
    let offset_a = off_1
  end
  let lag_a = max(lag_0, lag_1)
  let trip = trip_0
  if abs(trip_1 - 1) > abs(trip_0 - 1)
    let trip = trip_1
  end
  let ibat_end = max(end_0, end_1)
  let ien = 1e6*(ivb_on + idd_on)
  let ioff = 1e9*(ivb_off + idd_off)
  echo "offset_a0_mv = $&off_0"
  echo "offset_a1_mv = $&off_1"
  echo "offset_a_mv = $&offset_a"
  echo "lag_a0_ns = $&lag_0"
  echo "lag_a1_ns = $&lag_1"
  echo "lag_a_ns = $&lag_a"
  echo "trip0_ma = $&trip_0"
  echo "trip1_ma = $&trip_1"
  echo "trip_ma = $&trip"
  echo "trip_fast0_ma = $&fast_0"
  echo "trip_fast1_ma = $&fast_1"
  echo "ibat_end_ma = $&ibat_end"
  echo "decision_ns = $&dec_worst"
  echo "trial_errors = $&errors"
  echo "bias_settle_pct = $&settle_worst"
  echo "ien_ua = $&ien"
  echo "ioff_na = $&ioff"
else
  echo "sensor: $&failed measurements failed"
end
.endc
.end
