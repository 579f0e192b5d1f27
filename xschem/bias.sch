v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1 W=10 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l1 lab=ngate}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=ngate}
C {devices/lab_pin.sym} 220 -170 2 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -200 2 0 {name=l4 lab=VSS}
T {2 x 10/1: weak inversion at 10 uA} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN2 W=10 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l5 lab=pgate}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l6 lab=ngate}
C {devices/lab_pin.sym} 620 -170 2 0 {name=l7 lab=nsrc}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l8 lab=VSS}
T {16 x 10/1: K = 8, n Ut ln K = 75 mV across R1} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1000 -200 0 0 {name=R1 W=1 L=72 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 2 0 {name=l9 lab=nsrc}
C {devices/lab_pin.sym} 1000 -170 2 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l11 lab=VSS}
T {1/72 um n-diffusion, 8.6 kohm: 10 uA loop} 1060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=MP1 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l12 lab=pgate}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l13 lab=pgate}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l15 lab=VDD}
T {5/1 lvt: mirror unit, keeps pgate above 1 V at 1.62 V} 1460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=MP2 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 2 0 {name=l16 lab=ngate}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l17 lab=pgate}
C {devices/lab_pin.sym} 1820 -230 2 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 2 0 {name=l19 lab=VDD}
T {5/1 lvt: same as MP1} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MN3 W=10 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -230 2 0 {name=l20 lab=IMON}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l21 lab=ngate}
C {devices/lab_pin.sym} 2220 -170 2 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2220 -200 2 0 {name=l23 lab=VSS}
T {2 x 10/1: 1:1 copy of MN1 for IMON} 2260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MN4 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 2 0 {name=l24 lab=ngate}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l25 lab=SLEEP}
C {devices/lab_pin.sym} 220 -370 2 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 220 -400 2 0 {name=l27 lab=VSS}
T {0.42/4, weak on purpose: a fast pull-down kicks nsrc below VSS and stalls the transient} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 2 0 {name=l28 lab=pgate}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l29 lab=sleep_b}
C {devices/lab_pin.sym} 620 -430 2 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 620 -400 2 0 {name=l31 lab=VDD}
T {1/0.15: holds pgate at VDD in sleep} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l32 lab=sleep_b}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l33 lab=SLEEP}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l35 lab=VDD}
T {1/0.15: sleep inverter} 1060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MN5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l36 lab=sleep_b}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l37 lab=SLEEP}
C {devices/lab_pin.sym} 1420 -370 2 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l39 lab=VSS}
T {0.5/0.15: sleep inverter} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -370 2 0 {name=l40 lab=ramp_en_b}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l41 lab=RAMP_EN}
C {devices/lab_pin.sym} 1820 -430 2 0 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 1820 -400 2 0 {name=l43 lab=VDD}
T {1/0.15: RAMP_EN inverter} 1860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MN6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 2 0 {name=l44 lab=ramp_en_b}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l45 lab=RAMP_EN}
C {devices/lab_pin.sym} 2220 -370 2 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 2220 -400 2 0 {name=l47 lab=VSS}
T {0.5/0.15: RAMP_EN inverter} 2260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MN7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 2 0 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l49 lab=kick}
C {devices/lab_pin.sym} 220 -570 2 0 {name=l50 lab=ngate}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l51 lab=VSS}
T {2/0.15: pulls pgate down and ngate up while kick is high} 260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=MP6 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 2 0 {name=l52 lab=sense}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l53 lab=pgate}
C {devices/lab_pin.sym} 620 -630 2 0 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 620 -600 2 0 {name=l55 lab=VDD}
T {5/1 lvt: 10 uA once the loop runs, beats the bleed} 660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=MN8 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l56 lab=sense}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l58 lab=bleed}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l59 lab=VSS}
T {0.42/10, two in series: about 1 uA bleed, holds sense low while the loop is off} 1060 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MN25 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l60 lab=bleed}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1420 -570 2 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1420 -600 2 0 {name=l63 lab=VSS}
T {0.42/10: lower half of the bleed} 1460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -630 2 0 {name=l64 lab=sense}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l65 lab=SLEEP}
C {devices/lab_pin.sym} 1820 -570 2 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1820 -600 2 0 {name=l67 lab=VSS}
T {0.42/0.15: clears sense in sleep} 1860 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MP7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -570 2 0 {name=l68 lab=nor_mid}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l69 lab=SLEEP}
C {devices/lab_pin.sym} 2220 -630 2 0 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 2220 -600 2 0 {name=l71 lab=VDD}
T {1/0.15: kick = NOR(sense, SLEEP), standard Vt to cut sleep leakage} 2260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=MP8 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 2 0 {name=l72 lab=kick}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l73 lab=sense}
C {devices/lab_pin.sym} 220 -830 2 0 {name=l74 lab=nor_mid}
C {devices/lab_pin.sym} 220 -800 2 0 {name=l75 lab=VDD}
T {1/0.35 lvt: NOR pull-up, lvt so kick follows a slow supply} 260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -800 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 2 0 {name=l76 lab=kick}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l77 lab=sense}
C {devices/lab_pin.sym} 620 -770 2 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 620 -800 2 0 {name=l79 lab=VSS}
T {0.42/0.15: NOR pull-down} 660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -800 0 0 {name=MN11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -830 2 0 {name=l80 lab=kick}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l81 lab=SLEEP}
C {devices/lab_pin.sym} 1020 -770 2 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1020 -800 2 0 {name=l83 lab=VSS}
T {0.42/0.15: NOR pull-down} 1060 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=MP9 W=5 L=1 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 2 0 {name=l84 lab=charge}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l85 lab=pgate}
C {devices/lab_pin.sym} 1420 -830 2 0 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 1420 -800 2 0 {name=l87 lab=VDD}
T {3 x 5/1 lvt: 30 uA charge current} 1460 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -800 0 0 {name=MP10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -770 2 0 {name=l88 lab=ramp}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l89 lab=ramp_en_b}
C {devices/lab_pin.sym} 1820 -830 2 0 {name=l90 lab=charge}
C {devices/lab_pin.sym} 1820 -800 2 0 {name=l91 lab=VDD}
T {1/0.15: charge switch} 1860 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -800 0 0 {name=MN12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 2 0 {name=l92 lab=ramp}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l93 lab=ramp_en_b}
C {devices/lab_pin.sym} 2220 -770 2 0 {name=l94 lab=discharge}
C {devices/lab_pin.sym} 2220 -800 2 0 {name=l95 lab=VSS}
T {1/0.15: discharge switch} 2260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1000 0 0 {name=MN13 W=10 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1030 2 0 {name=l96 lab=discharge}
C {devices/lab_pin.sym} 180 -1000 0 0 {name=l97 lab=ngate}
C {devices/lab_pin.sym} 220 -970 2 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 220 -1000 2 0 {name=l99 lab=VSS}
T {4 x 10/1: 20 uA discharge current, ramp-down twice as long as ramp-up} 260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -1000 0 0 {name=MN14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -1030 2 0 {name=l100 lab=ramp}
C {devices/lab_pin.sym} 580 -1000 0 0 {name=l101 lab=ramp}
C {devices/lab_pin.sym} 620 -970 2 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 620 -1000 2 0 {name=l103 lab=VSS}
T {4/0.5 lvt diode: stops the ramp just above the steering span} 660 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1000 0 0 {name=MN15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1030 2 0 {name=l104 lab=ramp}
C {devices/lab_pin.sym} 980 -1000 0 0 {name=l105 lab=SLEEP}
C {devices/lab_pin.sym} 1020 -970 2 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1020 -1000 2 0 {name=l107 lab=VSS}
T {1/0.15: empties C1 in sleep} 1060 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1000 0 0 {name=C1 W=43 L=43 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -1030 2 0 {name=l108 lab=ramp}
C {devices/lab_pin.sym} 1400 -970 2 0 {name=l109 lab=VSS}
T {43 x 43 um, 3.7 pF: about 60 ns of ramp at 30 uA} 1460 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -1000 0 0 {name=MP17 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -970 2 0 {name=l110 lab=tail}
C {devices/lab_pin.sym} 1780 -1000 0 0 {name=l111 lab=SLEEP}
C {devices/lab_pin.sym} 1820 -1030 2 0 {name=l112 lab=tail_top}
C {devices/lab_pin.sym} 1820 -1000 2 0 {name=l113 lab=VDD}
T {20/0.15: cuts the leakage of the lvt tail in sleep, 50 mV at 210 uA} 1860 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1000 0 0 {name=MP11 W=5 L=1 nf=1 mult=22 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -970 2 0 {name=l114 lab=tail_top}
C {devices/lab_pin.sym} 2180 -1000 0 0 {name=l115 lab=pgate}
C {devices/lab_pin.sym} 2220 -1030 2 0 {name=l116 lab=VDD}
C {devices/lab_pin.sym} 2220 -1000 2 0 {name=l117 lab=VDD}
T {22 x 5/1 lvt: 210 uA to steer at tt} 2260 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 200 -1200 0 0 {name=R2 W=2 L=3 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 200 -1230 2 0 {name=l118 lab=tail}
C {devices/lab_pin.sym} 200 -1170 2 0 {name=l119 lab=src_dump}
C {devices/lab_pin.sym} 180 -1200 0 0 {name=l120 lab=VSS}
T {2/3 um, 180 ohm: degeneration widens the linear span} 260 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 600 -1200 0 0 {name=R3 W=2 L=3 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 600 -1230 2 0 {name=l121 lab=tail}
C {devices/lab_pin.sym} 600 -1170 2 0 {name=l122 lab=src_diode}
C {devices/lab_pin.sym} 580 -1200 0 0 {name=l123 lab=VSS}
T {2/3 um: same as R2} 660 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1200 0 0 {name=MP12 W=20 L=0.5 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1170 2 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 980 -1200 0 0 {name=l125 lab=ramp}
C {devices/lab_pin.sym} 1020 -1230 2 0 {name=l126 lab=src_dump}
C {devices/lab_pin.sym} 1020 -1200 2 0 {name=l127 lab=VDD}
T {6 x 20/0.5 lvt: dump side, drain at VSS} 1060 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1800 0 0 {name=MP18 W=20 L=0.5 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1770 2 0 {name=l187 lab=dump_mirror}
C {devices/lab_pin.sym} 980 -1800 0 0 {name=l188 lab=ramp}
C {devices/lab_pin.sym} 1020 -1830 2 0 {name=l189 lab=src_dump}
C {devices/lab_pin.sym} 1020 -1800 2 0 {name=l190 lab=VDD}
T {2 x 20/0.5 lvt: rest of the dump side, a quarter into the sink mirror} 1060 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1200 0 0 {name=MP13 W=20 L=0.5 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1170 2 0 {name=l128 lab=VB}
C {devices/lab_pin.sym} 1380 -1200 0 0 {name=l129 lab=vref}
C {devices/lab_pin.sym} 1420 -1230 2 0 {name=l130 lab=src_diode}
C {devices/lab_pin.sym} 1420 -1200 2 0 {name=l131 lab=VDD}
T {8 x 20/0.5 lvt: diode side, low gate so the pair fits under 1.62 V} 1460 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1200 0 0 {name=MP14 W=5 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1170 2 0 {name=l132 lab=vref}
C {devices/lab_pin.sym} 1780 -1200 0 0 {name=l133 lab=pgate}
C {devices/lab_pin.sym} 1820 -1230 2 0 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1820 -1200 2 0 {name=l135 lab=VDD}
T {2 x 5/1 lvt: 20 uA into R4} 1860 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2200 -1200 0 0 {name=R4 W=1 L=125 mult=1 model=res_generic_nd spiceprefix=X}
C {devices/lab_pin.sym} 2200 -1230 2 0 {name=l136 lab=vref}
C {devices/lab_pin.sym} 2200 -1170 2 0 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2180 -1200 0 0 {name=l138 lab=VSS}
T {1/125 um, 15 kohm: vref 0.3 V, near the foot of the ramp} 2260 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1400 0 0 {name=MN16 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -1430 2 0 {name=l139 lab=VB}
C {devices/lab_pin.sym} 180 -1400 0 0 {name=l140 lab=VB}
C {devices/lab_pin.sym} 220 -1370 2 0 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 220 -1400 2 0 {name=l142 lab=VSS}
T {16/0.5: half of the VB diode, DAC finger density} 260 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1400 0 0 {name=MN17 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1430 2 0 {name=l143 lab=VB}
C {devices/lab_pin.sym} 580 -1400 0 0 {name=l144 lab=VB}
C {devices/lab_pin.sym} 620 -1370 2 0 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 620 -1400 2 0 {name=l146 lab=VSS}
T {16/0.5: half of the VB diode, DAC finger density} 660 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1400 0 0 {name=MP15 W=5 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1370 2 0 {name=l147 lab=pre}
C {devices/lab_pin.sym} 980 -1400 0 0 {name=l148 lab=pgate}
C {devices/lab_pin.sym} 1020 -1430 2 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1020 -1400 2 0 {name=l150 lab=VDD}
T {2 x 5/1 lvt: 20 uA into the precharge replica} 1060 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -1400 0 0 {name=MN18 W=8 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1430 2 0 {name=l151 lab=pre}
C {devices/lab_pin.sym} 1380 -1400 0 0 {name=l152 lab=pre}
C {devices/lab_pin.sym} 1420 -1370 2 0 {name=l153 lab=pre_mid}
C {devices/lab_pin.sym} 1420 -1400 2 0 {name=l154 lab=VSS}
T {8 x 8/0.15: replica of the follower MN20} 1460 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1400 0 0 {name=MN19 W=8 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1430 2 0 {name=l155 lab=pre_mid}
C {devices/lab_pin.sym} 1780 -1400 0 0 {name=l156 lab=pre_mid}
C {devices/lab_pin.sym} 1820 -1370 2 0 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 1820 -1400 2 0 {name=l158 lab=VSS}
T {4 x 8/0.5: replica of the VB diode} 1860 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1400 0 0 {name=MN20 W=8 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1430 2 0 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2180 -1400 0 0 {name=l160 lab=pre}
C {devices/lab_pin.sym} 2220 -1370 2 0 {name=l161 lab=VB}
C {devices/lab_pin.sym} 2220 -1400 2 0 {name=l162 lab=VSS}
T {8 x 8/0.15: follower, lifts the 50 pF VB load to its 20 uA level at wake} 2260 -1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -1600 0 0 {name=MN24 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -1630 2 0 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l164 lab=pre_mid}
C {devices/lab_pin.sym} 220 -1570 2 0 {name=l165 lab=ramp}
C {devices/lab_pin.sym} 220 -1600 2 0 {name=l166 lab=VSS}
T {1/0.5 lvt: lifts the ramp off VSS at wake} 260 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -1600 0 0 {name=MN21 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1630 2 0 {name=l167 lab=pre}
C {devices/lab_pin.sym} 580 -1600 0 0 {name=l168 lab=ramp_en_b}
C {devices/lab_pin.sym} 620 -1570 2 0 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 620 -1600 2 0 {name=l170 lab=VSS}
T {0.42/0.15: drops the precharge while RAMP_EN is low} 660 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1600 0 0 {name=MN22 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -1630 2 0 {name=l171 lab=VB}
C {devices/lab_pin.sym} 980 -1600 0 0 {name=l172 lab=SLEEP}
C {devices/lab_pin.sym} 1020 -1570 2 0 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1020 -1600 2 0 {name=l174 lab=VSS}
T {2/1: drains VB over about 100 ns in sleep} 1060 -1560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p0 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -1600 0 0 {name=MN26 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -1630 2 0 {name=l175 lab=dump_mirror}
C {devices/lab_pin.sym} 1380 -1600 0 0 {name=l176 lab=dump_mirror}
C {devices/lab_pin.sym} 1420 -1570 2 0 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1420 -1600 2 0 {name=l178 lab=VSS}
T {2 x 8/0.5 lvt: low drop, so MP18 never starves MP12} 1460 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -1600 0 0 {name=MN27 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1630 2 0 {name=l179 lab=sink}
C {devices/lab_pin.sym} 1780 -1600 0 0 {name=l180 lab=dump_mirror}
C {devices/lab_pin.sym} 1820 -1570 2 0 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 1820 -1600 2 0 {name=l182 lab=VSS}
T {2 x 8/0.5 lvt: 1:1, a quarter of the dump current drains VB} 1860 -1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1600 0 0 {name=MN28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -1630 2 0 {name=l183 lab=VB}
C {devices/lab_pin.sym} 2180 -1600 0 0 {name=l184 lab=ramp_en_b}
C {devices/lab_pin.sym} 2220 -1570 2 0 {name=l185 lab=sink}
C {devices/lab_pin.sym} 2220 -1600 2 0 {name=l186 lab=VSS}
T {2/0.15: sink only while RAMP_EN is low} 2260 -1560 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -240 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -200 -280 0 0 {name=p2 lab=SLEEP}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=RAMP_EN}
C {devices/iopin.sym} -200 -360 0 0 {name=p4 lab=VB}
C {devices/iopin.sym} -200 -400 0 0 {name=p5 lab=IMON}
