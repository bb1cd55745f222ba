*------------------------------------------------------------------------------
* driver_p.sp  Gate driver for a battery switch
*------------------------------------------------------------------------------
.subckt driver_p IN OUT VMAX VSS

* Mirror of driver_n: the output falls to turn the PMOS switch on, so the
* resistor sits in the first pull-down.

* ==============================================================================
* Stage 1, 33 um
* ==============================================================================
* Weak pull-down behind 5.3 kohm, which delays the turn-on by about 2 ns
XN1  S1R IN  VSS  VSS   sg13_hv_nmos  w=9u   l=0.45u
XR1  S1  S1R VSS        rppd          w=0.5u l=10u
* Strong pull-up: fast turn-off path
XP1  S1  IN  VMAX VMAX  sg13_hv_pmos  w=24u  l=0.4u  ng=3

* ==============================================================================
* Stage 2, 164 um
* ==============================================================================
XN2  S2  S1  VSS  VSS   sg13_hv_nmos  w=110u l=0.45u ng=11
XP2  S2  S1  VMAX VMAX  sg13_hv_pmos  w=54u  l=0.4u  ng=6

* ==============================================================================
* Stage 3, 820 um into the 10000 um switch
* ==============================================================================
* Pull-down for a 1.3 ns turn-on edge at ss
XN3  OUT S2  VSS  VSS   sg13_hv_nmos  w=150u l=0.45u ng=15
* Pull-up for a 0.9 ns turn-off edge at ss
XP3  OUT S2  VMAX VMAX  sg13_hv_pmos  w=670u l=0.4u  ng=67

.ends driver_p
