switch testbench
*------------------------------------------------------------------------------
* switch.sp  On-resistance, gate charge and node damping
*------------------------------------------------------------------------------

* ==============================================================================
* On-resistance at v_GS = v_SG = 2.0 V and 25 mA
* ==============================================================================
Vgr   gr 0  2.0
Ird   0 dr  25m
XMnr  dr gr 0  switch_n
Vsr   sr 0  2.0
Irp   drp 0 25m
XMpr  drp 0 sr sr  switch_p

* ==============================================================================
* Gate charge from 0 to v_B, drain held at the source
* ==============================================================================
Vgq   gq 0  pwl(0 0 5n 0 15n {vb})
XMnq  0 gq 0  switch_n
Vsq   sq 0  {vb}
Vgqp  gqp 0  pwl(0 {vb} 5n {vb} 15n 0)
XMpq  sq gqp sq sq  switch_p

* ==============================================================================
* Release of a switch node
* ==============================================================================
* GT opens with 1 mA flowing out of the node, which then clamps on the drain
* junction and rings toward 2.0 V through L_X. BT stays off, its gate and body
* on v_MAX from a selector with the tie open.
Vgrel grel 0  pwl(0 {vb} 20n {vb} 21n 0)
XMgt  node grel 0  switch_n
Vbr   vbr 0  {vb}
XSel  node 0 vbr vmr vmr 0  selector
XMbt  node vmr vbr vmr  switch_p
Cpad  node 0  3p
XDmp  node 0  damper
Lx    node lx  330u
Rlx   lx  pz  1.6
Rtx   pz  tx  9.5
Vtx   tx  0  pwl(0 -11.5m 20n -11.5m 21n 2.0)

.control
set num_threads=1

* gate charge and node peak at the corner
tran 20p 2.5u
let qn = integ(-i(vgq))
let qp = integ(i(vgqp))
meas tran qn_end find qn at=25n
meas tran qp_end find qp at=25n
meas tran ring_peak max v(node) from=20n to=2.5u
let qg_n_pc = qn_end * 1e12
let qg_p_pc = qp_end * 1e12
set qg_n = "$&qg_n_pc"
set qg_p = "$&qg_p_pc"
set peak = "$&ring_peak"

* on-resistance at the corner and at both ends of the temperature range
op
let rn = v(dr) / 25m
let rp = (v(sr) - v(drp)) / 25m
echo "corner: $&rn ohm, $&rp ohm"
set ron_n = "$&rn"
set ron_p = "$&rp"
foreach t 0 70
  option temp=$t
  op
  let rn = v(dr) / 25m
  let rp = (v(sr) - v(drp)) / 25m
  echo "$t C: $&rn ohm, $&rp ohm"
  if rn > $ron_n
    set ron_n = "$&rn"
  end
  if rp > $ron_p
    set ron_p = "$&rp"
  end
end

echo "ron_n_ohm = $ron_n"
echo "ron_p_ohm = $ron_p"
echo "qg_n_pc = $qg_n"
echo "qg_p_pc = $qg_p"
echo "ring_peak_v = $peak"
.endc
.end
