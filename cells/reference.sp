*------------------------------------------------------------------------------
* reference.sp  Beta-multiplier bias reference on v_B
*------------------------------------------------------------------------------
* Core runs in weak inversion, I = n*UT*ln(4)/R, about 10 nA at 27 C.
* Junction areas are the kit's computed defaults; no junction here carries
* signal current.
.subckt reference VB VSS IB1 IB2 IB3

* pmos mirror
XMPA  VN  VP  VB  VB  sg13_hv_pmos w=2u  l=8u   $ long for mirror accuracy at 10 nA
XMPB  VP  VP  VB  VB  sg13_hv_pmos w=2u  l=8u   $ matched to MPA

* nmos pair, ratio 4
XMNA  VN  VN  VSS VSS sg13_hv_nmos w=2u  l=8u   $ unit device, weak inversion at 10 nA
XMNB1 VP  VN  RS  VSS sg13_hv_nmos w=2u  l=8u   $ four separate units make K = 4
XMNB2 VP  VN  RS  VSS sg13_hv_nmos w=2u  l=8u
XMNB3 VP  VN  RS  VSS sg13_hv_nmos w=2u  l=8u
XMNB4 VP  VN  RS  VSS sg13_hv_nmos w=2u  l=8u
XRS   RS  VSS VSS rppd w=0.5u l=6500u           $ 3.4 Mohm; rppd for its tight sheet spread, which the settle timer needs

* start-up
* The kick capacitor holds SU near v_B while v_B ramps, and the wide leaker
* keeps it there if the core is still off once the ramp ends. The sense
* device pulls SU down once the core carries current.
XCK   VB  SU  cap_cmim w=10u l=10u              $ 1.5 pF, SU follows v_B at every ramp rate
XMLK  SU  VB  VB  VB  sg13_hv_pmos w=4u  l=0.5u  $ off-state leakage only, above the sense leakage
XMSN  SU  VN  VSS VSS sg13_hv_nmos w=2u  l=8u   $ sinks 10 nA when the core runs
XMST  VP  SU  VN  VSS sg13_hv_nmos w=0.5u l=2u  $ injects from VP into VN while SU is high

* outputs
XMO1  IB1 VN  VSS VSS sg13_hv_nmos w=2u  l=8u   $ 1:1 copies of the unit device
XMO2  IB2 VN  VSS VSS sg13_hv_nmos w=2u  l=8u
XMO3  IB3 VN  VSS VSS sg13_hv_nmos w=2u  l=8u

.ends reference
