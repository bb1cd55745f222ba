* reset.sp  Power stage entering reset at the peak current of each phase
*------------------------------------------------------------------------------
* Three copies of the power stage, each with its own transducer and L_X, take
* the switch commands of one phase from ideal sources and enter the reset
* state (both ground switches on, every other switch off) where the inductor
* current peaks. The transducers start charged, at the largest operating peak
* for the battery and flip cases and at a junction-clamped reversal for the
* drain-back. A short or a flip already has both ground switches on, so the
* flip case stands for the short as well.
.param lx   = 264u
.param cpz  = 14.5n
.param te   = {1.5708*sqrt(lx*cpz)}
.param tclk = 62.5n
.param t0   = 2u
.param vpk  = 3.0
.param vrev = -0.6
.param tend = {t0 + te + 6u}

* ==============================================================================
* Supplies
* ==============================================================================

VVB   VBSRC 0     {vb}
LVB   VBSRC VBL   2n
RVB   VBL   VB    0.2
CVB   VB    VBC   100n
RVBC  VBC   0     0.1
VVDD  VDD   0     {vdd}

* ==============================================================================
* One case
* ==============================================================================

* the power stage; signoff supplies its leaf cells
.include cells/power_stage.sp

.subckt reset_case SWT SWB PZ VMAX VB VDD GT GB BT BB TIE
RFAST PZ    NFAST 9.5
CFAST NFAST SWB   {cpz}
RSLOW PZ    NSLOW 20k
CSLOW NSLOW SWB   2.3n
LX    PZ    LXI   {lx}
RLX   LXI   SWT   1.6
XPS   SWT SWB VB SWD SBD VBI VMAX G_GT G_GB G_BT G_BB
+     GT GB BT BB TIE VDD 0 power_stage
.ends reset_case

* ==============================================================================
* Switch commands
* ==============================================================================

* battery phase after a code 0 short, reset 100 ns in
.param tbs = {t0 + 0.875*te}
.param tbr = {tbs + 100n}
VBGT  BGT 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd} {tbs} {vdd} {tbs+0.2n} 0 {tbr} 0 {tbr+0.2n} {vdd})
VBBT  BBT 0 pwl(0 0 {tbs} 0 {tbs+0.2n} {vdd} {tbr} {vdd} {tbr+0.2n} 0)
VBGB  BGB 0 {vdd}
VBTI  BTI 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+0.2n} {vdd} {tbr} {vdd} {tbr+0.2n} 0)
XB    SWTB SWBB PZB VMXB VB VDD BGT BGB BBT 0 BTI reset_case

* flip, reset at t_E
.param tfr = {t0 + te}
VFGT  FGT 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd})
VFGB  FGB 0 {vdd}
VFTI  FTI 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+0.2n} {vdd} {tfr} {vdd} {tfr+0.2n} 0)
XF    SWTF SWBF PZF VMXF VB VDD FGT FGB 0 0 FTI reset_case

* drain-back from a reversed transducer, its battery phase on BB, reset 100 ns in
.param tds = {t0 + te}
.param tdr = {tds + 100n}
VDGT  DGT 0 pwl(0 0 {t0} 0 {t0+0.2n} {vdd})
VDGB  DGB 0 pwl(0 {vdd} {tds} {vdd} {tds+0.2n} 0 {tdr} 0 {tdr+0.2n} {vdd})
VDBB  DBB 0 pwl(0 0 {tds} 0 {tds+0.2n} {vdd} {tdr} {vdd} {tdr+0.2n} 0)
VDTI  DTI 0 pwl(0 0 {t0+tclk} 0 {t0+tclk+0.2n} {vdd} {tdr} {vdd} {tdr+0.2n} 0)
XD    SWTD SWBD PZD VMXD VB VDD DGT DGB 0 DBB DTI reset_case

* The floating node of each case starts with its transducer, and the
* transducers start charged.
.ic v(PZB)={vpk}  v(XB.NFAST)={vpk}  v(XB.NSLOW)={vpk}  v(SWTB)={vpk} v(SWBB)=0
.ic v(PZF)={vpk}  v(XF.NFAST)={vpk}  v(XF.NSLOW)={vpk}  v(SWTF)={vpk} v(SWBF)=0
.ic v(PZD)={vrev} v(XD.NFAST)={vrev} v(XD.NSLOW)={vrev} v(SWTD)={vrev} v(SWBD)=0

.tran 1n {tend}
.save v(SWTB) v(SWBB) v(PZB) v(SWTF) v(SWBF) v(PZF)
+ v(SWTD) v(SWBD) v(PZD) v(VMXB) v(VMXF) v(VMXD)

.control
run
rusage all
let node_peak = 0
let vpz_peak = 0
let node_low = 0
foreach c b f d
  let hi = vecmax(v(swt{$c}))
  let hib = vecmax(v(swb{$c}))
  if hib > hi
    let hi = hib
  end
  let lo = vecmin(v(swt{$c}))
  let lob = vecmin(v(swb{$c}))
  if lob < lo
    let lo = lob
  end
  let pz = vecmax(abs(v(pz{$c}) - v(swb{$c})))
  let vmx = vecmax(v(vmx{$c}))
  echo "node_peak_{$c}_v = $&hi"
  echo "node_low_{$c}_v = $&lo"
  echo "vpz_peak_{$c}_v = $&pz"
  echo "vmax_peak_{$c}_v = $&vmx"
  if hi > node_peak
    let node_peak = hi
  end
  if lo < node_low
    let node_low = lo
  end
  if pz > vpz_peak
    let vpz_peak = pz
  end
end
echo "node_peak_v = $&node_peak"
echo "node_low_v = $&node_low"
echo "vpz_peak_v = $&vpz_peak"
.endc
.end
