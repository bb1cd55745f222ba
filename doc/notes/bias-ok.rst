.. ----------------------------------------------------------------------------
.. bias-ok.rst  Bias-ok detector in the reference, design failures
.. ----------------------------------------------------------------------------

Bias-ok detector in the reference
=================================

A half-size copy of the core current feeds a stack of one diode (XMPD) and
a long PMOS with its gate at ground (XMPK) down to the foot diode XMNK. The
stack current is the lower of the copy and a current that grows steeply
with v_B. It is mirrored into UN against a quarter-size copy, so UN falls
once v_B clears the stack and the core runs. An inverter gives UP, and the
two steer the thick-oxide pull-downs of a VDD latch. A PMOS gated by v_B
resets the latch while v_B is absent. The figures below come from
benches/reference.sp.

1 Stack gate charge kicked the mirror
-------------------------------------

Symptom
~~~~~~~

With the long stack device diode-connected (gate and drain on SG),
BIAS_OK rose for about 30 us at v_B = 0.95 V at tt_27C and 1.16 V at
ss_0C, during the 1 ms ramp, and was reset only as v_B rose further. The
10 us ramp gave BIAS_OK 0.6 us after v_B reached 2.0 V, before the core
current had settled.

Cause
~~~~~

The core starts near 1 V, and the start-up injection pulls VP down, so
every PMOS copy briefly carries several times its share. The half copy
charges ST, and the 150 um2 gate of the long device, whose well sits on
ST, couples that step into SG. The mirror then pulled UN low. A 0.3 pF
capacitor from v_B to UN did not absorb it.

Fix
~~~

The long device has its gate at ground, so its gate charge loads ST and
ground and never SG, and a short diode (XMPD) in series sets the rest of
the threshold. A 0.1 pF capacitor from v_B to UN is kept to hold UN at
v_B through fast v_B edges.

2 Threshold too low
-------------------

With a 100 um diode-connected stack device the rising threshold was 1.24
to 1.57 V over corners. The stack was rebuilt as above and the long device
lengthened, which brought the threshold into the 1.6 to 1.95 V window at
the 10 ms ramp.

3 Hysteresis too wide
---------------------

A second full mirror leg switched in by UP put the falling threshold
400 mV below the rising one, at 1.28 V at ff_70C, because the long device
is near square-law there and halving the trip current moves v_B a long
way. The extra leg is a quarter unit, which leaves about 150 mV.

4 Bench hung at ss_0C
---------------------

The start-up loop in the bench stopped on time[k] < tdown and ran past the
end of the vector when the last point fell short of it. The loop now runs
over the whole vector and tests the time inside.
