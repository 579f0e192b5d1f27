.subckt core VDD VSS OUTP OUTN VB BB0 BB1 BB2 BB3 BB4 BB5 LO0 LO1 LO2 LO3 LO4 LO5 EN0 EN1 EN2 EN3
+ EN4 EN5 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 TRIM2_0 TRIM2_1 TRIM2_2
+ TRIM2_3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 TRIM5_0 TRIM5_1 TRIM5_2
+ TRIM5_3

* OUTPUT CASCODE AND DAMPER
xcascode VDD OUTP OUTN SP SN cascode
xdamper VSS OUTP OUTN damper

* PATHS
* Path k takes BB[k] on its positive gate and BB[k+3] on its negative gate.
xpath0 VDD VSS SP SN BB0 BB3 LO0 EN0 TAIL0 path
xpath1 VDD VSS SP SN BB1 BB4 LO1 EN1 TAIL1 path
xpath2 VDD VSS SP SN BB2 BB5 LO2 EN2 TAIL2 path
xpath3 VDD VSS SP SN BB3 BB0 LO3 EN3 TAIL3 path
xpath4 VDD VSS SP SN BB4 BB1 LO4 EN4 TAIL4 path
xpath5 VDD VSS SP SN BB5 BB2 LO5 EN5 TAIL5 path

* TAIL BANKS
xdac0 VDD VSS VB TAIL0 TRIM0_0 TRIM0_1 TRIM0_2 TRIM0_3 dac
xdac1 VDD VSS VB TAIL1 TRIM1_0 TRIM1_1 TRIM1_2 TRIM1_3 dac
xdac2 VDD VSS VB TAIL2 TRIM2_0 TRIM2_1 TRIM2_2 TRIM2_3 dac
xdac3 VDD VSS VB TAIL3 TRIM3_0 TRIM3_1 TRIM3_2 TRIM3_3 dac
xdac4 VDD VSS VB TAIL4 TRIM4_0 TRIM4_1 TRIM4_2 TRIM4_3 dac
xdac5 VDD VSS VB TAIL5 TRIM5_0 TRIM5_1 TRIM5_2 TRIM5_3 dac

* WIRE ESTIMATES
* plain C, routing estimate until the core is drawn
cwire_outp OUTP VSS 300f
cwire_outn OUTN VSS 300f
cwire_sp SP VSS 300f
cwire_sn SN VSS 300f
cwire_vb VB VSS 500f
* LO lines cross the row of paths, several hundred um each
cwire_lo0 LO0 VSS 150f
cwire_lo1 LO1 VSS 150f
cwire_lo2 LO2 VSS 150f
cwire_lo3 LO3 VSS 150f
cwire_lo4 LO4 VSS 150f
cwire_lo5 LO5 VSS 150f
cwire_tail0 TAIL0 VSS 50f
cwire_tail1 TAIL1 VSS 50f
cwire_tail2 TAIL2 VSS 50f
cwire_tail3 TAIL3 VSS 50f
cwire_tail4 TAIL4 VSS 50f
cwire_tail5 TAIL5 VSS 50f

* CASCODE WELL ESTIMATE
* p-well to deep n-well junction of the isolated cascode well, about 6000 um2 a side,
* as a linear capacitor because the kit's diode model stalls the transient
cwell_p SP VDD 1.8p
cwell_n SN VDD 1.8p
.ends core
