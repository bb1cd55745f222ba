*------------------------------------------------------------------------------
* settle_timer.sp  Settle timer, 128 us or 64 us from the bias current
*------------------------------------------------------------------------------
* The threshold inverter uses thick-oxide devices. Their thresholds add up to
* more than VDD, so the slow ramp through the trip point draws no crossbar
* current.
.subckt settle_timer START SHORT DONE IBIAS VDD VSS

* start inverter
XMSP  STARTB START VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMSN  STARTB START VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMHP  SHORTB SHORT VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMHN  SHORTB SHORT VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* charging current
XMPD  IBIAS  IBIAS VDD   VDD sg13_lv_pmos w=1u  l=4u    $ bias diode, long for mirror accuracy at 10 nA
XMPO  CS     IBIAS VDD   VDD sg13_lv_pmos w=1u  l=4u    $ 1:1 copy of the bias current
XMPS  RAMP   STARTB CS   VDD sg13_lv_pmos w=0.5u l=0.13u $ passes the current only while START is high

* short interval, second copy while SHORT is high
XMPO2 CS2    IBIAS VDD   VDD sg13_lv_pmos w=1u  l=4u    $ second 1:1 copy halves the interval
XMPQ  CSQ    SHORTB CS2  VDD sg13_lv_pmos w=0.5u l=0.13u
XMPS2 RAMP   STARTB CSQ  VDD sg13_lv_pmos w=0.5u l=0.13u

* timing capacitor and reset
XCT   RAMP   VSS   cap_cmim w=43.3u l=43.3u              $ 2.8 pF, 128 us at 12 nA to the trip point
XMRS  RAMP   STARTB VSS  VSS sg13_lv_nmos w=0.5u l=0.13u $ discharges while START is low

* threshold
XMTP  TRIPB  RAMP  VDD   VDD sg13_hv_pmos w=0.5u l=1u
XMTN  TRIPB  RAMP  VSS   VSS sg13_hv_nmos w=0.5u l=1u
XMOP  DONE   TRIPB VDD   VDD sg13_lv_pmos w=1u   l=0.13u
XMON  DONE   TRIPB VSS   VSS sg13_lv_nmos w=0.5u l=0.13u

.ends settle_timer
