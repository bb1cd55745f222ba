driver testbench
*------------------------------------------------------------------------------
* driver.sp  Dead time, gate edges and drive energy
*------------------------------------------------------------------------------

* ==============================================================================
* Supplies
* ==============================================================================
Vdd   vdd 0  {vdd}
Vbat  vbs 0  {vb}
Rbat  vbs vbw 0.5
Lbat  vbw vb  1n

* Selector in its tied state, both switch nodes low
Vnode node 0  0
Rswt  node swt 10
Rswb  node swb 10
Vtie  tie_on 0  {vdd}
XBtie tie_buf tie_on vdd 0  sg13g2_buf_1
XLtie tie_buf tie_ls tieb vdd vmax 0  level_shifter
XSel  swt swb vb tieb vmax 0  selector

* ==============================================================================
* GT off with BT on at 20 ns, BT off with GT on at 70 ns
* ==============================================================================
Vgt   gt_on 0  pwl(0 {vdd} 20n {vdd} 20.2n 0 70n 0 70.2n {vdd})
Vbt   bt_on 0  pwl(0 0 20n 0 20.2n {vdd} 70n {vdd} 70.2n 0)
XBgt  gt_buf gt_on vdd 0  sg13g2_buf_1
XBbt  bt_buf bt_on vdd 0  sg13g2_buf_1

* Ammeters split the drive current by switch; ground switches drive from v_B
Vign  vb   vmax_n 0
Vipn  vmax vmax_p 0
XLgt  gt_buf gt_ls gt_lsb vdd vmax_n 0  level_shifter
XLbt  bt_buf bt_ls bt_lsb vdd vmax_p 0  level_shifter
XDgt  gt_lsb g_gt vmax_n 0  driver_n
XDbt  bt_ls  g_bt vmax_p 0  driver_p

* ==============================================================================
* Switches at 0.1 V drain bias
* ==============================================================================
Vdn   dn 0  0.1
XMgt  dn g_gt 0  switch_n
Vdp   dp vbs {-0.1}
XMbt  dp g_bt vbs vbs  switch_p

* Replicas for the threshold sweep, held off in the transient
Vgn   gn 0  0
Vdnr  dnr 0  0.1
XMnr  dnr gn 0  switch_n
Vgp   gp vbs 0
Vdpr  dpr vbs {-0.1}
XMpr  dpr gp vbs vbs  switch_p

.control
set num_threads=1

* constant-current thresholds, 100 nA x W/L at |v_DS| = 0.1 V
dc vgn 0 2.5 5m
meas dc vth_n when i(vdnr)=-1.3333m
set vtn = "$&vth_n"
dc vgp 0 -2.5 -5m
meas dc vsg_p when i(vdpr)=2.5m
let vsgp = -vsg_p
set vsgp = "$&vsgp"

tran 5p 120n
let vm = v(vmax)
meas tran vmax_level find vm at=19n
let vtp = vmax_level - $vsgp
let lo = 0.1 * vmax_level
let hi = 0.9 * vmax_level

* threshold crossings
meas tran cross_gt_off when v(g_gt)=$vtn fall=1
meas tran cross_bt_on  when v(g_bt)=$&vtp fall=1
meas tran cross_bt_off when v(g_bt)=$&vtp rise=1
meas tran cross_gt_on  when v(g_gt)=$vtn rise=1
let half_in = 0.5 * v(vdd)
meas tran in_gt_fall when v(gt_buf)=half_in fall=1
meas tran in_gt_rise when v(gt_buf)=half_in rise=1
meas tran in_bt_rise when v(bt_buf)=half_in rise=1
meas tran in_bt_fall when v(bt_buf)=half_in fall=1
let delay_gt_off = cross_gt_off - in_gt_fall
let delay_bt_on  = cross_bt_on - in_bt_rise
let delay_bt_off = cross_bt_off - in_bt_fall
let delay_gt_on  = cross_gt_on - in_gt_rise
let dead_on  = cross_bt_on - cross_gt_off
let dead_off = cross_gt_on - cross_bt_off
let dead = dead_on
if dead_off < dead
  let dead = dead_off
end

* 10-90% gate edges
meas tran edge_gt_fall trig v(g_gt) val=$&hi fall=1 targ v(g_gt) val=$&lo fall=1
meas tran edge_gt_rise trig v(g_gt) val=$&lo rise=1 targ v(g_gt) val=$&hi rise=1
meas tran edge_bt_fall trig v(g_bt) val=$&hi fall=1 targ v(g_bt) val=$&lo fall=1
meas tran edge_bt_rise trig v(g_bt) val=$&lo rise=1 targ v(g_bt) val=$&hi rise=1
let edge = edge_gt_fall
if edge_gt_rise > edge
  let edge = edge_gt_rise
end
if edge_bt_fall > edge
  let edge = edge_bt_fall
end
if edge_bt_rise > edge
  let edge = edge_bt_rise
end

* energy from v_MAX over one on/off pair of each switch
let pn = v(vmax) * i(vign)
let pp = v(vmax) * i(vipn)
meas tran energy_n integ pn from=10n to=120n
meas tran energy_p integ pp from=10n to=120n
let event = energy_n
if energy_p > event
  let event = energy_p
end

let dead_time_ns = dead * 1e9
let edge_ns = edge * 1e9
let event_pj = event * 1e12
echo "thresholds: v_GS $vtn V for GT, v_SG $vsgp V for BT"
echo "dead time: $&dead_on s at GT off, $&dead_off s at BT off"
echo "shifter input to threshold: GT off $&delay_gt_off, BT on $&delay_bt_on, BT off $&delay_bt_off, GT on $&delay_gt_on s"
echo "dead_time_ns = $&dead_time_ns"
echo "edge_ns = $&edge_ns"
echo "event_pj = $&event_pj"
.endc
.end
