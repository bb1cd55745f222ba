*------------------------------------------------------------------------------
* clock_gate.sp  Clock gate admitting a wake in the CLK-low phase
*------------------------------------------------------------------------------
* RUN is set and cleared only while CLK is low, so GCLK never starts or ends
* inside a CLK high phase. Each NOR3 is held low by a static input in both
* steady states (ENB and RUN, or EN and RUNB), so CLK edges alone never flip
* them. CLK sits on the PMOS nearest the output of each NOR3 and on the bottom
* NMOS of the NAND. The series node below it is then held at VSS, and with EN
* low a running clock moves no node that VDD must recharge.
.subckt clock_gate CLK EN GCLK VDD VSS

* enable polarity
XINVEN ENB    EN                VDD VSS sg13g2_inv_1   $ set term needs EN low as a static hold

* admission, CLK low only
XSET   SET    ENB    RUN  CLK   VDD VSS sg13g2_nor3_1  $ pulses until RUN rises, held by ENB when idle and RUN when running
XRESET RESET  EN     RUNB CLK   VDD VSS sg13g2_nor3_1  $ pulses until RUNB rises, held by RUNB when idle and EN when running

* run latch
XLATB  RUNB   SET    RUN        VDD VSS sg13g2_nor2_1  $ cross-coupled pair, holds the admitted state
XLAT   RUN    RESET  RUNB       VDD VSS sg13g2_nor2_1

* gated clock
XNAND  GCLKB  RUN    CLK        VDD VSS sg13g2_nand2_1 $ CLK on the bottom NMOS, its node held at VSS when idle
XINV   GCLK   GCLKB             VDD VSS sg13g2_inv_1
.ends clock_gate
