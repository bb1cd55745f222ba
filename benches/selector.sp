selector testbench
*------------------------------------------------------------------------------
* selector.sp  v_MAX droop while the switch gates charge
*------------------------------------------------------------------------------

* ==============================================================================
* Cases
* ==============================================================================
* A battery-switch release (cases 1, 5 and 6) is judged from the command edge
* until the switch gate is within 0.1 V of v_MAX, the flip end (case 4) over
* 50 ns, and both make droop_mv. Cases 2 and 3 close a ground switch and are
* printed as ground_close_mv for reference.
* 1  battery-phase end: BT opens with 1 mA flowing back out of v_B, tie closed
* 2  extract start: GT closes on SWT floating 0.5 V above v_B, tie open
* 3  flip start: GT closes on SWT floating at 1.0 V, tie closed
* 4  flip end: the tie opens with both ground switches closed
* 5  drain-back ended early: BT opens with 1.7 mA still flowing into v_B
* 6  extract time-out: BT opens with 8 mA still flowing into v_B
* An extract's time-out (t_E + 8 clocks) leaves at most 7.7 mA flowing into
* v_B, at pre-charge level 6 from 3.3 V into 2.0 V with 264 uH (lossless LC),
* and a drain-back's time-out (t_E/2) always leaves it reversed.
.param case=1
.param t1=20n
.param tclk=62.5n
.param rel={(case == 1) + (case == 5) + (case == 6)}
.param ibat={case == 5 ? 1.7e-3 : case == 6 ? 8e-3 : -1.0e-3}
* 12.3 ohm of loop resistance sets the current that the source drives
.param vtx={rel ? vb+12.3*ibat : case == 2 ? vb+0.5 : case == 3 ? 1.0 : 0.3}
.param gt0={case == 4 ? vdd : 0}
.param gt1={rel ? 0 : vdd}
.param bt0={rel ? vdd : 0}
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
let clamp = 0
let failed = 0
let cases = 6
let k = 1
while k le cases
  alterparam case = $&k
  reset
  tran 10p 80n
  let hi = (v(swt) + v(swb) + abs(v(swt) - v(swb))) / 2
  let top = (hi + v(vb) + abs(hi - v(vb))) / 2
  let sag = top - v(vmax)
  let below = v(vb) - v(vmax)
  let gate_open = v(vmax) - v(g_bt)
  let release = (k = 1) | (k = 5) | (k = 6)
  let tend = 70n
  if release
    let tend = -1
    meas tran tend when gate_open=0.1 fall=1 from=20n to=70n
    if tend < 0
      let failed = failed + 1
      let tend = 70n
    end
    meas tran ilx find i(lx) at=20n
    meas tran over max sag from=20n to=70n
    if (k >= 5) & (over > clamp)
      let clamp = over
    end
    echo "case $&k: $&ilx A reversed at the release, gate within 0.1 V of v_MAX at $&tend s"
  end
  meas tran droop max sag from=20n to=$&tend
  meas tran under max below from=20n to=$&tend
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
let forward_clamp_mv = clamp * 1000
if failed = 0
  echo "droop_mv = $&droop_mv"
  echo "ground_close_mv = $&ground_close_mv"
  echo "forward_clamp_mv = $&forward_clamp_mv"
else
  echo "selector: $&failed gate edges not found"
end
.endc
.end
