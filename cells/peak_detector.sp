*------------------------------------------------------------------------------
* peak_detector.sp  Differentiating peak detector
*------------------------------------------------------------------------------
.subckt peak_detector SWT SWB BLANK PEAK IBIAS VDD VSS

*==============================================================================
* Bias, 10 nA units from the reference
*==============================================================================
XMPB   IBIAS  IBIAS  VDD  VDD sg13_lv_pmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.7u pd=2.7u $ long for mirror accuracy
XMPT   TAIL   IBIAS  VDD  VDD sg13_lv_pmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.7u pd=2.7u m=2 $ 20 nA
XMPL   OUT2   IBIAS  VDD  VDD sg13_lv_pmos w=0.5u l=4u   as=0.17p ad=0.17p ps=1.7u pd=1.7u $ 5 nA
* The diode alone lets IBIAS lag a VDD step by about 300 ns, and the ripple
* then modulates every current source by tens of times. The bypass holds VSG.
XCBY   VDD    IBIAS  cap_cmim w=18u l=18u                                           $ 0.5 pF

*==============================================================================
* Differentiator
*==============================================================================
* DIFF sits at R*C*dv/dt of the floating switch node, 20 us * dv/dt. BLANK
* clamps it to ground through every transition, when the switch nodes jump by
* volts in nanoseconds.
XCDT   SWT    DIFF   cap_cmim w=36.5u l=36.5u                                       $ 2 pF
XCDB   SWB    DIFF   cap_cmim w=36.5u l=36.5u
XRD    DIFF   VSS    VSS rhigh w=0.5u l=3676u                                      $ 10 Mohm
XMBL   DIFF   BLANK  VSS  VSS sg13_hv_nmos w=2u   l=0.45u as=0.68p ad=0.68p ps=4.7u pd=4.7u

*==============================================================================
* Comparator, auto-zeroed while BLANK is high
*==============================================================================
* The input pair compares DIFF with ground. While BLANK is high, XM4 is
* diode-connected and stores on HOLD the current that balances the pair with
* DIFF at ground, which cancels the pair's offset.
XM1    VSS    DIFF   TAIL VDD sg13_hv_pmos w=4u   l=2u   as=1.4p  ad=1.4p  ps=8.7u pd=8.7u $ thick oxide, DIFF is kicked by volts
XM2    OUT1   VSS    TAIL VDD sg13_hv_pmos w=4u   l=2u   as=1.4p  ad=1.4p  ps=8.7u pd=8.7u
XM4    OUT1   HOLD   VSS  VSS sg13_hv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.7u pd=4.7u $ thick oxide, no gate leakage on HOLD
XCH    HOLD   VSS    cap_cmim w=26u l=26u                                           $ 1 pF
XMAZN  OUT1   BLANK  HOLD VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u
XMAZP  OUT1   BLANKB HOLD VDD sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ cancels part of the NMOS charge

* hysteresis
* While PEAK is high, a 1/60 copy of the stored current is drawn from OUT1,
* so DIFF must exceed 2*I/(60*I)*n*UT, about 1.3 mV, to arm the detector.
XMH    SINK   HOLD   VSS  VSS sg13_hv_nmos w=0.3u l=18u  as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XMHS   OUT1   PEAK   SINK VSS sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.3u pd=1.3u

* second stage
XM5    OUT2   OUT1   VSS  VSS sg13_hv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.7u pd=2.7u $ half of XM4, balanced against the 5 nA load
XMOB   OUT2   BLANK  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.3u pd=1.3u $ no mid-rail input on the inverter while blanked
* The DC hysteresis above takes microseconds to move OUT1, long enough for
* VDD ripple to toggle the output; this kick from OUT2B snaps OUT1 at once.
XCF    OUT2B  OUT1   cap_cmim w=2u l=2u                                             $ 6 fF

*==============================================================================
* Output
*==============================================================================
XMIP   OUT2B  OUT2   VDD  VDD sg13_lv_pmos w=0.3u l=2u   as=0.1p  ad=0.1p  ps=1.3u pd=1.3u $ long, little crowbar while OUT2 slews
XMIN   OUT2B  OUT2   VSS  VSS sg13_lv_nmos w=0.3u l=2u   as=0.1p  ad=0.1p  ps=1.3u pd=1.3u
XIBL   BLANKB BLANK                      VDD VSS sg13g2_inv_1
XNPK   PEAK   OUT2B  BLANK               VDD VSS sg13g2_nor2_1

.ends peak_detector
