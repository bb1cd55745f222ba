selector testbench
*------------------------------------------------------------------------------
* selector.sp  v_MAX droop while the switch gates charge
*------------------------------------------------------------------------------

* ==============================================================================
* Cases
* ==============================================================================
* The droop is taken from the command edge to 50 ns after it. Cases 1 and 4
* charge a PFET gate from v_MAX and make droop_mv. Cases 2 and 3 close a
* ground switch and are printed as ground_close_mv for reference.
* 1  battery-phase end: BT opens with 1 mA flowing back out of v_B, tie closed
* 2  extract start: GT closes on SWT floating 0.5 V above v_B, tie open
* 3  flip start: GT closes on SWT floating at 1.0 V, tie closed
* 4  flip end: the tie opens with both ground switches closed
.param case=1
.param t1=20n
.param tclk=62.5n
.param vtx={case == 1 ? vb-0.013 : case == 2 ? vb+0.5 : case == 3 ? 1.0 : 0.3}
.param gt0={case == 4 ? vdd : 0}
.param gt1={case == 1 ? 0 : vdd}
.param bt0={case == 1 ? vdd : 0}
.param tie0={case == 2 ? 0 : vdd}
.param tie1={case == 4 ? 0 : vdd}
.param ttie={case == 4 ? t1 : t1+tclk}

* ==============================================================================
* Supplies
* ==============================================================================
Vdd   vdd 0  {vdd}
Vbat  vbs 0  {vb}
Rbat  vbs vbw 0.5
Lbat  vbw vb  1n

* ==============================================================================
* Controller bits through kit buffers
* ==============================================================================
Vgt   gt_on  0  pwl(0 {gt0} {t1} {gt0} {t1+0.2n} {gt1})
Vgb   gb_on  0  {vdd}
Vbt   bt_on  0  pwl(0 {bt0}  {t1} {bt0}  {t1+0.2n} 0)
Vbb   bb_on  0  0
Vtie  tie_on 0  pwl(0 {tie0} {ttie} {tie0} {ttie+0.2n} {tie1})
XBgt  gt_buf  gt_on  vdd 0  sg13g2_buf_1
XBgb  gb_buf  gb_on  vdd 0  sg13g2_buf_1
XBbt  bt_buf  bt_on  vdd 0  sg13g2_buf_1
XBbb  bb_buf  bb_on  vdd 0  sg13g2_buf_1
XBtie tie_buf tie_on vdd 0  sg13g2_buf_1

* ==============================================================================
* Level shifters, drivers and switches
* ==============================================================================
XLgt  gt_buf  gt_ls  gt_lsb  vdd vb   0  level_shifter
XLgb  gb_buf  gb_ls  gb_lsb  vdd vb   0  level_shifter
XLbt  bt_buf  bt_ls  bt_lsb  vdd vmax 0  level_shifter
XLbb  bb_buf  bb_ls  bb_lsb  vdd vmax 0  level_shifter
XLtie tie_buf tie_ls tieb    vdd vmax 0  level_shifter

XDgt  gt_lsb  g_gt  vb   0  driver_n
XDgb  gb_lsb  g_gb  vb   0  driver_n
XDbt  bt_ls   g_bt  vmax 0  driver_p
XDbb  bb_ls   g_bb  vmax 0  driver_p

XMgt  swt g_gt 0            switch_n
XMgb  swb g_gb 0            switch_n
XMbt  swt g_bt vb   vmax    switch_p
XMbb  swb g_bb vb   vmax    switch_p

XSel  swt swb vb tieb vmax 0  selector

* ==============================================================================
* Switch nodes and transducer
* ==============================================================================
* Pad, ESD and sensor plates, about 3 pF on each node beside the switches
Cwt   swt 0  3p
Cwb   swb 0  3p
XDt   swt 0  damper
XDb   swb 0  damper
Lx    swt lx  330u
Rlx   lx  pz  1.6
Rtx   pz  tx  9.5
Vtx   tx  swb {vtx}

* Start v_MAX where the slow rise of the floating node would have left it.
* Without this the operating point fails and leaves v_MAX anywhere.
.ic v(vmax)={case == 2 ? vtx-0.02 : vb}

.control
set num_threads=1
let worst = 0
let ground = 0
let cases = 4
let k = 1
while k le cases
  alterparam case = $&k
  reset
  tran 10p 80n
  let hi = (v(swt) + v(swb) + abs(v(swt) - v(swb))) / 2
  let top = (hi + v(vb) + abs(hi - v(vb))) / 2
  let sag = top - v(vmax)
  let below = v(vb) - v(vmax)
  meas tran droop max sag from=20n to=70n
  meas tran under max below from=20n to=70n
  if k = 2 or k = 3
    if droop > ground
      let ground = droop
    end
  else
    if droop > worst
      let worst = droop
    end
  end
  echo "case $&k: $&droop V below the highest node, $&under V below v_B"
  let k = k + 1
end
let droop_mv = worst * 1000
let ground_close_mv = ground * 1000
echo "droop_mv = $&droop_mv"
echo "ground_close_mv = $&ground_close_mv"
.endc
.end
