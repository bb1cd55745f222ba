*------------------------------------------------------------------------------
* driver_n.sp  Gate driver for a ground switch
*------------------------------------------------------------------------------
.subckt driver_n IN OUT VMAX VSS

* The turn-on path is slowed by the resistor in the first pull-up, which
* sets most of the dead time as an RC delay into the second stage. An RC
* tracks the corners far less than a skewed transistor would.

* ==============================================================================
* Stage 1, 17 um
* ==============================================================================
* Strong pull-down: fast turn-off path
XN1  S1  IN  VSS  VSS   sg13_hv_nmos  w=8u   l=0.45u
* Weak pull-up behind 14.7 kohm, which delays the turn-on by about 2.5 ns
XP1  S1R IN  VMAX VMAX  sg13_hv_pmos  w=9u   l=0.4u
XR1  S1R S1  VSS        rppd          w=0.5u l=28u

* ==============================================================================
* Stage 2, 86 um
* ==============================================================================
XN2  S2  S1  VSS  VSS   sg13_hv_nmos  w=16u  l=0.45u ng=2
XP2  S2  S1  VMAX VMAX  sg13_hv_pmos  w=70u  l=0.4u  ng=7

* ==============================================================================
* Stage 3, 430 um into the 6000 um switch
* ==============================================================================
* Pull-down for a 0.8 ns turn-off edge at ss
XN3  OUT S2  VSS  VSS   sg13_hv_nmos  w=150u l=0.45u ng=15
* Pull-up for a 1.6 ns turn-on edge at ss, inside the 2 ns limit
XP3  OUT S2  VMAX VMAX  sg13_hv_pmos  w=280u l=0.4u  ng=28

.ends driver_n
