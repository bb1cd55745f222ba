* peak.sp  Peak detector: trip delay, arming, ripple, supply current
*------------------------------------------------------------------------------

*==============================================================================
* Half-cycle stimulus
*==============================================================================
* A sine current drives the two-branch transducer between PZ and SWB, and a
* link of 1.6 ohm stands in for L_X between PZ and SWT. Transition k starts
* d after the true peak near k*th. Both ground switches close, the old node
* is pulled to v_B for 3 us, the transducer is held at vr of the old polarity
* for the settle pause, swung to vpc of the new one in 7 us, and the new node
* is released. The slow branch keeps the old polarity through the swing, so
* the released node droops by a quarter of vpc + vr with a 40 us time constant.
.subckt half_cycles SWT SWB BLANK PEAK IBIAS VDD VDRV VB
+ f=120 dvoc=0.5 vpc=0.5 vr=0.5 d=260u hold=96u first=0
.param th  = {0.5/f}
.param ipk = {dvoc*3.14159265*f*(14.5n + 2.3n)}
.param tf  = {d + 140u}

* transducer
IPZ   SWB   PZ    sin(0 {ipk} {f})
RFST  PZ    NFST  9.5
CFST  NFST  SWB   14.5n
RSLW  PZ    NSLW  20k
CSLW  NSLW  SWB   2.3n
RPZ   PZ    SWB   1T

* node loads: damper and junctions
RDT   SWT   DMT   5.6k
CDT   DMT   0     25p
CJT   SWT   0     8p
RLT   SWT   0     1T
RDB   SWB   DMB   5.6k
CDB   DMB   0     25p
CJB   SWB   0     8p
RLB   SWB   0     1T

* switches as conductances ramped in 5 ns by 0-to-1 controls
BGT   SWT   0     I = V(SWT)*V(CGT)*2.5
BGB   SWB   0     I = V(SWB)*V(CGB)*2.5
BBT   SWT   VB    I = (V(SWT) - V(VB))*V(CBT)
BBB   SWB   VB    I = (V(SWB) - V(VB))*V(CBB)
BLK   PZ    SWT   I = (V(PZ) - V(SWT))*V(CLK)/1.6
BST   PZ    ST    I = (V(PZ) - V(ST))*V(CST)/10

* ground switch T, open while SWT floats and through its battery phase
VGT0  CGT0  0     1
VGT1  CGT1  CGT0  pulse(0 -1 {tf} 5n 5n {th - 139u - 10n} {2*th})
VGT2  CGT   CGT1  pulse(0 -1 {d + th + 2u} 5n 5n 3u {2*th})
VBT   CBT   0     pulse(0 1 {d + th + 2u + 5n} 5n 5n {3u - 10n} {2*th})

* ground switch B
VGB0  CGB0  0     1
VGB1  CGB1  CGB0  pulse(0 -1 {tf + th} 5n 5n {th - 139u - 10n} {2*th})
VGB2  CGB   CGB1  pulse(0 -1 {d + 2u} 5n 5n 3u {2*th})
VBB   CBB   0     pulse(0 1 {d + 2u + 5n} 5n 5n {3u - 10n} {2*th})

* link open and transducer state forced from the short to the release
VLK0  CLK0  0     1
VLK1  CLK   CLK0  pulse(0 -1 {d + 1u} 5n 5n {139u - 10n} {th})
VST   CST   0     pulse(0 1 {d + 5u + 10n} 5n 5n {135u - 20n} {th})
VSV1  ST1   0     pulse({-vr} {vr} {d + th/2} 1u 1u {th - 1u} {2*th})
VSV2  ST2   ST1   pulse(0 {vpc + vr} {tf - 7u} 7u 1u 10u {2*th})
VSV3  ST    ST2   pulse(0 {-vpc - vr} {tf - 7u + th} 7u 1u 10u {2*th})

* blank through the controller's output inverter, from reset to the first
* hold-off end, then through each transition and its hold-off. A nonzero
* first moves the first blank fall earlier, as after power-up. The two
* sources hand over with complementary 1 ns ramps.
.param early  = {first > 0 ? vdd : 0}
.param tfirst = {first > 0 ? first : tf}
VBL   BLM   0     pulse(0 {vdd} {tf + hold} 1n 1n {th - 140u - hold - 2n} {th})
VBF   BLS   BLM   pwl(0 0 {tfirst} 0 {tfirst + 1n} {early} {tf + hold} {early} {tf + hold + 1n} 0)
XBL   BLANK BLS   VDRV 0 sg13g2_inv_1

XDUT  SWT SWB BLANK PEAK IBIAS VDD 0 peak_detector
CPK   PEAK  0     5f
.ends half_cycles

*==============================================================================
* Cases
*==============================================================================
* a  120 Hz, 0.5 V pk-pk, vpc 0.5 V   ripple in its second half cycle
* b  120 Hz, 1.0 V pk-pk, vpc 2.0 V   largest pre-charge step and droop
* c  1 kHz, 1.0 V pk-pk, vpc 30 mV    calibration, ripple in the last half
* d  as a without ripple              bias late, first hold-off 60 us
* e  as c without ripple              bias late, first hold-off 60 us
* Cases d and e take their bias from a second reference whose v_B rises
* from 20 to 25 us, and their first blank falls 60 us after that. The
* power-up pass also starts their inner nodes at the rails.
.param hold  = 96u
.param tha   = {0.5/120}
.param da    = 260u
.param thc   = 0.5m
.param dc    = 40u
* twait is the shortest arming wait (settle timer's short interval at ff_70C)
.param twait = 45u
.param tstop = {2*tha + da + 10u}
.param falla = {da + 140u + hold}
.param first = 85u
.csparam tha   = {tha}
.csparam thc   = {thc}
.csparam twait = {twait}
.csparam vdd   = {vdd}

VDRV  VDRV  0     {vdd}
VVB   VB    0     {vb}
VDDB  VDDB  0     {vdd}

* Ripple is 100 mV pk-pk at 1 MHz with 10 ns edges. Case a sees it for
* 150 us from its second blank fall and from 300 us before its second peak
* to the next blank. Case c sees the second burst in step, which covers the
* armed stretch of its last half cycle at no extra cost in time steps.
VDDA  VDDA0 0     {vdd}
VRA1  VDDA1 VDDA0 pulse(0 0.1 {falla + tha} 10n 10n 490n 1u 150)
VRA2  VDDA  VDDA1 pulse(0 0.1 {2*tha - 300u} 10n 10n 490n 1u 550)
VDDC  VDDC0 0     {vdd}
VRC   VDDC  VDDC0 pulse(0 0.1 {2*tha - 300u} 10n 10n 490n 1u 550)

XREF  VB 0 IBA IBB IBC VDDB OKA reference
XA    SWTA SWBA BLA PKA IBA VDDA VDRV VB half_cycles f=120 dvoc=0.5 vpc=0.5  vr=0.5 d={da} hold={hold}
XB    SWTB SWBB BLB PKB IBB VDDB VDRV VB half_cycles f=120 dvoc=1.0 vpc=2.0  vr=2.0 d={da} hold={hold}
XC    SWTC SWBC BLC PKC IBC VDDC VDRV VB half_cycles f=1k  dvoc=1.0 vpc=0.03 vr=0.3 d={dc} hold={hold}

* late bias
VVBP  VBP   0     pwl(0 0 20u 0 25u {vb})
VDDD  VDDD  0     {vdd}
VDDE  VDDE  0     {vdd}
VIBX  IBX   0     0.8
XREFP VBP 0 IBD IBE IBX VDDD OKP reference
XD    SWTD SWBD BLD PKD IBD VDDD VDRV VB half_cycles f=120 dvoc=0.5 vpc=0.5  vr=0.5 d={da} hold={hold} first={first}
XE    SWTE SWBE BLE PKE IBE VDDE VDRV VB half_cycles f=1k  dvoc=1.0 vpc=0.03 vr=0.3 d={dc} hold={hold} first={first}

* Power-up states, used only by the pass with uic (the transient operating
* point ignores them). The store starts at VDD in case d and at ground in
* case e, N1 and OUT1 at rails, and DIFF at VDD, which kicks TAIL below
* ground when the blank switch takes it.
.ic v(xd.xdut.hold)={vdd} v(xd.xdut.y)={vdd} v(xd.xdut.n1)=0 v(xd.xdut.out1)=0 v(xd.xdut.diff)={vdd}
.ic v(xe.xdut.hold)=0 v(xe.xdut.y)=0 v(xe.xdut.n1)={vdd} v(xe.xdut.out1)=0 v(xe.xdut.diff)={vdd}

.tran 10n {tstop} 0 4u

.control
* The operating point comes from a 200 us transient with the supplies on and
* blank high. At ss_0C the usual route can fail gmin and source stepping, and
* the fallback after that left the offset store leaking about 1.5 pA.
optran 0 0 0 1u 200u 0
save v(pka) v(pkb) v(pkc) v(pkd) v(pke) v(bla) v(blb) v(blc) v(bld) v(ble)
+ v(swta) v(swba) v(swtb) v(swbb) v(swtc) v(swbc) v(swtd) v(swbd) v(swte) v(swbe)
+ i(vdda) i(vddb) i(vddc)
run
let vh = vdd/2
let npts = length(time)
let tlate = time[1,npts-1]

*==============================================================================
* Half cycles
*==============================================================================
* Half cycle k runs from blank fall k to blank rise k. Its true peak is the
* vertex of the floating node, the midpoint of its crossings 2 mV below the
* maximum. Arming copies the controller: PEAK is sampled twait after the
* blank falls, and while it reads high the sample waits for its fall and
* twait again. A PEAK rise between arming and the true peak is a false
* trigger, and the first rise after the peak is the trip. In cases d and e
* the first floating node is released after their early first blank, so
* its kick comes while armed. Arming time and early rises are therefore
* taken from cases a to c only.
let worst120 = -1
let worst1k = -1
let worstrip = -1
let least = 1e9
let falses = 0
let early = 0
let armmax = 0
let valid = 1
let ivdd = -1
let ivddarm = -1
let ivddblank = -1
foreach c a b c d e
  strcmp isa $c a
  strcmp isb $c b
  strcmp isc $c c
  strcmp isd $c d
  strcmp ise $c e
  set fast = 0
  if $isc = 0 | $ise = 0
    set fast = 1
  end
  set late = 0
  if $isd = 0 | $ise = 0
    set late = 1
  end
  let pkv = v(pk$c) gt vh
  let nhalf = 2
  let th = tha
  if $fast = 1
    let nhalf = 17
    let th = thc
  end
  let qarm = 0
  let tarmed = 0
  let k = 1
  while k le nhalf
    set kk = "$&k"
    let tfl = -1
    let trs = -1
    let tpk = -1
    let ttr = -1
    meas tran tfl when v(bl$c)=$&vh fall=$&k
    meas tran trs when v(bl$c)=$&vh rise=$&k
    if tfl < 0 | trs < 0
      let valid = 0
      echo "case $c half $kk: blank edges not found"
    else
      if k = 1
        let tfirst = tfl
      end
      let tsrch = (k - 0.25)*th
      set node = swt$c
      if k - 2*floor(k/2) = 0
        set node = swb$c
      end
      let vmx = -1
      let tup = -1
      let tdn = -1
      meas tran vmx max v($node) from=$&tsrch to=$&trs
      let vcut = vmx - 2m
      meas tran tup when v($node)=$&vcut rise=1 from=$&tsrch to=$&trs
      meas tran tdn when v($node)=$&vcut fall=1 from=$&tup to=$&trs
      if tup > 0 & tdn > 0
        let tpk = (tup + tdn)/2
      end
      if tpk < 0
        let valid = 0
        echo "case $c half $kk: no peak on the floating node"
      else
        let tarm = tfl + twait
        let n = 0
        while n < 4
          let pks = 0
          meas tran pks find v(pk$c) at=$&tarm
          if pks < vh
            break
          end
          let tlow = -1
          meas tran tlow when v(pk$c)=$&vh fall=1 from=$&tarm to=$&tpk
          if tlow < 0
            let tarm = tpk
            break
          end
          let tarm = tlow + twait
          let n = n + 1
        end
        if tarm ge tpk
          let valid = 0
          echo "case $c half $kk: not armed before the peak"
        else
          let up = pkv[1,npts-1] - pkv[0,npts-2]
          if $late = 0
            if tarm - tfl > armmax
              let armmax = tarm - tfl
            end
            let after = (tlate gt tfl) * (tlate lt tarm)
            let early = early + floor(mean((up gt 0.5)*after)*(npts - 1) + 0.5)
          end
          let armed = (tlate gt tarm) * (tlate lt tpk)
          let falses = falses + floor(mean((up gt 0.5)*armed)*(npts - 1) + 0.5)
          meas tran ttr when v(pk$c)=$&vh rise=1 from=$&tpk to=$&trs
          if ttr < 0
            let valid = 0
            echo "case $c half $kk: no trip before the next blank"
          else
            let dly = (ttr - tpk)*1e6
            if k = 1 | $isa = 0 | $isb = 0 | k = 17
              echo "trip_$c{$kk}_us = $&dly"
            end
            if dly < least
              let least = dly
            end
            let rippled = 0
            if $isa = 0 & k = 2
              let rippled = 1
            end
            if $isc = 0 & k = 17
              let rippled = 1
            end
            if rippled = 1
              if dly > worstrip
                let worstrip = dly
              end
            else
              if $fast = 1
                if dly > worst1k
                  let worst1k = dly
                end
              else
                if dly > worst120
                  let worst120 = dly
                end
              end
            end
          end
        end
      end
      if $isb = 0 | $isc = 0
        let qhalf = 0
        meas tran qhalf integ i(vdd$c) from=$&tfl to=$&trs
        let qarm = qarm + qhalf
        let tarmed = tarmed + trs - tfl
      end
    end
    let k = k + 1
  end

  * supply current from the first arming to the last blank, clean cases only,
  * in total and split into the armed stretches and the blanks between them
  if ($isb = 0 | $isc = 0) & valid = 1
    let qall = 0
    meas tran qall integ i(vdd$c) from=$&tfirst to=$&trs
    let inow = -1e9*qall/(trs - tfirst)
    let iarm = -1e9*qarm/tarmed
    let iblank = -1e9*(qall - qarm)/(trs - tfirst - tarmed)
    echo "ivdd_{$c}_na = $&inow"
    echo "ivdd_armed_{$c}_na = $&iarm"
    echo "ivdd_blank_{$c}_na = $&iblank"
    if inow > ivdd
      let ivdd = inow
    end
    if iarm > ivddarm
      let ivddarm = iarm
    end
    if iblank > ivddblank
      let ivddblank = iblank
    end
  end
end

if valid = 1
  let armus = armmax*1e6
  echo "trip_delay_us = $&worst120"
  echo "trip_delay_1k_us = $&worst1k"
  echo "trip_delay_ripple_us = $&worstrip"
  echo "trip_delay_min_us = $&least"
  echo "false_triggers = $&falses"
  echo "rises_before_arming = $&early"
  echo "arming_us = $&armus"
  echo "ivdd_na = $&ivdd"
  echo "ivdd_armed_na = $&ivddarm"
  echo "ivdd_blank_na = $&ivddblank"
end

*==============================================================================
* Trapezoidal rerun
*==============================================================================
* Whole-circuit runs use trapezoidal integration at reltol 1e-3 with trtol 7.
* The first 120 Hz trips and eight 1 kHz trips of each case are repeated
* that way.
reset
option method=trap reltol=1e-3 trtol=7
optran 0 0 0 1u 200u 0
tran 10n 4.6m 0 2u
let vh = vdd/2
let valid = 1
let trap120 = -1
let trap1k = -1
foreach c a b c d e
  strcmp isa $c a
  strcmp isb $c b
  strcmp isc $c c
  strcmp ise $c e
  set fast = 0
  if $isc = 0 | $ise = 0
    set fast = 1
  end
  let nhalf = 1
  let th = tha
  if $fast = 1
    let nhalf = 8
    let th = thc
  end
  let k = 1
  while k le nhalf
    let trs = -1
    let tpk = -1
    let ttr = -1
    meas tran trs when v(bl$c)=$&vh rise=$&k
    let tsrch = (k - 0.25)*th
    set node = swt$c
    if k - 2*floor(k/2) = 0
      set node = swb$c
    end
    let vmx = -1
    let tup = -1
    let tdn = -1
    meas tran vmx max v($node) from=$&tsrch to=$&trs
    let vcut = vmx - 2m
    meas tran tup when v($node)=$&vcut rise=1 from=$&tsrch to=$&trs
    meas tran tdn when v($node)=$&vcut fall=1 from=$&tup to=$&trs
    if tup > 0 & tdn > 0 & trs > 0
      let tpk = (tup + tdn)/2
      meas tran ttr when v(pk$c)=$&vh rise=1 from=$&tpk to=$&trs
    end
    if ttr < 0
      let valid = 0
      echo "trapezoidal case $c half $&k: no trip"
    else
      let dly = (ttr - tpk)*1e6
      if $fast = 1
        if dly > trap1k
          let trap1k = dly
        end
      else
        if dly > trap120
          let trap120 = dly
        end
      end
    end
    let k = k + 1
  end
end
if valid = 1
  echo "trip_delay_trap_us = $&trap120"
  echo "trip_delay_1k_trap_us = $&trap1k"
end

*==============================================================================
* Power-up pass
*==============================================================================
* Every node starts from ground or its .ic value, and the reference of
* cases d and e starts when its v_B rises. Their first half cycles must
* arm and trip within the budgets, with no false trigger, after a first
* hold-off of 60 us.
reset
option method=gear reltol=1e-4 trtol=7
tran 10n 4.6m 0 2u uic
let vh = vdd/2
let npts = length(time)
let tlate = time[1,npts-1]
let valid = 1
let up120 = -1
let up1k = -1
let upfalse = 0
foreach c d e
  strcmp ise $c e
  set fast = 0
  if $ise = 0
    set fast = 1
  end
  let pkv = v(pk$c) gt vh
  let nhalf = 1
  let th = tha
  if $fast = 1
    let nhalf = 8
    let th = thc
  end
  let k = 1
  while k le nhalf
    set kk = "$&k"
    let tfl = -1
    let trs = -1
    let tpk = -1
    let ttr = -1
    meas tran tfl when v(bl$c)=$&vh fall=$&k
    meas tran trs when v(bl$c)=$&vh rise=$&k
    let tsrch = (k - 0.25)*th
    set node = swt$c
    if k - 2*floor(k/2) = 0
      set node = swb$c
    end
    let vmx = -1
    let tup = -1
    let tdn = -1
    if tfl > 0 & trs > 0
      meas tran vmx max v($node) from=$&tsrch to=$&trs
      let vcut = vmx - 2m
      meas tran tup when v($node)=$&vcut rise=1 from=$&tsrch to=$&trs
      meas tran tdn when v($node)=$&vcut fall=1 from=$&tup to=$&trs
    end
    if tup > 0 & tdn > 0
      let tpk = (tup + tdn)/2
    end
    if tpk < 0
      let valid = 0
      echo "power-up case $c half $kk: no blank edges or peak"
    else
      let tarm = tfl + twait
      let n = 0
      while n < 4
        let pks = 0
        meas tran pks find v(pk$c) at=$&tarm
        if pks < vh
          break
        end
        let tlow = -1
        meas tran tlow when v(pk$c)=$&vh fall=1 from=$&tarm to=$&tpk
        if tlow < 0
          let tarm = tpk
          break
        end
        let tarm = tlow + twait
        let n = n + 1
      end
      if tarm ge tpk
        let valid = 0
        echo "power-up case $c half $kk: not armed before the peak"
      else
        let up = pkv[1,npts-1] - pkv[0,npts-2]
        let armed = (tlate gt tarm) * (tlate lt tpk)
        let upfalse = upfalse + floor(mean((up gt 0.5)*armed)*(npts - 1) + 0.5)
        meas tran ttr when v(pk$c)=$&vh rise=1 from=$&tpk to=$&trs
        if ttr < 0
          let valid = 0
          echo "power-up case $c half $kk: no trip before the next blank"
        else
          let dly = (ttr - tpk)*1e6
          if k = 1
            echo "powerup_trip_$c{$kk}_us = $&dly"
          end
          if $fast = 1
            if dly > up1k
              let up1k = dly
            end
          else
            if dly > up120
              let up120 = dly
            end
          end
        end
      end
    end
    let k = k + 1
  end
end
if valid = 1
  echo "powerup_trip_delay_us = $&up120"
  echo "powerup_trip_delay_1k_us = $&up1k"
  echo "powerup_false_triggers = $&upfalse"
end
.endc
.end
