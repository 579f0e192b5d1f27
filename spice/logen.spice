* six-phase LO generator

.subckt logen VDD VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO

* CLOCK GATE
xsleepinv VDD VSS SLEEP sleepb inv
xclkgate VDD VSS CLK sleepb gclk clkgate
* wire estimate: gated clock to seven flops
cgclk gclk VSS 50f

* RING
xff1 VDD VSS gclk d1 q1 flop
xff2 VDD VSS gclk q1 q2 flop
xff3 VDD VSS gclk q2 q3 flop
xff4 VDD VSS gclk q3 q4 flop
xff5 VDD VSS gclk q4 q5 flop
xff6 VDD VSS gclk q5 q6 flop
* The dummy flop gives q6 the same D load as q1 to q5. Its own output is unloaded.
xffdummy VDD VSS gclk q6 qdummy flop

* FEEDBACK
xnor VDD VSS q2 q3 q4 d1 nor3
* q5, q6 and q1 take the same NOR input positions as q2, q3 and q4
xnordummy VDD VSS q5 q6 q1 ddummy nor3

* LO DRIVERS
* The drivers run from their own rail VDDO.
xdrv0 VDDO VSS q1 sleepb LO0 lodrv
xdrv1 VDDO VSS q2 sleepb LO1 lodrv
xdrv2 VDDO VSS q3 sleepb LO2 lodrv
xdrv3 VDDO VSS q4 sleepb LO3 lodrv
xdrv4 VDDO VSS q5 sleepb LO4 lodrv
xdrv5 VDDO VSS q6 sleepb LO5 lodrv

* SEQUENCER CLOCK
xsclk0a VDD VSS LO0 sclkb inv
xsclk0b VDD VSS sclkb SCLK inv

* DUMMY LOADS
* LO1 to LO5 carry the same two-inverter buffer as LO0, outputs unloaded
xsclk1a VDD VSS LO1 lo1b inv
xsclk1b VDD VSS lo1b lo1c inv
xsclk2a VDD VSS LO2 lo2b inv
xsclk2b VDD VSS lo2b lo2c inv
xsclk3a VDD VSS LO3 lo3b inv
xsclk3b VDD VSS lo3b lo3c inv
xsclk4a VDD VSS LO4 lo4b inv
xsclk4b VDD VSS lo4b lo4c inv
xsclk5a VDD VSS LO5 lo5b inv
xsclk5b VDD VSS lo5b lo5c inv

.ends
