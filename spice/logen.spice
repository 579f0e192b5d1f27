* six-phase LO generator

.subckt logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO

* CLOCK GATE
* The clock gate and the SLEEP inverter run from VDDO with the drivers. On VDDL
* their charge each edge pulled the ring's rail 0.3 V down at ss, -40 C.
xsleepinv VDDO VSS SLEEP sleepb inv
xclkgate VDDO VSS CLK sleepb gclk gclkb clkgate

* RING
* ff1 takes the NOR's output through the same two inverters as every dummy NOR
xff1 VDD VSS gclk d1s q1 flop
xff2 VDD VSS gclk q1 q2 flop
xff3 VDD VSS gclk q2 q3 flop
xff4 VDD VSS gclk q3 q4 flop
xff5 VDD VSS gclk q4 q5 flop
xff6 VDD VSS gclk q5 q6 flop
* The dummy flop gives q6 the same D load as q1 to q5. Its own output is unloaded.
xffdummy VDD VSS gclk q6 qdummy flop

* FEEDBACK
xnor VDD VSS q2 q3 q4 d1 nor3
xdbuf1 VDD VSS d1 d1b inv
xdbuf2 VDD VSS d1b d1s inv
* Five dummy NORs in rotation: every Q drives inputs A, B and C once each, with
* the same neighbours as on the real NOR, so no Q carries a state-dependent load
* that another does not. Their outputs carry the real NOR's two inverters, the
* last one open.
xnord1 VDD VSS q1 q2 q3 dd1 nor3
xdd1a VDD VSS dd1 dd1b inv
xdd1b VDD VSS dd1b dd1c inv
xnord3 VDD VSS q3 q4 q5 dd3 nor3
xdd3a VDD VSS dd3 dd3b inv
xdd3b VDD VSS dd3b dd3c inv
xnord4 VDD VSS q4 q5 q6 dd4 nor3
xdd4a VDD VSS dd4 dd4b inv
xdd4b VDD VSS dd4b dd4c inv
xnord5 VDD VSS q5 q6 q1 dd5 nor3
xdd5a VDD VSS dd5 dd5b inv
xdd5b VDD VSS dd5b dd5c inv
xnord6 VDD VSS q6 q1 q2 dd6 nor3
xdd6a VDD VSS dd6 dd6b inv
xdd6b VDD VSS dd6b dd6c inv

* LO DRIVERS
* Each driver retimes its phase on the common clock edge. Driver k takes the Q
* of stage k, which holds the phase's next value a whole clock before the edge
* (stage 6 for LO0), so LO[k] keeps the timing of Q[k+1].
xdrv0 VDDO VSS gclk gclkb q6 sleepb LO0 lodrv
xdrv1 VDDO VSS gclk gclkb q1 sleepb LO1 lodrv
xdrv2 VDDO VSS gclk gclkb q2 sleepb LO2 lodrv
xdrv3 VDDO VSS gclk gclkb q3 sleepb LO3 lodrv
xdrv4 VDDO VSS gclk gclkb q4 sleepb LO4 lodrv
xdrv5 VDDO VSS gclk gclkb q5 sleepb LO5 lodrv

* SEQUENCER CLOCK
* The buffer and its dummies run from VDDO. The sequencer's clock pins take
* charge once an LO period; from VDDL that charge left a sawtooth on the ring's
* rail, which moved the six edges by different amounts (up to 8 ps at ss, -40 C).
xsclk0a VDDO VSS LO0 sclkb inv
xsclk0b VDDO VSS sclkb SCLK inv

* DUMMY LOADS
* LO1 to LO5 carry the same two-inverter buffer as LO0, outputs unloaded
xsclk1a VDDO VSS LO1 lo1b inv
xsclk1b VDDO VSS lo1b lo1c inv
xsclk2a VDDO VSS LO2 lo2b inv
xsclk2b VDDO VSS lo2b lo2c inv
xsclk3a VDDO VSS LO3 lo3b inv
xsclk3b VDDO VSS lo3b lo3c inv
xsclk4a VDDO VSS LO4 lo4b inv
xsclk4b VDDO VSS lo4b lo4c inv
xsclk5a VDDO VSS LO5 lo5b inv
xsclk5b VDDO VSS lo5b lo5c inv

.ends
