*------------------------------------------------------------------------------
* reference.sp  Beta-multiplier bias reference on v_B
*------------------------------------------------------------------------------
* Core runs in weak inversion, I = n*UT*ln(4)/R, about 10 nA at 27 C.
* Junction areas are the kit's computed defaults; no junction here carries
* signal current.
.subckt reference VB VSS IB1 IB2 IB3 VDD BIAS_OK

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

*------------------------------------------------------------------------------
* Bias-ok detector
*------------------------------------------------------------------------------
* A half-size copy of the core current feeds a stack (ST down to SG). The
* stack only takes that current once v_B clears its voltage, so its current
* is the lower of the core current and a current that grows steeply with
* v_B. A mirror of it pulls UN against a quarter-size copy, so UN falls once
* the stack carries half of its copy. With the core off every copy is off
* and the leaker holds UN at v_B, so the output stays low.
XMPS  ST  VP  VB  VB  sg13_hv_pmos w=1u  l=8u   $ half copy into the stack
XMPD  SD  SD  ST  ST  sg13_hv_pmos w=0.5u l=8u  $ one diode drop, narrow to lift the threshold
XMPK  SG  VSS SD  SD  sg13_hv_pmos w=0.5u l=290u $ long, near zero tempco; gate at ground keeps its gate charge off SG
XMNK  SG  SG  VSS VSS sg13_hv_nmos w=2u  l=8u   $ stack foot and mirror input
XMPU  UN  VP  VB  VB  sg13_hv_pmos w=0.5u l=8u  $ quarter copy, the comparison current
XMNU  UN  SG  VSS VSS sg13_hv_nmos w=2u  l=8u   $ 1:1 mirror of the stack current
XMLU  UN  VB  VB  VB  sg13_hv_pmos w=4u  l=0.5u $ off-state leakage holds UN high with the core off
XCU   VB  UN  cap_cmim w=2.6u l=2.6u            $ 0.1 pF, holds UN at v_B through fast v_B edges

* hysteresis
* A quarter more mirror current while the output is high makes it fall at a
* lower v_B.
XMNH  UN  SG  HY  VSS sg13_hv_nmos w=0.5u l=8u  $ quarter mirror leg
XMSH  HY  UP  VSS VSS sg13_hv_nmos w=0.5u l=1u  $ switched in by UP

* v_B-domain inverter
XMIP  UP  UN  VB  VB  sg13_hv_pmos w=0.5u l=4u  $ long to bound the crowbar current on slow edges
XMIN  UP  UN  VSS VSS sg13_hv_nmos w=0.5u l=4u

* VDD latch
* The thick-oxide pull-downs take their gates from the v_B domain. The
* default device pulls OKB to VDD while v_B is below VDD less a threshold,
* so the latch comes up reset before v_B can drive anything.
XMLA  OK  OKB VDD VDD sg13_lv_pmos w=0.3u l=2u  $ weak, overridden by the pull-downs
XMLB  OKB OK  VDD VDD sg13_lv_pmos w=0.3u l=2u
XMRS  OK  UN  VSS VSS sg13_hv_nmos w=1u  l=0.5u $ reset while UN is high
XMSE  OKB UP  VSS VSS sg13_hv_nmos w=1u  l=0.5u $ set while UP is high
XMDF  OKB VB  VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ default while v_B is absent

* output buffer
XMBP  BIAS_OK OKB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMBN  BIAS_OK OKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends reference
