.subckt wethex VDD VSS CLK PD EN0 EN1 EN2 EN3 EN4 EN5
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3
+ BB0 BB1 BB2 BB3 BB4 BB5 OUTP OUTN

* LOGIC RAILS
* The LO generator and the sequencer run below VDD, and PD reaches the
* sequencer's kit cells through a slow edge.
xrail VDD VSS PD VDDO VDDL VDDS PDS rail

* LO GENERATOR
xlogen VDDL VSS CLK SLEEP LO0 LO1 LO2 LO3 LO4 LO5 SCLK VDDO logen

* SEQUENCER
xseq VDDS VSS SCLK PDS SLEEP RAMP_EN seq

* BIAS
* The loop-current monitor is only read on the bias bench.
xbias VDD VSS SLEEP RAMP_EN VB VSS bias

* CORE
xcore VDD VSS OUTP OUTN VB BB0 BB1 BB2 BB3 BB4 BB5 LO0 LO1 LO2 LO3 LO4 LO5
+ EN0 EN1 EN2 EN3 EN4 EN5
+ TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3
+ TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3
+ TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 core

* WIRE ESTIMATES
* SLEEP and RAMP_EN run from the sequencer across logen and bias.
CSLEEP SLEEP VSS 20f
CRAMP RAMP_EN VSS 10f
CSCLK SCLK VSS 15f
.ends
