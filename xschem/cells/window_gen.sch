v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=TC}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=PH}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=REF}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=INJ_EN}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=SKIP}
C {ipin.sym} 600 -200 0 0 {name=p6 lab=T0}
C {ipin.sym} 720 -200 0 0 {name=p7 lab=T1}
C {ipin.sym} 840 -200 0 0 {name=p8 lab=T2}
C {ipin.sym} 960 -200 0 0 {name=p9 lab=T3}
C {ipin.sym} 1080 -200 0 0 {name=p10 lab=T4}
C {ipin.sym} 1200 -200 0 0 {name=p11 lab=T5}
C {opin.sym} 1320 -200 0 0 {name=p12 lab=SEL}
C {opin.sym} 1440 -200 0 0 {name=p13 lab=IN_WIN}
C {opin.sym} 1560 -200 0 0 {name=p14 lab=STB}
C {opin.sym} 1680 -200 0 0 {name=p15 lab=PB}
C {iopin.sym} 1800 -200 0 0 {name=p16 lab=VDD}
C {iopin.sym} 1920 -200 0 0 {name=p17 lab=VSS}
T {SELECT WINDOW} 0 0 0 0 0.4 0.4 {}
C {pfet.sym} 40 80 0 0 {name=M1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l2 lab=SKIP}
C {lab_pin.sym} 60 110 0 1 {name=l3 lab=SKIPb}
C {lab_pin.sym} 60 80 0 1 {name=l4 lab=VDD}
T {static control} 150 70 0 0 0.2 0.2 {}
C {nfet.sym} 460 80 0 0 {name=M2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 50 0 1 {name=l5 lab=SKIPb}
C {lab_pin.sym} 440 80 0 0 {name=l6 lab=SKIP}
C {lab_pin.sym} 480 110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 480 80 0 1 {name=l8 lab=VSS}
T {static control} 570 70 0 0 0.2 0.2 {}
C {pfet.sym} 880 80 0 0 {name=M3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 50 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 860 80 0 0 {name=l10 lab=INJ_EN}
C {lab_pin.sym} 900 110 0 1 {name=l11 lab=ENb}
C {lab_pin.sym} 900 80 0 1 {name=l12 lab=VDD}
T {static control} 990 70 0 0 0.2 0.2 {}
C {pfet.sym} 1300 80 0 0 {name=M4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 80 0 0 {name=l14 lab=SKIPb}
C {lab_pin.sym} 1320 110 0 1 {name=l15 lab=ENb}
C {lab_pin.sym} 1320 80 0 1 {name=l16 lab=VDD}
T {static control} 1410 70 0 0 0.2 0.2 {}
C {nfet.sym} 1720 80 0 0 {name=M5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 50 0 1 {name=l17 lab=ENb_s0}
C {lab_pin.sym} 1700 80 0 0 {name=l18 lab=SKIPb}
C {lab_pin.sym} 1740 110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1740 80 0 1 {name=l20 lab=VSS}
T {static control} 1830 70 0 0 0.2 0.2 {}
C {nfet.sym} 2140 80 0 0 {name=M6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2160 50 0 1 {name=l21 lab=ENb}
C {lab_pin.sym} 2120 80 0 0 {name=l22 lab=INJ_EN}
C {lab_pin.sym} 2160 110 0 1 {name=l23 lab=ENb_s0}
C {lab_pin.sym} 2160 80 0 1 {name=l24 lab=VSS}
T {static control} 2250 70 0 0 0.2 0.2 {}
C {pfet.sym} 40 230 0 0 {name=M7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 60 260 0 1 {name=l27 lab=phb}
C {lab_pin.sym} 60 230 0 1 {name=l28 lab=VDD}
T {opening delay, min size} 150 220 0 0 0.2 0.2 {}
C {nfet.sym} 460 230 0 0 {name=M8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 200 0 1 {name=l29 lab=phb}
C {lab_pin.sym} 440 230 0 0 {name=l30 lab=PH}
C {lab_pin.sym} 480 260 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 480 230 0 1 {name=l32 lab=VSS}
T {opening delay, min size} 570 220 0 0 0.2 0.2 {}
C {pfet.sym} 880 230 0 0 {name=M9 model=pmos_lvt l=40n nfin=3}
C {lab_pin.sym} 900 200 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 860 230 0 0 {name=l34 lab=phb}
C {lab_pin.sym} 900 260 0 1 {name=l35 lab=opening}
C {lab_pin.sym} 900 230 0 1 {name=l36 lab=VDD}
T {opening delay, 2x lmin, drives the latch} 990 220 0 0 0.2 0.2 {}
C {nfet.sym} 1300 230 0 0 {name=M10 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 1320 200 0 1 {name=l37 lab=opening}
C {lab_pin.sym} 1280 230 0 0 {name=l38 lab=phb}
C {lab_pin.sym} 1320 260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 230 0 1 {name=l40 lab=VSS}
T {opening delay, 2x lmin, drives the latch} 1410 220 0 0 0.2 0.2 {}
C {pfet.sym} 1720 230 0 0 {name=M11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1740 200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1700 230 0 0 {name=l42 lab=TC}
C {lab_pin.sym} 1740 260 0 1 {name=l43 lab=Wb}
C {lab_pin.sym} 1740 230 0 1 {name=l44 lab=VDD}
T {TC low clears the window} 1830 220 0 0 0.2 0.2 {}
C {pfet.sym} 2140 230 0 0 {name=M12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2160 200 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2120 230 0 0 {name=l46 lab=armed}
C {lab_pin.sym} 2160 260 0 1 {name=l47 lab=Wb}
C {lab_pin.sym} 2160 230 0 1 {name=l48 lab=VDD}
T {closes the window, sets SEL falling} 2250 220 0 0 0.2 0.2 {}
C {pfet.sym} 40 380 0 0 {name=M13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 350 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 20 380 0 0 {name=l50 lab=opening}
C {lab_pin.sym} 60 410 0 1 {name=l51 lab=w_u}
C {lab_pin.sym} 60 380 0 1 {name=l52 lab=VDD}
T {holds Wb high until the opening} 150 370 0 0 0.2 0.2 {}
C {pfet.sym} 460 380 0 0 {name=M14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 350 0 1 {name=l53 lab=w_u}
C {lab_pin.sym} 440 380 0 0 {name=l54 lab=W}
C {lab_pin.sym} 480 410 0 1 {name=l55 lab=Wb}
C {lab_pin.sym} 480 380 0 1 {name=l56 lab=VDD}
T {holds Wb high until the opening} 570 370 0 0 0.2 0.2 {}
C {nfet.sym} 880 380 0 0 {name=M15 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 350 0 1 {name=l57 lab=Wb}
C {lab_pin.sym} 860 380 0 0 {name=l58 lab=opening}
C {lab_pin.sym} 900 410 0 1 {name=l59 lab=w_s}
C {lab_pin.sym} 900 380 0 1 {name=l60 lab=VSS}
T {opening next to output, fastest} 990 370 0 0 0.2 0.2 {}
C {nfet.sym} 1300 380 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 350 0 1 {name=l61 lab=Wb}
C {lab_pin.sym} 1280 380 0 0 {name=l62 lab=W}
C {lab_pin.sym} 1320 410 0 1 {name=l63 lab=w_s}
C {lab_pin.sym} 1320 380 0 1 {name=l64 lab=VSS}
T {latch feedback, min size} 1410 370 0 0 0.2 0.2 {}
C {nfet.sym} 1720 380 0 0 {name=M17 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1740 350 0 1 {name=l65 lab=w_s}
C {lab_pin.sym} 1700 380 0 0 {name=l66 lab=armed}
C {lab_pin.sym} 1740 410 0 1 {name=l67 lab=w_t}
C {lab_pin.sym} 1740 380 0 1 {name=l68 lab=VSS}
T {stacked pull-down} 1830 370 0 0 0.2 0.2 {}
C {nfet.sym} 2140 380 0 0 {name=M18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2160 350 0 1 {name=l69 lab=w_t}
C {lab_pin.sym} 2120 380 0 0 {name=l70 lab=TC}
C {lab_pin.sym} 2160 410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2160 380 0 1 {name=l72 lab=VSS}
T {stacked pull-down, TC settles early} 2250 370 0 0 0.2 0.2 {}
C {pfet.sym} 40 530 0 0 {name=M19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 500 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 20 530 0 0 {name=l74 lab=Wb}
C {lab_pin.sym} 60 560 0 1 {name=l75 lab=W}
C {lab_pin.sym} 60 530 0 1 {name=l76 lab=VDD}
T {latch feedback only} 150 520 0 0 0.2 0.2 {}
C {nfet.sym} 460 530 0 0 {name=M20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 500 0 1 {name=l77 lab=W}
C {lab_pin.sym} 440 530 0 0 {name=l78 lab=Wb}
C {lab_pin.sym} 480 560 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 480 530 0 1 {name=l80 lab=VSS}
T {latch feedback only} 570 520 0 0 0.2 0.2 {}
C {pfet.sym} 880 530 0 0 {name=M21 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 900 500 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 860 530 0 0 {name=l82 lab=ENb}
C {lab_pin.sym} 900 560 0 1 {name=l83 lab=sel_s}
C {lab_pin.sym} 900 530 0 1 {name=l84 lab=VDD}
T {series pull-up, drives mux select} 990 520 0 0 0.2 0.2 {}
C {pfet.sym} 1300 530 0 0 {name=M22 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1320 500 0 1 {name=l85 lab=sel_s}
C {lab_pin.sym} 1280 530 0 0 {name=l86 lab=Wb}
C {lab_pin.sym} 1320 560 0 1 {name=l87 lab=SEL}
C {lab_pin.sym} 1320 530 0 1 {name=l88 lab=VDD}
T {series pull-up, drives mux select} 1410 520 0 0 0.2 0.2 {}
C {nfet.sym} 1720 530 0 0 {name=M23 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1740 500 0 1 {name=l89 lab=SEL}
C {lab_pin.sym} 1700 530 0 0 {name=l90 lab=Wb}
C {lab_pin.sym} 1740 560 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1740 530 0 1 {name=l92 lab=VSS}
T {drives mux select} 1830 520 0 0 0.2 0.2 {}
C {nfet.sym} 2140 530 0 0 {name=M24 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2160 500 0 1 {name=l93 lab=SEL}
C {lab_pin.sym} 2120 530 0 0 {name=l94 lab=ENb}
C {lab_pin.sym} 2160 560 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2160 530 0 1 {name=l96 lab=VSS}
T {drives mux select} 2250 520 0 0 0.2 0.2 {}
T {The window opens a delay after PH rises, so that it sits about centred on the injected edge.} 0 630 0 0 0.25 0.25 {}
T {CLOSE ONCE A REFERENCE CYCLE} 0 800 0 0 0.4 0.4 {}
C {pfet.sym} 40 880 0 0 {name=M25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 850 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 20 880 0 0 {name=l98 lab=PH}
C {lab_pin.sym} 60 910 0 1 {name=l99 lab=p_u}
C {lab_pin.sym} 60 880 0 1 {name=l100 lab=VDD}
T {series pull-up, close trigger} 150 870 0 0 0.2 0.2 {}
C {pfet.sym} 460 880 0 0 {name=M26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 850 0 1 {name=l101 lab=p_u}
C {lab_pin.sym} 440 880 0 0 {name=l102 lab=Wb}
C {lab_pin.sym} 480 910 0 1 {name=l103 lab=passed}
C {lab_pin.sym} 480 880 0 1 {name=l104 lab=VDD}
T {series pull-up, close trigger} 570 870 0 0 0.2 0.2 {}
C {nfet.sym} 880 880 0 0 {name=M27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 850 0 1 {name=l105 lab=passed}
C {lab_pin.sym} 860 880 0 0 {name=l106 lab=Wb}
C {lab_pin.sym} 900 910 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 900 880 0 1 {name=l108 lab=VSS}
T {clears the trigger, min size} 990 870 0 0 0.2 0.2 {}
C {nfet.sym} 1300 880 0 0 {name=M28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 850 0 1 {name=l109 lab=passed}
C {lab_pin.sym} 1280 880 0 0 {name=l110 lab=PH}
C {lab_pin.sym} 1320 910 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1320 880 0 1 {name=l112 lab=VSS}
T {clears the trigger, min size} 1410 870 0 0 0.2 0.2 {}
C {pfet.sym} 1720 880 0 0 {name=M29 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1740 850 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1700 880 0 0 {name=l114 lab=passed}
C {lab_pin.sym} 1740 910 0 1 {name=l115 lab=passedb}
C {lab_pin.sym} 1740 880 0 1 {name=l116 lab=VDD}
T {close delay, 2x lmin like the ring} 1830 870 0 0 0.2 0.2 {}
C {nfet.sym} 2140 880 0 0 {name=M30 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2160 850 0 1 {name=l117 lab=passedb}
C {lab_pin.sym} 2120 880 0 0 {name=l118 lab=passed}
C {lab_pin.sym} 2160 910 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2160 880 0 1 {name=l120 lab=VSS}
T {close delay, 2x lmin like the ring} 2250 870 0 0 0.2 0.2 {}
C {pfet.sym} 40 1030 0 0 {name=M31 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 60 1000 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 20 1030 0 0 {name=l122 lab=passedb}
C {lab_pin.sym} 60 1060 0 1 {name=l123 lab=passed_d}
C {lab_pin.sym} 60 1030 0 1 {name=l124 lab=VDD}
T {close delay, 2x lmin like the ring} 150 1020 0 0 0.2 0.2 {}
C {nfet.sym} 460 1030 0 0 {name=M32 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 480 1000 0 1 {name=l125 lab=passed_d}
C {lab_pin.sym} 440 1030 0 0 {name=l126 lab=passedb}
C {lab_pin.sym} 480 1060 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 480 1030 0 1 {name=l128 lab=VSS}
T {close delay, 2x lmin like the ring} 570 1020 0 0 0.2 0.2 {}
C {pfet.sym} 880 1030 0 0 {name=M33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1000 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 860 1030 0 0 {name=l130 lab=TC}
C {lab_pin.sym} 900 1060 0 1 {name=l131 lab=armed}
C {lab_pin.sym} 900 1030 0 1 {name=l132 lab=VDD}
T {re-arms while TC is low} 990 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1030 0 0 {name=M34 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 1000 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1280 1030 0 0 {name=l134 lab=passed_d}
C {lab_pin.sym} 1320 1060 0 1 {name=l135 lab=a_u}
C {lab_pin.sym} 1320 1030 0 1 {name=l136 lab=VDD}
T {holds armed, min size} 1410 1020 0 0 0.2 0.2 {}
C {pfet.sym} 1720 1030 0 0 {name=M35 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 1000 0 1 {name=l137 lab=a_u}
C {lab_pin.sym} 1700 1030 0 0 {name=l138 lab=done}
C {lab_pin.sym} 1740 1060 0 1 {name=l139 lab=armed}
C {lab_pin.sym} 1740 1030 0 1 {name=l140 lab=VDD}
T {holds armed, min size} 1830 1020 0 0 0.2 0.2 {}
C {nfet.sym} 2140 1030 0 0 {name=M36 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2160 1000 0 1 {name=l141 lab=armed}
C {lab_pin.sym} 2120 1030 0 0 {name=l142 lab=passed_d}
C {lab_pin.sym} 2160 1060 0 1 {name=l143 lab=a_s}
C {lab_pin.sym} 2160 1030 0 1 {name=l144 lab=VSS}
T {disarms at the close} 2250 1020 0 0 0.2 0.2 {}
C {nfet.sym} 40 1180 0 0 {name=M37 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1150 0 1 {name=l145 lab=armed}
C {lab_pin.sym} 20 1180 0 0 {name=l146 lab=done}
C {lab_pin.sym} 60 1210 0 1 {name=l147 lab=a_s}
C {lab_pin.sym} 60 1180 0 1 {name=l148 lab=VSS}
T {latch feedback, min size} 150 1170 0 0 0.2 0.2 {}
C {nfet.sym} 460 1180 0 0 {name=M38 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 1150 0 1 {name=l149 lab=a_s}
C {lab_pin.sym} 440 1180 0 0 {name=l150 lab=TC}
C {lab_pin.sym} 480 1210 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 480 1180 0 1 {name=l152 lab=VSS}
T {stacked pull-down} 570 1170 0 0 0.2 0.2 {}
C {pfet.sym} 880 1180 0 0 {name=M39 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1150 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 860 1180 0 0 {name=l154 lab=armed}
C {lab_pin.sym} 900 1210 0 1 {name=l155 lab=done}
C {lab_pin.sym} 900 1180 0 1 {name=l156 lab=VDD}
T {latch feedback only} 990 1170 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1180 0 0 {name=M40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 1150 0 1 {name=l157 lab=done}
C {lab_pin.sym} 1280 1180 0 0 {name=l158 lab=armed}
C {lab_pin.sym} 1320 1210 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1320 1180 0 1 {name=l160 lab=VSS}
T {latch feedback only} 1410 1170 0 0 0.2 0.2 {}
T {The window closes a fixed delay after PH falls inside it, once the injected edge has passed stage 2. No later} 0 1280 0 0 0.25 0.25 {}
T {ring phase reaches this cell, and TC falls only after stage 4 has switched. Closing disarms the window} 0 1320 0 0 0.25 0.25 {}
T {until TC falls, so a reference edge already high at the opening gives one edge into stage 2, not a train of runts.} 0 1360 0 0 0.25 0.25 {}
T {IN_WIN FLOP ON REF RISING} 0 1550 0 0 0.4 0.4 {}
C {pfet.sym} 40 1630 0 0 {name=M41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1600 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 20 1630 0 0 {name=l162 lab=REF}
C {lab_pin.sym} 60 1660 0 1 {name=l163 lab=REFb}
C {lab_pin.sym} 60 1630 0 1 {name=l164 lab=VDD}
T {flop clock only} 150 1620 0 0 0.2 0.2 {}
C {nfet.sym} 460 1630 0 0 {name=M42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1600 0 1 {name=l165 lab=REFb}
C {lab_pin.sym} 440 1630 0 0 {name=l166 lab=REF}
C {lab_pin.sym} 480 1660 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 480 1630 0 1 {name=l168 lab=VSS}
T {flop clock only} 570 1620 0 0 0.2 0.2 {}
C {nfet.sym} 880 1630 0 0 {name=M43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 1600 0 1 {name=l169 lab=m1}
C {lab_pin.sym} 860 1630 0 0 {name=l170 lab=REFb}
C {lab_pin.sym} 900 1660 0 1 {name=l171 lab=Wb}
C {lab_pin.sym} 900 1630 0 1 {name=l172 lab=VSS}
T {master open, REF low} 990 1620 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1630 0 0 {name=M44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 1600 0 1 {name=l173 lab=Wb}
C {lab_pin.sym} 1280 1630 0 0 {name=l174 lab=REF}
C {lab_pin.sym} 1320 1660 0 1 {name=l175 lab=m1}
C {lab_pin.sym} 1320 1630 0 1 {name=l176 lab=VDD}
T {master open, REF low} 1410 1620 0 0 0.2 0.2 {}
C {pfet.sym} 1720 1630 0 0 {name=M45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 1600 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1700 1630 0 0 {name=l178 lab=m1}
C {lab_pin.sym} 1740 1660 0 1 {name=l179 lab=m2}
C {lab_pin.sym} 1740 1630 0 1 {name=l180 lab=VDD}
T {master latch} 1830 1620 0 0 0.2 0.2 {}
C {nfet.sym} 2140 1630 0 0 {name=M46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2160 1600 0 1 {name=l181 lab=m2}
C {lab_pin.sym} 2120 1630 0 0 {name=l182 lab=m1}
C {lab_pin.sym} 2160 1660 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2160 1630 0 1 {name=l184 lab=VSS}
T {master latch} 2250 1620 0 0 0.2 0.2 {}
C {pfet.sym} 40 1780 0 0 {name=M47 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 60 1750 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 20 1780 0 0 {name=l186 lab=m2}
C {lab_pin.sym} 60 1810 0 1 {name=l187 lab=mk}
C {lab_pin.sym} 60 1780 0 1 {name=l188 lab=VDD}
T {weak keeper, 2x lmin} 150 1770 0 0 0.2 0.2 {}
C {pfet.sym} 460 1780 0 0 {name=M48 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 480 1750 0 1 {name=l189 lab=mk}
C {lab_pin.sym} 440 1780 0 0 {name=l190 lab=REFb}
C {lab_pin.sym} 480 1810 0 1 {name=l191 lab=m1}
C {lab_pin.sym} 480 1780 0 1 {name=l192 lab=VDD}
T {keeper on while REF high} 570 1770 0 0 0.2 0.2 {}
C {nfet.sym} 880 1780 0 0 {name=M49 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 1750 0 1 {name=l193 lab=m1}
C {lab_pin.sym} 860 1780 0 0 {name=l194 lab=REF}
C {lab_pin.sym} 900 1810 0 1 {name=l195 lab=ml}
C {lab_pin.sym} 900 1780 0 1 {name=l196 lab=VSS}
T {keeper on while REF high} 990 1770 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1780 0 0 {name=M50 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 1750 0 1 {name=l197 lab=ml}
C {lab_pin.sym} 1280 1780 0 0 {name=l198 lab=m2}
C {lab_pin.sym} 1320 1810 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1320 1780 0 1 {name=l200 lab=VSS}
T {weak keeper, 2x lmin} 1410 1770 0 0 0.2 0.2 {}
C {nfet.sym} 1720 1780 0 0 {name=M51 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 1750 0 1 {name=l201 lab=s1}
C {lab_pin.sym} 1700 1780 0 0 {name=l202 lab=REF}
C {lab_pin.sym} 1740 1810 0 1 {name=l203 lab=m2}
C {lab_pin.sym} 1740 1780 0 1 {name=l204 lab=VSS}
T {slave open, REF high} 1830 1770 0 0 0.2 0.2 {}
C {pfet.sym} 2140 1780 0 0 {name=M52 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2160 1750 0 1 {name=l205 lab=m2}
C {lab_pin.sym} 2120 1780 0 0 {name=l206 lab=REFb}
C {lab_pin.sym} 2160 1810 0 1 {name=l207 lab=s1}
C {lab_pin.sym} 2160 1780 0 1 {name=l208 lab=VDD}
T {slave open, REF high} 2250 1770 0 0 0.2 0.2 {}
C {pfet.sym} 40 1930 0 0 {name=M53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1900 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 20 1930 0 0 {name=l210 lab=s1}
C {lab_pin.sym} 60 1960 0 1 {name=l211 lab=s2}
C {lab_pin.sym} 60 1930 0 1 {name=l212 lab=VDD}
T {slave latch} 150 1920 0 0 0.2 0.2 {}
C {nfet.sym} 460 1930 0 0 {name=M54 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1900 0 1 {name=l213 lab=s2}
C {lab_pin.sym} 440 1930 0 0 {name=l214 lab=s1}
C {lab_pin.sym} 480 1960 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 480 1930 0 1 {name=l216 lab=VSS}
T {slave latch} 570 1920 0 0 0.2 0.2 {}
C {pfet.sym} 880 1930 0 0 {name=M55 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 1900 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 860 1930 0 0 {name=l218 lab=s2}
C {lab_pin.sym} 900 1960 0 1 {name=l219 lab=sk}
C {lab_pin.sym} 900 1930 0 1 {name=l220 lab=VDD}
T {weak keeper, 2x lmin} 990 1920 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1930 0 0 {name=M56 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 1900 0 1 {name=l221 lab=sk}
C {lab_pin.sym} 1280 1930 0 0 {name=l222 lab=REF}
C {lab_pin.sym} 1320 1960 0 1 {name=l223 lab=s1}
C {lab_pin.sym} 1320 1930 0 1 {name=l224 lab=VDD}
T {keeper on while REF low} 1410 1920 0 0 0.2 0.2 {}
C {nfet.sym} 1720 1930 0 0 {name=M57 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1740 1900 0 1 {name=l225 lab=s1}
C {lab_pin.sym} 1700 1930 0 0 {name=l226 lab=REFb}
C {lab_pin.sym} 1740 1960 0 1 {name=l227 lab=sl}
C {lab_pin.sym} 1740 1930 0 1 {name=l228 lab=VSS}
T {keeper on while REF low} 1830 1920 0 0 0.2 0.2 {}
C {nfet.sym} 2140 1930 0 0 {name=M58 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2160 1900 0 1 {name=l229 lab=sl}
C {lab_pin.sym} 2120 1930 0 0 {name=l230 lab=s2}
C {lab_pin.sym} 2160 1960 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 2160 1930 0 1 {name=l232 lab=VSS}
T {weak keeper, 2x lmin} 2250 1920 0 0 0.2 0.2 {}
C {pfet.sym} 40 2080 0 0 {name=M59 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 2050 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 20 2080 0 0 {name=l234 lab=s2}
C {lab_pin.sym} 60 2110 0 1 {name=l235 lab=IN_WIN}
C {lab_pin.sym} 60 2080 0 1 {name=l236 lab=VDD}
T {logic input load} 150 2070 0 0 0.2 0.2 {}
C {nfet.sym} 460 2080 0 0 {name=M60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 2050 0 1 {name=l237 lab=IN_WIN}
C {lab_pin.sym} 440 2080 0 0 {name=l238 lab=s2}
C {lab_pin.sym} 480 2110 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 480 2080 0 1 {name=l240 lab=VSS}
T {logic input load} 570 2070 0 0 0.2 0.2 {}
T {STROBE DELAY AND TRIM} 0 2300 0 0 0.4 0.4 {}
C {pfet.sym} 40 2380 0 0 {name=M61 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 60 2350 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 20 2380 0 0 {name=l242 lab=REF}
C {lab_pin.sym} 60 2410 0 1 {name=l243 lab=ref_d}
C {lab_pin.sym} 60 2380 0 1 {name=l244 lab=VDD}
T {sets the trim node slew} 150 2370 0 0 0.2 0.2 {}
C {nfet.sym} 460 2380 0 0 {name=M62 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 2350 0 1 {name=l245 lab=ref_d}
C {lab_pin.sym} 440 2380 0 0 {name=l246 lab=REF}
C {lab_pin.sym} 480 2410 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 480 2380 0 1 {name=l248 lab=VSS}
T {sets the trim node slew} 570 2370 0 0 0.2 0.2 {}
C {res.sym} 880 2380 0 0 {name=R1 value="\{5.6k*rscale\}"}
C {lab_pin.sym} 880 2350 0 1 {name=l249 lab=ref_d}
C {lab_pin.sym} 880 2410 0 1 {name=l250 lab=trim}
T {sets LSB, tracks corners} 990 2370 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2380 0 0 {name=M63 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 2350 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1280 2380 0 0 {name=l252 lab=trim}
C {lab_pin.sym} 1320 2410 0 1 {name=l253 lab=STB}
C {lab_pin.sym} 1320 2380 0 1 {name=l254 lab=VDD}
T {drives the sampler clock} 1410 2370 0 0 0.2 0.2 {}
C {nfet.sym} 1720 2380 0 0 {name=M64 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1740 2350 0 1 {name=l255 lab=STB}
C {lab_pin.sym} 1700 2380 0 0 {name=l256 lab=trim}
C {lab_pin.sym} 1740 2410 0 1 {name=l257 lab=VSS}
C {lab_pin.sym} 1740 2380 0 1 {name=l258 lab=VSS}
T {drives the sampler clock} 1830 2370 0 0 0.2 0.2 {}
C {pfet.sym} 2140 2380 0 0 {name=M65 model=pmos_lvt l=170n nfin=1}
C {lab_pin.sym} 2160 2350 0 1 {name=l259 lab=T0}
C {lab_pin.sym} 2120 2380 0 0 {name=l260 lab=trim}
C {lab_pin.sym} 2160 2410 0 1 {name=l261 lab=T0}
C {lab_pin.sym} 2160 2380 0 1 {name=l262 lab=T0}
T {varactor x1, body on T for DC op} 2250 2370 0 0 0.2 0.2 {}
C {pfet.sym} 40 2530 0 0 {name=M66 model=pmos_lvt l=170n nfin=2}
C {lab_pin.sym} 60 2500 0 1 {name=l263 lab=T1}
C {lab_pin.sym} 20 2530 0 0 {name=l264 lab=trim}
C {lab_pin.sym} 60 2560 0 1 {name=l265 lab=T1}
C {lab_pin.sym} 60 2530 0 1 {name=l266 lab=T1}
T {varactor x2, body on T for DC op} 150 2520 0 0 0.2 0.2 {}
C {pfet.sym} 460 2530 0 0 {name=M67 model=pmos_lvt l=170n nfin=4}
C {lab_pin.sym} 480 2500 0 1 {name=l267 lab=T2}
C {lab_pin.sym} 440 2530 0 0 {name=l268 lab=trim}
C {lab_pin.sym} 480 2560 0 1 {name=l269 lab=T2}
C {lab_pin.sym} 480 2530 0 1 {name=l270 lab=T2}
T {varactor x4, body on T for DC op} 570 2520 0 0 0.2 0.2 {}
C {pfet.sym} 880 2530 0 0 {name=M68 model=pmos_lvt l=170n nfin=8}
C {lab_pin.sym} 900 2500 0 1 {name=l271 lab=T3}
C {lab_pin.sym} 860 2530 0 0 {name=l272 lab=trim}
C {lab_pin.sym} 900 2560 0 1 {name=l273 lab=T3}
C {lab_pin.sym} 900 2530 0 1 {name=l274 lab=T3}
T {varactor x8, body on T for DC op} 990 2520 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2530 0 0 {name=M69 model=pmos_lvt l=170n nfin=16}
C {lab_pin.sym} 1320 2500 0 1 {name=l275 lab=T4}
C {lab_pin.sym} 1280 2530 0 0 {name=l276 lab=trim}
C {lab_pin.sym} 1320 2560 0 1 {name=l277 lab=T4}
C {lab_pin.sym} 1320 2530 0 1 {name=l278 lab=T4}
T {varactor x16, body on T for DC op} 1410 2520 0 0 0.2 0.2 {}
C {pfet.sym} 1720 2530 0 0 {name=M70 model=pmos_lvt l=170n nfin=32}
C {lab_pin.sym} 1740 2500 0 1 {name=l279 lab=T5}
C {lab_pin.sym} 1700 2530 0 0 {name=l280 lab=trim}
C {lab_pin.sym} 1740 2560 0 1 {name=l281 lab=T5}
C {lab_pin.sym} 1740 2530 0 1 {name=l282 lab=T5}
T {varactor x32, body on T for DC op} 1830 2520 0 0 0.2 0.2 {}
T {PUMP PULSE AFTER THE DECISION} 0 2750 0 0 0.4 0.4 {}
C {pfet.sym} 40 2830 0 0 {name=M71 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 2800 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 20 2830 0 0 {name=l284 lab=STB}
C {lab_pin.sym} 60 2860 0 1 {name=l285 lab=pb1}
C {lab_pin.sym} 60 2830 0 1 {name=l286 lab=VDD}
T {delays PB start} 150 2820 0 0 0.2 0.2 {}
C {nfet.sym} 460 2830 0 0 {name=M72 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 2800 0 1 {name=l287 lab=pb1}
C {lab_pin.sym} 440 2830 0 0 {name=l288 lab=STB}
C {lab_pin.sym} 480 2860 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 480 2830 0 1 {name=l290 lab=VSS}
T {delays PB start} 570 2820 0 0 0.2 0.2 {}
C {cap.sym} 880 2830 0 0 {name=C1 value="\{3f*cscale\}"}
C {lab_pin.sym} 880 2800 0 1 {name=l291 lab=pb1}
C {lab_pin.sym} 880 2860 0 1 {name=l292 lab=VSS}
T {waits for the decision} 990 2820 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2830 0 0 {name=M73 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 2800 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 1280 2830 0 0 {name=l294 lab=pb1}
C {lab_pin.sym} 1320 2860 0 1 {name=l295 lab=pb2}
C {lab_pin.sym} 1320 2830 0 1 {name=l296 lab=VDD}
T {restores the slow edge} 1410 2820 0 0 0.2 0.2 {}
C {nfet.sym} 1720 2830 0 0 {name=M74 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 2800 0 1 {name=l297 lab=pb2}
C {lab_pin.sym} 1700 2830 0 0 {name=l298 lab=pb1}
C {lab_pin.sym} 1740 2860 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1740 2830 0 1 {name=l300 lab=VSS}
T {restores the slow edge} 1830 2820 0 0 0.2 0.2 {}
C {pfet.sym} 2140 2830 0 0 {name=M75 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2160 2800 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 2120 2830 0 0 {name=l302 lab=pb2}
C {lab_pin.sym} 2160 2860 0 1 {name=l303 lab=pb3}
C {lab_pin.sym} 2160 2830 0 1 {name=l304 lab=VDD}
T {slow stage, 3x lmin} 2250 2820 0 0 0.2 0.2 {}
C {nfet.sym} 40 2980 0 0 {name=M76 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 60 2950 0 1 {name=l305 lab=pb3}
C {lab_pin.sym} 20 2980 0 0 {name=l306 lab=pb2}
C {lab_pin.sym} 60 3010 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 60 2980 0 1 {name=l308 lab=VSS}
T {slow stage, 3x lmin} 150 2970 0 0 0.2 0.2 {}
C {cap.sym} 460 2980 0 0 {name=C2 value="\{4f*cscale\}"}
C {lab_pin.sym} 460 2950 0 1 {name=l309 lab=pb3}
C {lab_pin.sym} 460 3010 0 1 {name=l310 lab=VSS}
T {half the pulse width} 570 2970 0 0 0.2 0.2 {}
C {pfet.sym} 880 2980 0 0 {name=M77 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 900 2950 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 860 2980 0 0 {name=l312 lab=pb3}
C {lab_pin.sym} 900 3010 0 1 {name=l313 lab=pb4}
C {lab_pin.sym} 900 2980 0 1 {name=l314 lab=VDD}
T {slow stage, 3x lmin} 990 2970 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2980 0 0 {name=M78 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 2950 0 1 {name=l315 lab=pb4}
C {lab_pin.sym} 1280 2980 0 0 {name=l316 lab=pb3}
C {lab_pin.sym} 1320 3010 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 1320 2980 0 1 {name=l318 lab=VSS}
T {slow stage, 3x lmin} 1410 2970 0 0 0.2 0.2 {}
C {cap.sym} 1720 2980 0 0 {name=C3 value="\{4f*cscale\}"}
C {lab_pin.sym} 1720 2950 0 1 {name=l319 lab=pb4}
C {lab_pin.sym} 1720 3010 0 1 {name=l320 lab=VSS}
T {half the pulse width} 1830 2970 0 0 0.2 0.2 {}
C {pfet.sym} 2140 2980 0 0 {name=M79 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2160 2950 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2120 2980 0 0 {name=l322 lab=pb4}
C {lab_pin.sym} 2160 3010 0 1 {name=l323 lab=PB_s0}
C {lab_pin.sym} 2160 2980 0 1 {name=l324 lab=VDD}
T {drives the pump switches} 2250 2970 0 0 0.2 0.2 {}
C {pfet.sym} 40 3130 0 0 {name=M80 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 60 3100 0 1 {name=l325 lab=PB_s0}
C {lab_pin.sym} 20 3130 0 0 {name=l326 lab=pb1}
C {lab_pin.sym} 60 3160 0 1 {name=l327 lab=PB}
C {lab_pin.sym} 60 3130 0 1 {name=l328 lab=VDD}
T {drives the pump switches} 150 3120 0 0 0.2 0.2 {}
C {nfet.sym} 460 3130 0 0 {name=M81 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 3100 0 1 {name=l329 lab=PB}
C {lab_pin.sym} 440 3130 0 0 {name=l330 lab=pb4}
C {lab_pin.sym} 480 3160 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 480 3130 0 1 {name=l332 lab=VSS}
T {drives the pump switches} 570 3120 0 0 0.2 0.2 {}
C {nfet.sym} 880 3130 0 0 {name=M82 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 3100 0 1 {name=l333 lab=PB}
C {lab_pin.sym} 860 3130 0 0 {name=l334 lab=pb1}
C {lab_pin.sym} 900 3160 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 900 3130 0 1 {name=l336 lab=VSS}
T {drives the pump switches} 990 3120 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 3350 0 0 0.4 0.4 {}
C {cap.sym} 40 3430 0 0 {name=C4 value="\{cwire\}"}
C {lab_pin.sym} 40 3400 0 1 {name=l337 lab=SKIPb}
C {lab_pin.sym} 40 3460 0 1 {name=l338 lab=VSS}
C {cap.sym} 460 3430 0 0 {name=C5 value="\{cwire\}"}
C {lab_pin.sym} 460 3400 0 1 {name=l339 lab=ENb}
C {lab_pin.sym} 460 3460 0 1 {name=l340 lab=VSS}
C {cap.sym} 880 3430 0 0 {name=C6 value="\{cwire\}"}
C {lab_pin.sym} 880 3400 0 1 {name=l341 lab=ENb_s0}
C {lab_pin.sym} 880 3460 0 1 {name=l342 lab=VSS}
C {cap.sym} 1300 3430 0 0 {name=C7 value="\{cwire\}"}
C {lab_pin.sym} 1300 3400 0 1 {name=l343 lab=phb}
C {lab_pin.sym} 1300 3460 0 1 {name=l344 lab=VSS}
C {cap.sym} 1720 3430 0 0 {name=C8 value="\{cwire\}"}
C {lab_pin.sym} 1720 3400 0 1 {name=l345 lab=opening}
C {lab_pin.sym} 1720 3460 0 1 {name=l346 lab=VSS}
C {cap.sym} 2140 3430 0 0 {name=C9 value="\{cwire\}"}
C {lab_pin.sym} 2140 3400 0 1 {name=l347 lab=Wb}
C {lab_pin.sym} 2140 3460 0 1 {name=l348 lab=VSS}
C {cap.sym} 40 3580 0 0 {name=C10 value="\{cwire\}"}
C {lab_pin.sym} 40 3550 0 1 {name=l349 lab=w_u}
C {lab_pin.sym} 40 3610 0 1 {name=l350 lab=VSS}
C {cap.sym} 460 3580 0 0 {name=C11 value="\{cwire\}"}
C {lab_pin.sym} 460 3550 0 1 {name=l351 lab=w_s}
C {lab_pin.sym} 460 3610 0 1 {name=l352 lab=VSS}
C {cap.sym} 880 3580 0 0 {name=C12 value="\{cwire\}"}
C {lab_pin.sym} 880 3550 0 1 {name=l353 lab=w_t}
C {lab_pin.sym} 880 3610 0 1 {name=l354 lab=VSS}
C {cap.sym} 1300 3580 0 0 {name=C13 value="\{cwire\}"}
C {lab_pin.sym} 1300 3550 0 1 {name=l355 lab=W}
C {lab_pin.sym} 1300 3610 0 1 {name=l356 lab=VSS}
C {cap.sym} 1720 3580 0 0 {name=C14 value="\{cwire\}"}
C {lab_pin.sym} 1720 3550 0 1 {name=l357 lab=sel_s}
C {lab_pin.sym} 1720 3610 0 1 {name=l358 lab=VSS}
C {cap.sym} 2140 3580 0 0 {name=C15 value="\{cwire\}"}
C {lab_pin.sym} 2140 3550 0 1 {name=l359 lab=SEL}
C {lab_pin.sym} 2140 3610 0 1 {name=l360 lab=VSS}
C {cap.sym} 40 3730 0 0 {name=C16 value="\{cwire\}"}
C {lab_pin.sym} 40 3700 0 1 {name=l361 lab=p_u}
C {lab_pin.sym} 40 3760 0 1 {name=l362 lab=VSS}
C {cap.sym} 460 3730 0 0 {name=C17 value="\{cwire\}"}
C {lab_pin.sym} 460 3700 0 1 {name=l363 lab=passed}
C {lab_pin.sym} 460 3760 0 1 {name=l364 lab=VSS}
C {cap.sym} 880 3730 0 0 {name=C18 value="\{cwire\}"}
C {lab_pin.sym} 880 3700 0 1 {name=l365 lab=passedb}
C {lab_pin.sym} 880 3760 0 1 {name=l366 lab=VSS}
C {cap.sym} 1300 3730 0 0 {name=C19 value="\{cwire\}"}
C {lab_pin.sym} 1300 3700 0 1 {name=l367 lab=passed_d}
C {lab_pin.sym} 1300 3760 0 1 {name=l368 lab=VSS}
C {cap.sym} 1720 3730 0 0 {name=C20 value="\{cwire\}"}
C {lab_pin.sym} 1720 3700 0 1 {name=l369 lab=armed}
C {lab_pin.sym} 1720 3760 0 1 {name=l370 lab=VSS}
C {cap.sym} 2140 3730 0 0 {name=C21 value="\{cwire\}"}
C {lab_pin.sym} 2140 3700 0 1 {name=l371 lab=a_u}
C {lab_pin.sym} 2140 3760 0 1 {name=l372 lab=VSS}
C {cap.sym} 40 3880 0 0 {name=C22 value="\{cwire\}"}
C {lab_pin.sym} 40 3850 0 1 {name=l373 lab=a_s}
C {lab_pin.sym} 40 3910 0 1 {name=l374 lab=VSS}
C {cap.sym} 460 3880 0 0 {name=C23 value="\{cwire\}"}
C {lab_pin.sym} 460 3850 0 1 {name=l375 lab=done}
C {lab_pin.sym} 460 3910 0 1 {name=l376 lab=VSS}
C {cap.sym} 880 3880 0 0 {name=C24 value="\{cwire\}"}
C {lab_pin.sym} 880 3850 0 1 {name=l377 lab=REFb}
C {lab_pin.sym} 880 3910 0 1 {name=l378 lab=VSS}
C {cap.sym} 1300 3880 0 0 {name=C25 value="\{cwire\}"}
C {lab_pin.sym} 1300 3850 0 1 {name=l379 lab=m1}
C {lab_pin.sym} 1300 3910 0 1 {name=l380 lab=VSS}
C {cap.sym} 1720 3880 0 0 {name=C26 value="\{cwire\}"}
C {lab_pin.sym} 1720 3850 0 1 {name=l381 lab=m2}
C {lab_pin.sym} 1720 3910 0 1 {name=l382 lab=VSS}
C {cap.sym} 2140 3880 0 0 {name=C27 value="\{cwire\}"}
C {lab_pin.sym} 2140 3850 0 1 {name=l383 lab=mk}
C {lab_pin.sym} 2140 3910 0 1 {name=l384 lab=VSS}
C {cap.sym} 40 4030 0 0 {name=C28 value="\{cwire\}"}
C {lab_pin.sym} 40 4000 0 1 {name=l385 lab=ml}
C {lab_pin.sym} 40 4060 0 1 {name=l386 lab=VSS}
C {cap.sym} 460 4030 0 0 {name=C29 value="\{cwire\}"}
C {lab_pin.sym} 460 4000 0 1 {name=l387 lab=s1}
C {lab_pin.sym} 460 4060 0 1 {name=l388 lab=VSS}
C {cap.sym} 880 4030 0 0 {name=C30 value="\{cwire\}"}
C {lab_pin.sym} 880 4000 0 1 {name=l389 lab=s2}
C {lab_pin.sym} 880 4060 0 1 {name=l390 lab=VSS}
C {cap.sym} 1300 4030 0 0 {name=C31 value="\{cwire\}"}
C {lab_pin.sym} 1300 4000 0 1 {name=l391 lab=sk}
C {lab_pin.sym} 1300 4060 0 1 {name=l392 lab=VSS}
C {cap.sym} 1720 4030 0 0 {name=C32 value="\{cwire\}"}
C {lab_pin.sym} 1720 4000 0 1 {name=l393 lab=sl}
C {lab_pin.sym} 1720 4060 0 1 {name=l394 lab=VSS}
C {cap.sym} 2140 4030 0 0 {name=C33 value="\{cwire\}"}
C {lab_pin.sym} 2140 4000 0 1 {name=l395 lab=IN_WIN}
C {lab_pin.sym} 2140 4060 0 1 {name=l396 lab=VSS}
C {cap.sym} 40 4180 0 0 {name=C34 value="\{cwire\}"}
C {lab_pin.sym} 40 4150 0 1 {name=l397 lab=ref_d}
C {lab_pin.sym} 40 4210 0 1 {name=l398 lab=VSS}
C {cap.sym} 460 4180 0 0 {name=C35 value="\{cwire\}"}
C {lab_pin.sym} 460 4150 0 1 {name=l399 lab=trim}
C {lab_pin.sym} 460 4210 0 1 {name=l400 lab=VSS}
C {cap.sym} 880 4180 0 0 {name=C36 value="\{cwire\}"}
C {lab_pin.sym} 880 4150 0 1 {name=l401 lab=STB}
C {lab_pin.sym} 880 4210 0 1 {name=l402 lab=VSS}
C {cap.sym} 1300 4180 0 0 {name=C37 value="\{cwire\}"}
C {lab_pin.sym} 1300 4150 0 1 {name=l403 lab=pb1}
C {lab_pin.sym} 1300 4210 0 1 {name=l404 lab=VSS}
C {cap.sym} 1720 4180 0 0 {name=C38 value="\{cwire\}"}
C {lab_pin.sym} 1720 4150 0 1 {name=l405 lab=pb2}
C {lab_pin.sym} 1720 4210 0 1 {name=l406 lab=VSS}
C {cap.sym} 2140 4180 0 0 {name=C39 value="\{cwire\}"}
C {lab_pin.sym} 2140 4150 0 1 {name=l407 lab=pb3}
C {lab_pin.sym} 2140 4210 0 1 {name=l408 lab=VSS}
C {cap.sym} 40 4330 0 0 {name=C40 value="\{cwire\}"}
C {lab_pin.sym} 40 4300 0 1 {name=l409 lab=pb4}
C {lab_pin.sym} 40 4360 0 1 {name=l410 lab=VSS}
C {cap.sym} 460 4330 0 0 {name=C41 value="\{cwire\}"}
C {lab_pin.sym} 460 4300 0 1 {name=l411 lab=PB_s0}
C {lab_pin.sym} 460 4360 0 1 {name=l412 lab=VSS}
C {cap.sym} 880 4330 0 0 {name=C42 value="\{cwire\}"}
C {lab_pin.sym} 880 4300 0 1 {name=l413 lab=PB}
C {lab_pin.sym} 880 4360 0 1 {name=l414 lab=VSS}
