v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=MPP model=pmos_lvt l=40n nfin=6}
T {2x lmin, sets stage delay} -40 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUTP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {nfet.sym} 300 0 0 0 {name=MNP model=nmos_lvt l=40n nfin=6}
T {2x lmin, sets stage delay} 260 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=FP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {pfet.sym} 600 0 0 0 {name=MPN model=pmos_lvt l=40n nfin=6}
T {2x lmin, sets stage delay} 560 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=OUTN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {nfet.sym} 900 0 0 0 {name=MNN model=nmos_lvt l=40n nfin=6}
T {2x lmin, sets stage delay} 860 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=FN}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {nfet.sym} 0 200 0 0 {name=MFAP model=nmos_lvt l=20n nfin=3}
T {always on, sets low-VCTRL speed} -40 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=FP}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {nfet.sym} 300 200 0 0 {name=MFCP model=nmos_lvt l=20n nfin=6}
T {VCTRL-gated, sets band width} 260 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=FP}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=VCTRL}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=VSS}
C {cap.sym} 600 200 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 600 170 0 1 {name=l25 lab=FP}
C {lab_pin.sym} 600 230 0 1 {name=l26 lab=VSS}
C {nfet.sym} 900 200 0 0 {name=MFAN model=nmos_lvt l=20n nfin=3}
T {always on, sets low-VCTRL speed} 860 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l27 lab=FN}
C {lab_pin.sym} 880 200 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 920 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l30 lab=VSS}
C {nfet.sym} 1200 200 0 0 {name=MFCN model=nmos_lvt l=20n nfin=6}
T {VCTRL-gated, sets band width} 1160 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=FN}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=VCTRL}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l34 lab=VSS}
C {cap.sym} 1500 200 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 1500 170 0 1 {name=l35 lab=FN}
C {lab_pin.sym} 1500 230 0 1 {name=l36 lab=VSS}
C {pfet.sym} 0 400 0 0 {name=MLPP model=pmos_lvt l=40n nfin=2}
T {a third of main strength} -40 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=OUTN}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=OUTP}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=VDD}
C {nfet.sym} 300 400 0 0 {name=MLNP model=nmos_lvt l=40n nfin=2}
T {a third of main strength} 260 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 320 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l44 lab=VSS}
C {pfet.sym} 600 400 0 0 {name=MLPN model=pmos_lvt l=40n nfin=2}
T {a third of main strength} 560 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 620 430 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 620 400 0 1 {name=l48 lab=VDD}
C {nfet.sym} 900 400 0 0 {name=MLNN model=nmos_lvt l=40n nfin=2}
T {a third of main strength} 860 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 880 400 0 0 {name=l50 lab=OUTP}
C {lab_pin.sym} 920 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l52 lab=VSS}
C {pfet.sym} 0 600 0 0 {name=MTPP model=pmos_lvt l=20n nfin=1}
T {small tap, light ring load} -40 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=TAPP}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=VDD}
C {nfet.sym} 300 600 0 0 {name=MTNP model=nmos_lvt l=20n nfin=1}
T {small tap, light ring load} 260 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l57 lab=TAPP}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=OUTP}
C {lab_pin.sym} 320 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l60 lab=VSS}
C {cap.sym} 600 600 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 600 570 0 1 {name=l61 lab=TAPP}
C {lab_pin.sym} 600 630 0 1 {name=l62 lab=VSS}
C {pfet.sym} 900 600 0 0 {name=MTPN model=pmos_lvt l=20n nfin=1}
T {small tap, light ring load} 860 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l64 lab=OUTN}
C {lab_pin.sym} 920 630 0 1 {name=l65 lab=TAPN}
C {lab_pin.sym} 920 600 0 1 {name=l66 lab=VDD}
C {nfet.sym} 1200 600 0 0 {name=MTNN model=nmos_lvt l=20n nfin=1}
T {small tap, light ring load} 1160 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l67 lab=TAPN}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=OUTN}
C {lab_pin.sym} 1220 630 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=VSS}
C {cap.sym} 1500 600 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 1500 570 0 1 {name=l71 lab=TAPN}
C {lab_pin.sym} 1500 630 0 1 {name=l72 lab=VSS}
C {cap.sym} 0 800 0 0 {name=CBP0 value="\{0.62f*cscale\}"}
T {band LSB, sized up for K-node load} -40 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 0 830 0 1 {name=l74 lab=KP0}
C {nfet.sym} 300 800 0 0 {name=MBP0 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 260 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=l75 lab=KP0}
C {lab_pin.sym} 280 800 0 0 {name=l76 lab=B0}
C {lab_pin.sym} 320 830 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l78 lab=VSS}
C {cap.sym} 600 800 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 600 770 0 1 {name=l79 lab=KP0}
C {lab_pin.sym} 600 830 0 1 {name=l80 lab=VSS}
C {cap.sym} 900 800 0 0 {name=CBP1 value="\{1.12f*cscale\}"}
T {sized up for K-node load} 860 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 770 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 900 830 0 1 {name=l82 lab=KP1}
C {nfet.sym} 1200 800 0 0 {name=MBP1 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 1160 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=l83 lab=KP1}
C {lab_pin.sym} 1180 800 0 0 {name=l84 lab=B1}
C {lab_pin.sym} 1220 830 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l86 lab=VSS}
C {cap.sym} 1500 800 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 1500 770 0 1 {name=l87 lab=KP1}
C {lab_pin.sym} 1500 830 0 1 {name=l88 lab=VSS}
C {cap.sym} 0 1000 0 0 {name=CBP2 value="\{2.10f*cscale\}"}
T {sized up for K-node load} -40 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 1 {name=l89 lab=OUTP}
C {lab_pin.sym} 0 1030 0 1 {name=l90 lab=KP2}
C {nfet.sym} 300 1000 0 0 {name=MBP2 model=nmos_lvt l=20n nfin=2}
T {R x C well under stage delay} 260 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 1 {name=l91 lab=KP2}
C {lab_pin.sym} 280 1000 0 0 {name=l92 lab=B2}
C {lab_pin.sym} 320 1030 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l94 lab=VSS}
C {cap.sym} 600 1000 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 600 970 0 1 {name=l95 lab=KP2}
C {lab_pin.sym} 600 1030 0 1 {name=l96 lab=VSS}
C {cap.sym} 900 1000 0 0 {name=CBP3 value="\{4.05f*cscale\}"}
T {sized up for K-node load} 860 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 970 0 1 {name=l97 lab=OUTP}
C {lab_pin.sym} 900 1030 0 1 {name=l98 lab=KP3}
C {nfet.sym} 1200 1000 0 0 {name=MBP3 model=nmos_lvt l=20n nfin=4}
T {R x C well under stage delay} 1160 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l99 lab=KP3}
C {lab_pin.sym} 1180 1000 0 0 {name=l100 lab=B3}
C {lab_pin.sym} 1220 1030 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l102 lab=VSS}
C {cap.sym} 1500 1000 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 1500 970 0 1 {name=l103 lab=KP3}
C {lab_pin.sym} 1500 1030 0 1 {name=l104 lab=VSS}
C {cap.sym} 0 1200 0 0 {name=CBP4 value="\{7.95f*cscale\}"}
T {band MSB} -40 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 0 1230 0 1 {name=l106 lab=KP4}
C {nfet.sym} 300 1200 0 0 {name=MBP4 model=nmos_lvt l=20n nfin=8}
T {R x C well under stage delay} 260 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l107 lab=KP4}
C {lab_pin.sym} 280 1200 0 0 {name=l108 lab=B4}
C {lab_pin.sym} 320 1230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l110 lab=VSS}
C {cap.sym} 600 1200 0 0 {name=CW9 value="\{cwire\}"}
C {lab_pin.sym} 600 1170 0 1 {name=l111 lab=KP4}
C {lab_pin.sym} 600 1230 0 1 {name=l112 lab=VSS}
C {cap.sym} 0 1400 0 0 {name=CBN0 value="\{0.62f*cscale\}"}
T {band LSB, sized up for K-node load} -40 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 1 {name=l113 lab=OUTN}
C {lab_pin.sym} 0 1430 0 1 {name=l114 lab=KN0}
C {nfet.sym} 300 1400 0 0 {name=MBN0 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 260 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1370 0 1 {name=l115 lab=KN0}
C {lab_pin.sym} 280 1400 0 0 {name=l116 lab=B0}
C {lab_pin.sym} 320 1430 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l118 lab=VSS}
C {cap.sym} 600 1400 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 600 1370 0 1 {name=l119 lab=KN0}
C {lab_pin.sym} 600 1430 0 1 {name=l120 lab=VSS}
C {cap.sym} 900 1400 0 0 {name=CBN1 value="\{1.12f*cscale\}"}
T {sized up for K-node load} 860 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1370 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 900 1430 0 1 {name=l122 lab=KN1}
C {nfet.sym} 1200 1400 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 1160 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l123 lab=KN1}
C {lab_pin.sym} 1180 1400 0 0 {name=l124 lab=B1}
C {lab_pin.sym} 1220 1430 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l126 lab=VSS}
C {cap.sym} 1500 1400 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 1500 1370 0 1 {name=l127 lab=KN1}
C {lab_pin.sym} 1500 1430 0 1 {name=l128 lab=VSS}
C {cap.sym} 0 1600 0 0 {name=CBN2 value="\{2.10f*cscale\}"}
T {sized up for K-node load} -40 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=l129 lab=OUTN}
C {lab_pin.sym} 0 1630 0 1 {name=l130 lab=KN2}
C {nfet.sym} 300 1600 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=2}
T {R x C well under stage delay} 260 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1570 0 1 {name=l131 lab=KN2}
C {lab_pin.sym} 280 1600 0 0 {name=l132 lab=B2}
C {lab_pin.sym} 320 1630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l134 lab=VSS}
C {cap.sym} 600 1600 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 600 1570 0 1 {name=l135 lab=KN2}
C {lab_pin.sym} 600 1630 0 1 {name=l136 lab=VSS}
C {cap.sym} 900 1600 0 0 {name=CBN3 value="\{4.05f*cscale\}"}
T {sized up for K-node load} 860 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1570 0 1 {name=l137 lab=OUTN}
C {lab_pin.sym} 900 1630 0 1 {name=l138 lab=KN3}
C {nfet.sym} 1200 1600 0 0 {name=MBN3 model=nmos_lvt l=20n nfin=4}
T {R x C well under stage delay} 1160 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l139 lab=KN3}
C {lab_pin.sym} 1180 1600 0 0 {name=l140 lab=B3}
C {lab_pin.sym} 1220 1630 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l142 lab=VSS}
C {cap.sym} 1500 1600 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 1500 1570 0 1 {name=l143 lab=KN3}
C {lab_pin.sym} 1500 1630 0 1 {name=l144 lab=VSS}
C {cap.sym} 0 1800 0 0 {name=CBN4 value="\{7.95f*cscale\}"}
T {band MSB} -40 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 1 {name=l145 lab=OUTN}
C {lab_pin.sym} 0 1830 0 1 {name=l146 lab=KN4}
C {nfet.sym} 300 1800 0 0 {name=MBN4 model=nmos_lvt l=20n nfin=8}
T {R x C well under stage delay} 260 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 1 {name=l147 lab=KN4}
C {lab_pin.sym} 280 1800 0 0 {name=l148 lab=B4}
C {lab_pin.sym} 320 1830 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l150 lab=VSS}
C {cap.sym} 600 1800 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 600 1770 0 1 {name=l151 lab=KN4}
C {lab_pin.sym} 600 1830 0 1 {name=l152 lab=VSS}
C {cap.sym} 900 1800 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 900 1770 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} 900 1830 0 1 {name=l154 lab=VSS}
C {cap.sym} 1200 1800 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1200 1770 0 1 {name=l155 lab=OUTN}
C {lab_pin.sym} 1200 1830 0 1 {name=l156 lab=VSS}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=INN}
C {opin.sym} 240 -200 0 0 {name=p3 lab=OUTP}
C {opin.sym} 360 -200 0 0 {name=p4 lab=OUTN}
C {opin.sym} 480 -200 0 0 {name=p5 lab=TAPP}
C {opin.sym} 600 -200 0 0 {name=p6 lab=TAPN}
C {ipin.sym} 720 -200 0 0 {name=p7 lab=VCTRL}
C {ipin.sym} 840 -200 0 0 {name=p8 lab=B0}
C {ipin.sym} 960 -200 0 0 {name=p9 lab=B1}
C {ipin.sym} 1080 -200 0 0 {name=p10 lab=B2}
C {ipin.sym} 1200 -200 0 0 {name=p11 lab=B3}
C {ipin.sym} 1320 -200 0 0 {name=p12 lab=B4}
C {iopin.sym} 1440 -200 0 0 {name=p13 lab=VDD}
C {iopin.sym} 1560 -200 0 0 {name=p14 lab=VSS}
