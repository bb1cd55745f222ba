*------------------------------------------------------------------------------
* peak_detector.sp  Differentiating peak detector
*------------------------------------------------------------------------------
* Junction areas are the wrapper's defaults. Every transistor is one finger
* with its own diffusion.
.subckt peak_detector SWT SWB BLANK PEAK IBIAS VDD VSS

*==============================================================================
* Bias
*==============================================================================
* The reference sinks one unit, 10 to 16 nA over corners. The detector draws
* about three units from VDD, and two thirds of a unit more while BLANK is
* high.
XMPB   IBIAS  IBIAS  VDD   VDD  sg13_lv_pmos w=1u    l=4u    $ long for mirror accuracy
XMPT   TAIL   IBIAS  VDD   VDD  sg13_lv_pmos w=1.75u l=4u    $ 1.7 units, sets gm for the 1 kHz trip
XMPL   OUT2   IBIAS  VDD   VDD  sg13_lv_pmos w=1u    l=11u   $ 0.4 units, same width as XMPB so the ratio holds at every corner
* Holds IBIAS to VDD ripple together with the mirror gates. Kept small so
* that IBIAS settles within about 10 us when the reference starts late.
XCBY   IBIAS  VDD    cap_cmim w=18u   l=18u                    $ 0.5 pF, bottom plate on VDD

*==============================================================================
* Differentiator
*==============================================================================
* DIFF = R*C*dv/dt of the floating node with a time constant R*(2C + Cpar)
* of about 11 us, which is half of the 1 kHz delay. rppd holds R within 10%
* over corners, against 25% and a steep temperature slope for rhigh.
XCDT   DIFF   SWT    cap_cmim w=36.5u l=36.5u                  $ 2 pF, bottom plate on the switch node
XCDB   DIFF   SWB    cap_cmim w=36.5u l=36.5u
XRD    DIFF   VSS    VSS rppd w=0.5u l=4700u                   $ 2.4 Mohm
* Wide, so that a switch-node step of 2 V in nanoseconds leaves DIFF in tens
* of nanoseconds and barely disturbs the offset store. Its charge on release
* dips DIFF by about 2 mV for some 40 us, well before the arming sample.
XMBL   DIFF   BLANK  VSS   VSS  sg13_hv_nmos w=8u    l=0.45u

*==============================================================================
* First stage
*==============================================================================
* Three quarters of the OUT1 load mirror N1, so tail current changes from
* VDD ripple stay mostly common mode. The last quarter, XM4B, is the trim
* device, and its gate Y holds the offset on XCH through XRS.
XM1    N1     DIFF   TAIL  TAIL sg13_hv_pmos w=3u    l=16u   $ thick oxide, DIFF is kicked by volts; body on TAIL keeps VDD ripple off DIFF
XM2    OUT1   VSS    TAIL  TAIL sg13_hv_pmos w=3u    l=16u   $ long, XM2 has only 0.16 V of drain headroom at ff_70C
XM3    N1     N1     VSS   VSS  sg13_hv_nmos w=1u    l=8u  m=4 $ wide, so N1 and OUT1 sit low and XM2 keeps its headroom
XM4A   OUT1   N1     VSS   VSS  sg13_hv_nmos w=1u    l=8u  m=3
XM4B   OUT1   Y      VSS   VSS  sg13_hv_nmos w=3u    l=8u    $ wide, so Y sits about 50 mV below N1, where the switches conduct better
XCH    HOLD   VSS    cap_cmim w=36.5u l=36.5u                  $ 2 pF, a quarter of the sensitivity allows a quarter of the old store
XRS    Y      HOLD   VSS rhigh w=0.5u l=400u                   $ 1.2 Mohm, the zero that gives the store loop 50 to 65 degrees of margin

*==============================================================================
* Offset store loop, active while BLANK is high
*==============================================================================
* A transconductor compares OUT1 with N1 and drives Y, so the first stage's
* gain sits inside the loop and the store settles within about 60 us from
* any state once the reference runs. XUA is narrower than XDA, so OUT1 rests
* 7 to 8 mV above N1 and the armed comparator sits 5 to 6 mV above XM6's
* threshold at every corner.
XUA    P      OUT1   S     VSS  sg13_hv_nmos w=0.5u  l=2.7u
XDA    D      N1     S     VSS  sg13_hv_nmos w=0.5u  l=2u
XMS    S      BLANK  VSS   VSS  sg13_hv_nmos w=1u    l=0.45u $ tail switch, the loop draws nothing while armed
* Both hold the idle transconductor at VDD while armed, so S and P do not
* float on leakage, which stalled gear integration at ff_70C.
XMSP   S      BLANK  VDD   VDD  sg13_hv_pmos w=0.3u  l=0.45u
XMPH   P      BLANK  VDD   VDD  sg13_hv_pmos w=0.3u  l=0.45u
XUP    P      P      VDD   VDD  sg13_hv_pmos w=1u    l=2u    $ thick oxide, no leakage into D while armed
XUO    D      P      VDD   VDD  sg13_hv_pmos w=1u    l=2u    $ sources microamps when OUT1 rails high
* Pulls D to a threshold above OUT1 when the store is far too high, because
* XDA alone sinks only a few nanoamps.
XDP    VSS    OUT1   D     D    sg13_lv_pmos w=0.6u  l=0.13u

* Thick-oxide switches, so no gate leakage reaches the store and HOLD floats
* only on junctions while BLANK is low. With a thin-oxide switch on the
* store the operating point of the whole circuit failed. XMAP's well sits
* on D, which removes its body effect at ss_0C. While armed, D stays within
* 0.15 V of Y.
XMAZ   D      BLANK  Y     VSS  sg13_hv_nmos w=0.3u  l=0.45u
XMAP   D      BLANKB Y     D    sg13_hv_pmos w=0.3u  l=0.45u
XBIP   BLANKB BLANK  VDD   VDD  sg13_hv_pmos w=0.3u  l=0.45u
XBIN   BLANKB BLANK  VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u

*==============================================================================
* Second stage
*==============================================================================
* XM6 has about the current density of XM3, so its threshold lies close to
* N1. The cascode keeps XM6's gate-drain capacitance off OUT1 and holds XM6
* at 0.2 V of drain voltage.
XM6    OUT2C  OUT1   VSS   VSS  sg13_hv_nmos w=0.5u  l=2u    $ small gate on OUT1 for the 1 kHz delay
XMC    OUT2   TAIL   OUT2C VSS  sg13_hv_nmos w=2u    l=1u
XMOB   OUT2   BLANK  VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u $ holds PEAK low through the blank

*==============================================================================
* Output
*==============================================================================
* Thick-oxide inverters, whose thresholds add up to nearly VDD, so OUT2's
* slow edge draws little crossbar current.
XMIP   OUT2B  OUT2   VDD   VDD  sg13_hv_pmos w=0.3u  l=2u
XMIN   OUT2B  OUT2   VSS   VSS  sg13_hv_nmos w=0.3u  l=2u
XMOP   PEAK   OUT2B  VDD   VDD  sg13_hv_pmos w=0.5u  l=0.5u
XMON   PEAK   OUT2B  VSS   VSS  sg13_hv_nmos w=0.5u  l=0.5u

.ends peak_detector
