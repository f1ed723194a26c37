v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=REF}
C {ipin.sym} 150 -200 0 0 {name=p2 lab=FB}
C {opin.sym} 300 -200 0 0 {name=p3 lab=UP}
C {opin.sym} 450 -200 0 0 {name=p4 lab=UPB}
C {opin.sym} 600 -200 0 0 {name=p5 lab=DN}
C {opin.sym} 750 -200 0 0 {name=p6 lab=DNB}
C {iopin.sym} 900 -200 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1050 -200 0 0 {name=p8 lab=VSS}
C {pfet.sym} 0 400 0 0 {name=Mu1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=arm_u_p}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=REF}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VDD}
T {rearm when clock low} 60 440 0 0 0.2 0.2 {}
C {pfet.sym} 300 400 0 0 {name=Mu2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=arm_u_p}
C {lab_pin.sym} 320 430 0 1 {name=l6 lab=arm_u}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=RST}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=VDD}
T {rearm, series with clock} 360 440 0 0 0.2 0.2 {}
C {nfet.sym} 600 400 0 0 {name=Mu3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=arm_u}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=RST}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=VSS}
T {reset overpowers keeper} 660 440 0 0 0.2 0.2 {}
C {pfet.sym} 900 400 0 0 {name=Mu4 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 920 370 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 920 430 0 1 {name=l14 lab=arm_u}
C {lab_pin.sym} 880 400 0 0 {name=l15 lab=set_u}
C {lab_pin.sym} 920 400 0 1 {name=l16 lab=VDD}
T {weak keeper, 3x lmin} 960 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=Mu5 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l17 lab=arm_u}
C {lab_pin.sym} 1220 430 0 1 {name=l18 lab=arm_u_k}
C {lab_pin.sym} 1180 400 0 0 {name=l19 lab=set_u}
C {lab_pin.sym} 1220 400 0 1 {name=l20 lab=VSS}
T {weak keeper, 3x lmin} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Mu6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 1 {name=l21 lab=arm_u_k}
C {lab_pin.sym} 1520 430 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l23 lab=REF}
C {lab_pin.sym} 1520 400 0 1 {name=l24 lab=VSS}
T {keeper gated by clock} 1560 440 0 0 0.2 0.2 {}
C {pfet.sym} 1800 400 0 0 {name=Mu7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1820 430 0 1 {name=l26 lab=set_u}
C {lab_pin.sym} 1780 400 0 0 {name=l27 lab=arm_u}
C {lab_pin.sym} 1820 400 0 1 {name=l28 lab=VDD}
T {clears output on reset} 1860 440 0 0 0.2 0.2 {}
C {nfet.sym} 2100 400 0 0 {name=Mu8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 370 0 1 {name=l29 lab=set_u}
C {lab_pin.sym} 2120 430 0 1 {name=l30 lab=set_u_n}
C {lab_pin.sym} 2080 400 0 0 {name=l31 lab=REF}
C {lab_pin.sym} 2120 400 0 1 {name=l32 lab=VSS}
T {clock edge sets output} 2160 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=Mu9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=set_u_n}
C {lab_pin.sym} 20 690 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l35 lab=arm_u}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=VSS}
T {clock edge sets output} 60 700 0 0 0.2 0.2 {}
C {pfet.sym} 300 660 0 0 {name=Mu10 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 320 630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 320 690 0 1 {name=l38 lab=set_u}
C {lab_pin.sym} 280 660 0 0 {name=l39 lab=UP}
C {lab_pin.sym} 320 660 0 1 {name=l40 lab=VDD}
T {weak keeper, 3x lmin} 360 700 0 0 0.2 0.2 {}
C {nfet.sym} 600 660 0 0 {name=Mu11 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 620 630 0 1 {name=l41 lab=set_u}
C {lab_pin.sym} 620 690 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 660 0 0 {name=l43 lab=UP}
C {lab_pin.sym} 620 660 0 1 {name=l44 lab=VSS}
T {weak keeper, 3x lmin} 660 700 0 0 0.2 0.2 {}
C {pfet.sym} 900 660 0 0 {name=Mu12p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 630 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 920 690 0 1 {name=l46 lab=UP}
C {lab_pin.sym} 880 660 0 0 {name=l47 lab=set_u}
C {lab_pin.sym} 920 660 0 1 {name=l48 lab=VDD}
T {sized for its load} 960 700 0 0 0.2 0.2 {}
C {nfet.sym} 1200 660 0 0 {name=Mu12n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 630 0 1 {name=l49 lab=UP}
C {lab_pin.sym} 1220 690 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1180 660 0 0 {name=l51 lab=set_u}
C {lab_pin.sym} 1220 660 0 1 {name=l52 lab=VSS}
T {sized for its load} 1260 700 0 0 0.2 0.2 {}
C {pfet.sym} 1500 660 0 0 {name=Mu14p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1520 690 0 1 {name=l54 lab=UPB}
C {lab_pin.sym} 1480 660 0 0 {name=l55 lab=UP}
C {lab_pin.sym} 1520 660 0 1 {name=l56 lab=VDD}
T {sized for its load} 1560 700 0 0 0.2 0.2 {}
C {nfet.sym} 1800 660 0 0 {name=Mu14n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 630 0 1 {name=l57 lab=UPB}
C {lab_pin.sym} 1820 690 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 1780 660 0 0 {name=l59 lab=UP}
C {lab_pin.sym} 1820 660 0 1 {name=l60 lab=VSS}
T {sized for its load} 1860 700 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Md1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 630 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2120 690 0 1 {name=l62 lab=arm_d_p}
C {lab_pin.sym} 2080 660 0 0 {name=l63 lab=FB}
C {lab_pin.sym} 2120 660 0 1 {name=l64 lab=VDD}
T {rearm when clock low} 2160 700 0 0 0.2 0.2 {}
C {pfet.sym} 0 920 0 0 {name=Md2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 890 0 1 {name=l65 lab=arm_d_p}
C {lab_pin.sym} 20 950 0 1 {name=l66 lab=arm_d}
C {lab_pin.sym} -20 920 0 0 {name=l67 lab=RST}
C {lab_pin.sym} 20 920 0 1 {name=l68 lab=VDD}
T {rearm, series with clock} 60 960 0 0 0.2 0.2 {}
C {nfet.sym} 300 920 0 0 {name=Md3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 890 0 1 {name=l69 lab=arm_d}
C {lab_pin.sym} 320 950 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 280 920 0 0 {name=l71 lab=RST}
C {lab_pin.sym} 320 920 0 1 {name=l72 lab=VSS}
T {reset overpowers keeper} 360 960 0 0 0.2 0.2 {}
C {pfet.sym} 600 920 0 0 {name=Md4 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 620 890 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 620 950 0 1 {name=l74 lab=arm_d}
C {lab_pin.sym} 580 920 0 0 {name=l75 lab=set_d}
C {lab_pin.sym} 620 920 0 1 {name=l76 lab=VDD}
T {weak keeper, 3x lmin} 660 960 0 0 0.2 0.2 {}
C {nfet.sym} 900 920 0 0 {name=Md5 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 920 890 0 1 {name=l77 lab=arm_d}
C {lab_pin.sym} 920 950 0 1 {name=l78 lab=arm_d_k}
C {lab_pin.sym} 880 920 0 0 {name=l79 lab=set_d}
C {lab_pin.sym} 920 920 0 1 {name=l80 lab=VSS}
T {weak keeper, 3x lmin} 960 960 0 0 0.2 0.2 {}
C {nfet.sym} 1200 920 0 0 {name=Md6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 890 0 1 {name=l81 lab=arm_d_k}
C {lab_pin.sym} 1220 950 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1180 920 0 0 {name=l83 lab=FB}
C {lab_pin.sym} 1220 920 0 1 {name=l84 lab=VSS}
T {keeper gated by clock} 1260 960 0 0 0.2 0.2 {}
C {pfet.sym} 1500 920 0 0 {name=Md7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 890 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1520 950 0 1 {name=l86 lab=set_d}
C {lab_pin.sym} 1480 920 0 0 {name=l87 lab=arm_d}
C {lab_pin.sym} 1520 920 0 1 {name=l88 lab=VDD}
T {clears output on reset} 1560 960 0 0 0.2 0.2 {}
C {nfet.sym} 1800 920 0 0 {name=Md8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 890 0 1 {name=l89 lab=set_d}
C {lab_pin.sym} 1820 950 0 1 {name=l90 lab=set_d_n}
C {lab_pin.sym} 1780 920 0 0 {name=l91 lab=FB}
C {lab_pin.sym} 1820 920 0 1 {name=l92 lab=VSS}
T {clock edge sets output} 1860 960 0 0 0.2 0.2 {}
C {nfet.sym} 2100 920 0 0 {name=Md9 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 890 0 1 {name=l93 lab=set_d_n}
C {lab_pin.sym} 2120 950 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2080 920 0 0 {name=l95 lab=arm_d}
C {lab_pin.sym} 2120 920 0 1 {name=l96 lab=VSS}
T {clock edge sets output} 2160 960 0 0 0.2 0.2 {}
C {pfet.sym} 0 1180 0 0 {name=Md10 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 20 1150 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 1210 0 1 {name=l98 lab=set_d}
C {lab_pin.sym} -20 1180 0 0 {name=l99 lab=DN}
C {lab_pin.sym} 20 1180 0 1 {name=l100 lab=VDD}
T {weak keeper, 3x lmin} 60 1220 0 0 0.2 0.2 {}
C {nfet.sym} 300 1180 0 0 {name=Md11 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 320 1150 0 1 {name=l101 lab=set_d}
C {lab_pin.sym} 320 1210 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 280 1180 0 0 {name=l103 lab=DN}
C {lab_pin.sym} 320 1180 0 1 {name=l104 lab=VSS}
T {weak keeper, 3x lmin} 360 1220 0 0 0.2 0.2 {}
C {pfet.sym} 600 1180 0 0 {name=Md12p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1150 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 620 1210 0 1 {name=l106 lab=DN}
C {lab_pin.sym} 580 1180 0 0 {name=l107 lab=set_d}
C {lab_pin.sym} 620 1180 0 1 {name=l108 lab=VDD}
T {sized for its load} 660 1220 0 0 0.2 0.2 {}
C {nfet.sym} 900 1180 0 0 {name=Md12n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1150 0 1 {name=l109 lab=DN}
C {lab_pin.sym} 920 1210 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 880 1180 0 0 {name=l111 lab=set_d}
C {lab_pin.sym} 920 1180 0 1 {name=l112 lab=VSS}
T {sized for its load} 960 1220 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1180 0 0 {name=Md14p model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 1150 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 1210 0 1 {name=l114 lab=DNB}
C {lab_pin.sym} 1180 1180 0 0 {name=l115 lab=DN}
C {lab_pin.sym} 1220 1180 0 1 {name=l116 lab=VDD}
T {sized for its load} 1260 1220 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1180 0 0 {name=Md14n model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 1150 0 1 {name=l117 lab=DNB}
C {lab_pin.sym} 1520 1210 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1480 1180 0 0 {name=l119 lab=DN}
C {lab_pin.sym} 1520 1180 0 1 {name=l120 lab=VSS}
T {sized for its load} 1560 1220 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1180 0 0 {name=Mr1pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1150 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1820 1210 0 1 {name=l122 lab=RSTB}
C {lab_pin.sym} 1780 1180 0 0 {name=l123 lab=UP}
C {lab_pin.sym} 1820 1180 0 1 {name=l124 lab=VDD}
T {lmin, reset delay not rechecked} 1860 1220 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1180 0 0 {name=Mr1pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1150 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2120 1210 0 1 {name=l126 lab=RSTB}
C {lab_pin.sym} 2080 1180 0 0 {name=l127 lab=DN}
C {lab_pin.sym} 2120 1180 0 1 {name=l128 lab=VDD}
T {lmin, reset delay not rechecked} 2160 1220 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=Mr1na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l129 lab=RSTB}
C {lab_pin.sym} 20 1470 0 1 {name=l130 lab=Mr1_x}
C {lab_pin.sym} -20 1440 0 0 {name=l131 lab=UP}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=VSS}
T {lmin, reset delay not rechecked} 60 1480 0 0 0.2 0.2 {}
C {nfet.sym} 300 1440 0 0 {name=Mr1nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1410 0 1 {name=l133 lab=Mr1_x}
C {lab_pin.sym} 320 1470 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=l135 lab=DN}
C {lab_pin.sym} 320 1440 0 1 {name=l136 lab=VSS}
T {lmin, reset delay not rechecked} 360 1480 0 0 0.2 0.2 {}
C {pfet.sym} 600 1440 0 0 {name=Mr5p model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 1410 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 620 1470 0 1 {name=l138 lab=RST}
C {lab_pin.sym} 580 1440 0 0 {name=l139 lab=RSTB}
C {lab_pin.sym} 620 1440 0 1 {name=l140 lab=VDD}
T {sized for its load} 660 1480 0 0 0.2 0.2 {}
C {nfet.sym} 900 1440 0 0 {name=Mr5n model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 920 1410 0 1 {name=l141 lab=RST}
C {lab_pin.sym} 920 1470 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 880 1440 0 0 {name=l143 lab=RSTB}
C {lab_pin.sym} 920 1440 0 1 {name=l144 lab=VSS}
T {sized for its load} 960 1480 0 0 0.2 0.2 {}
C {cap.sym} 1200 1440 0 0 {name=Cw1 value="\{cwire\}"}
C {lab_pin.sym} 1200 1410 0 1 {name=l145 lab=DN}
C {lab_pin.sym} 1200 1470 0 1 {name=l146 lab=VSS}
C {cap.sym} 1500 1440 0 0 {name=Cw2 value="\{cwire\}"}
C {lab_pin.sym} 1500 1410 0 1 {name=l147 lab=DNB}
C {lab_pin.sym} 1500 1470 0 1 {name=l148 lab=VSS}
C {cap.sym} 1800 1440 0 0 {name=Cw3 value="\{cwire\}"}
C {lab_pin.sym} 1800 1410 0 1 {name=l149 lab=Mr1_x}
C {lab_pin.sym} 1800 1470 0 1 {name=l150 lab=VSS}
C {cap.sym} 2100 1440 0 0 {name=Cw4 value="\{cwire\}"}
C {lab_pin.sym} 2100 1410 0 1 {name=l151 lab=RST}
C {lab_pin.sym} 2100 1470 0 1 {name=l152 lab=VSS}
C {cap.sym} 0 1700 0 0 {name=Cw5 value="\{cwire\}"}
C {lab_pin.sym} 0 1670 0 1 {name=l153 lab=RSTB}
C {lab_pin.sym} 0 1730 0 1 {name=l154 lab=VSS}
C {cap.sym} 300 1700 0 0 {name=Cw6 value="\{cwire\}"}
C {lab_pin.sym} 300 1670 0 1 {name=l155 lab=UP}
C {lab_pin.sym} 300 1730 0 1 {name=l156 lab=VSS}
C {cap.sym} 600 1700 0 0 {name=Cw7 value="\{cwire\}"}
C {lab_pin.sym} 600 1670 0 1 {name=l157 lab=UPB}
C {lab_pin.sym} 600 1730 0 1 {name=l158 lab=VSS}
C {cap.sym} 900 1700 0 0 {name=Cw8 value="\{cwire\}"}
C {lab_pin.sym} 900 1670 0 1 {name=l159 lab=arm_d}
C {lab_pin.sym} 900 1730 0 1 {name=l160 lab=VSS}
C {cap.sym} 1200 1700 0 0 {name=Cw9 value="\{cwire\}"}
C {lab_pin.sym} 1200 1670 0 1 {name=l161 lab=arm_d_k}
C {lab_pin.sym} 1200 1730 0 1 {name=l162 lab=VSS}
C {cap.sym} 1500 1700 0 0 {name=Cw10 value="\{cwire\}"}
C {lab_pin.sym} 1500 1670 0 1 {name=l163 lab=arm_d_p}
C {lab_pin.sym} 1500 1730 0 1 {name=l164 lab=VSS}
C {cap.sym} 1800 1700 0 0 {name=Cw11 value="\{cwire\}"}
C {lab_pin.sym} 1800 1670 0 1 {name=l165 lab=arm_u}
C {lab_pin.sym} 1800 1730 0 1 {name=l166 lab=VSS}
C {cap.sym} 2100 1700 0 0 {name=Cw12 value="\{cwire\}"}
C {lab_pin.sym} 2100 1670 0 1 {name=l167 lab=arm_u_k}
C {lab_pin.sym} 2100 1730 0 1 {name=l168 lab=VSS}
C {cap.sym} 0 1960 0 0 {name=Cw13 value="\{cwire\}"}
C {lab_pin.sym} 0 1930 0 1 {name=l169 lab=arm_u_p}
C {lab_pin.sym} 0 1990 0 1 {name=l170 lab=VSS}
C {cap.sym} 300 1960 0 0 {name=Cw14 value="\{cwire\}"}
C {lab_pin.sym} 300 1930 0 1 {name=l171 lab=set_d}
C {lab_pin.sym} 300 1990 0 1 {name=l172 lab=VSS}
C {cap.sym} 600 1960 0 0 {name=Cw15 value="\{cwire\}"}
C {lab_pin.sym} 600 1930 0 1 {name=l173 lab=set_d_n}
C {lab_pin.sym} 600 1990 0 1 {name=l174 lab=VSS}
C {cap.sym} 900 1960 0 0 {name=Cw16 value="\{cwire\}"}
C {lab_pin.sym} 900 1930 0 1 {name=l175 lab=set_u}
C {lab_pin.sym} 900 1990 0 1 {name=l176 lab=VSS}
C {cap.sym} 1200 1960 0 0 {name=Cw17 value="\{cwire\}"}
C {lab_pin.sym} 1200 1930 0 1 {name=l177 lab=set_u_n}
C {lab_pin.sym} 1200 1990 0 1 {name=l178 lab=VSS}
