* sensor_ripple.sp  Drain sensor: input-A trip shift under rail ripple
*------------------------------------------------------------------------------

*==============================================================================
* Timing
*==============================================================================
* One run per case. Each run auto-zeroes, shorts input A as in a calibration
* trial, and then searches the input-A trip with one strobe per ripple period,
* so every strobe sees one ripple edge at the same offset and polarity.
.param tper    = 62.5n
.param v0      = 1.0
.param lx      = 330u
.param cpz     = 14.5n
.param slope   = {v0/sqrt(lx*cpz)}
.param lsb     = {tper/3}

* ripple: 1 MHz square, up edges centred on 0.5 us + k us, down edges on k us
.param arip    = 0.1
.param tedge   = 10n
.param tgrid   = 1u

* case: edge offset from the strobe (ns) and edge direction (0 up, 1 down)
.param offset  = 0
.param pol     = 0

* The auto-zero runs through the ripple and ends 250 ns after a down edge,
* so the zero is stored with both rails low and settled. Up edges then step
* away from the stored level, and down edges step back to it after 500 ns at
* the other level, which covers a zero stored at either level.
.param taz     = 1.25u
.param tsh     = {taz + tper}
.param tramp   = {v0/slope}

* trip search: 6 strobes, steps of 8 mV halving, range +/-16 mV of v_PZ
* Every search starts from zero, so a quiet run and a ripple run take the
* same steps until their trips differ by more than the last step.
.param nstb    = 6
.param dstep   = 8m
.param tstb0   = {4.5u - pol*0.5u - offset*1n}
.param tupd0   = {tstb0 + 2*tper}
.param tw      = 100n
.param tstop   = {tupd0 + (nstb - 1)*tgrid + 2*tw}
.param dlast   = {dstep*exp(-0.693147*(nstb - 1))}

.csparam tper  = {tper}
.csparam vdd   = {vdd}
.csparam slope = {slope}
.csparam lsb   = {lsb}
.csparam tgrid = {tgrid}
.csparam tstb0 = {tstb0}
.csparam tupd0 = {tupd0}
.csparam tw    = {tw}
.csparam dstep = {dstep}
.csparam dlast = {dlast}
.csparam nstb  = {nstb}
.csparam tstop = {tstop}

*==============================================================================
* Rails with ripple
*==============================================================================
* The reference and the controller cells run from the rippled rails too.
VRIP   rip      0        pulse(0 {arip} {0.5u - tedge/2} {tedge} {tedge} {0.5u - tedge} {tgrid})
VVB    vb_n     vbr      {vb}
EVB    vbr      0        rip      0        1
VVDD   vdd_n    vdr      {vdd}
EVDD   vdr      0        rip      0        1

XREF   vb_n     0        vdd_n    ibias    vdd_n    vdd_n    bias_ok  reference

*==============================================================================
* Input A
*==============================================================================
* Side 0. PZ and SWT sit at v0 through the auto-zero. SWT drops to ground as
* the short starts, and PZ falls at the trial slope to the search level X.
* X is v_PZ - v_SWT in volts, held on CX and stepped after each strobe.
VR     r        0        pwl(0 1 {tsh} 1 {tsh + tramp} 0)
BPZ    pz_s     0        v = v0*v(r) + v(x)*(1 - v(r))
VSWT   swt_s    0        pwl(0 {v0} {tsh} {v0} {tsh + 2n} 0)
RPZ    pz_s     pz       10
RSWT   swt_s    swt      1
RSWB   swb      0        1

* successive approximation of the trip
* After strobe n the gate integrates one step of dstep/2^n, down if DEC is
* high (input above the trip), up if it is low.
VGATE  gate     0        pulse(0 1 {tupd0} 5n 5n {tw - 5n} {tgrid} {nstb})
BSAR   0        x        i = 1n/tw*dstep*exp(-0.693147*floor((time - tupd0)/tgrid + 0.5))
+                          *v(gate)*tanh(20*(vdd/2 - v(dec)))
CX     x        0        1n
RX     x        0        1e12

*==============================================================================
* Controller signals
*==============================================================================
* enabled from the operating point, input A, side 0
VENB   enb      0        0
VAZB   azb      0        pwl(0 0 {taz} 0 {taz + 1n} {vdd})
VSELB  selb     0        0
VSIDB  sideb    0        {vdd}
XIEN   en       enb      vdd_n 0 sg13g2_inv_1
XIAZ   az       azb      vdd_n 0 sg13g2_inv_1
XISL   sela     selb     vdd_n 0 sg13g2_inv_1
XISD   side     sideb    vdd_n 0 sg13g2_inv_1

* strobes one clock wide, centred requests as in the sensor bench
* VKS only sets breakpoints where the request crosses the buffer threshold.
VSA    sa       0        pulse(0 1 {tstb0 - 1.5n} 3n 3n {tper - 6n} {tgrid} {nstb})
VKS    ks       0        pulse(0 1 {tstb0 - 0.15n} 0.1n 0.1n 0.1n {tgrid} {nstb})
BREQ   req      0        v = v(vdd_n)*v(sa)
XBSTB  stb      req      vdd_n 0 sg13g2_buf_1

*==============================================================================
* Device under test
*==============================================================================
XDUT   pz swt swb en az sela side stb dec ibias vb_n vdd_n 0 drain_sensor

XLOAD  dec_load dec      vdd_n 0 sg13g2_inv_1
CSTB   stb      0        20f
CDEC   dec      0        10f
CEN    en       0        10f
CAZ    az       0        10f
CSELA  sela     0        10f
CSIDE  side     0        10f

* The DEC keeper comes out of the operating point balanced, and at ff_70C it
* stays there until the first strobe. It starts high, so the first strobe,
* just below the trip, must clear it.
.ic v(dec)={vdd}

.tran 0.2n {tstop} 0 50n

.control
set num_threads=1
save v(x) v(dec)

* offsets of the edge from the strobe, -60 to +30 ns
let offsets = 6*vector(16) - 60
let ncase = length(offsets)
let trip = vector(2*ncase + 2)
let late = 0
let decision = 0
let vh = vdd/2
let failed = 0
let icase = 0

* each polarity: one quiet run, then one run per offset
let pol = 0
while pol < 2
  let k = -1
  while k < ncase
    if k < 0
      alterparam arip = 0
      alterparam offset = 0
    else
      let offset = offsets[k]
      alterparam arip = 0.1
      alterparam offset = $&offset
    end
    alterparam pol = $&pol
    reset
    run

    * the search must end inside its range, and the run at tstop
    let xend = v(x)[length(v(x)) - 1]
    let tlast = time[length(time) - 1]
    if (tlast < tstop - 1n) | (abs(xend) > 2*dstep - 1.5*dlast)
      let const.failed = const.failed + 1
      echo "case $&icase: search failed"
    else
      let const.trip[icase] = xend
    end

    * DEC must not change between the controller's read and the step
    let n = 0
    while n < nstb
      let tstb = tstb0 + n*tgrid
      let tpre = tstb - 1n
      let tread = tstb + tper/3 - 0.5n
      let tstep = tupd0 + n*tgrid + tw/2
      meas tran dpre find v(dec) at=$&tpre
      meas tran dread find v(dec) at=$&tread
      meas tran dstepped find v(dec) at=$&tstep
      if (dread - vdd/2)*(dstepped - vdd/2) < 0
        let const.late = const.late + 1
      end

      * decision time, request centre to DEC at half of VDD
      if (dpre - vdd/2)*(dstepped - vdd/2) < 0
        let tflip = -1
        meas tran tflip when v(dec)=$&vh cross=1 from=$&tstb to=$&tstep
        if tflip > 0
          if tflip - tstb > decision
            let const.decision = tflip - tstb
          end
        else
          let const.failed = const.failed + 1
        end
      end
      let n = n + 1
    end

    destroy $curplot
    let const.icase = icase + 1
    let const.k = k + 1
  end
  let const.pol = pol + 1
end

* shifts against the quiet trip of the same polarity
* Each search brackets its trip to +/- dlast, so the figures add 2*dlast to
* the largest difference and stay an upper bound.
if failed = 0
  let worst = -1
  let worst_shift = 0
  let worst_offset = 0
  let worst_edge = 0
  let worst_pol = vector(2)*0
  echo "edge  offset_ns  trip_mv  shift_mv  shift_lsb"
  let pol = 0
  while pol < 2
    let quiet = trip[pol*(ncase + 1)]
    let k = 0
    while k < ncase
      let shift = trip[pol*(ncase + 1) + k + 1] - quiet
      let edge = 1 - 2*pol
      let trip_mv = 1000*trip[pol*(ncase + 1) + k + 1]
      let shift_mv = 1000*shift
      let shift_lsb = shift/slope/lsb
      let offset = offsets[k]
      echo "$&edge  $&offset  $&trip_mv  $&shift_mv  $&shift_lsb"
      if abs(shift) > worst
        let worst = abs(shift)
        let worst_shift = shift
        let worst_offset = offsets[k]
        let worst_edge = edge
      end
      if abs(shift) > worst_pol[pol]
        let worst_pol[pol] = abs(shift)
      end
      let k = k + 1
    end
    let pol = pol + 1
  end
  let bound = worst + 2*dlast
  let shift_lsb = bound/slope/lsb
  let shift_mv = 1000*bound
  let shift_up = (worst_pol[0] + 2*dlast)/slope/lsb
  let shift_down = (worst_pol[1] + 2*dlast)/slope/lsb
  let raw_mv = 1000*worst_shift
  let raw_ns = 1e9*worst_shift/slope
  let quiet_up = 1000*trip[0]
  let quiet_down = 1000*trip[ncase + 1]
  let resolution = 1000*dlast
  let decision_ns = 1e9*decision
  * the quiet runs keep the strobe timing of each polarity
  echo "trip_quiet_up_mv = $&quiet_up"
  echo "trip_quiet_down_mv = $&quiet_down"
  echo "ripple_shift_lsb = $&shift_lsb"
  echo "ripple_shift_mv = $&shift_mv"
  echo "ripple_shift_up_lsb = $&shift_up"
  echo "ripple_shift_down_lsb = $&shift_down"
  echo "ripple_worst_raw_mv = $&raw_mv"
  echo "ripple_worst_raw_ns = $&raw_ns"
  echo "ripple_worst_offset_ns = $&worst_offset"
  echo "ripple_worst_edge = $&worst_edge"
  echo "ripple_resolution_mv = $&resolution"
  echo "ripple_late_reads = $&late"
  echo "ripple_decision_ns = $&decision_ns"
else
  echo "sensor_ripple: $&failed measurements failed"
end
.endc
.end
