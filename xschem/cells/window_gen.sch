v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {pfet.sym} 40 230 0 0 {name=M7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 60 200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=PH}
C {lab_pin.sym} 60 260 0 1 {name=l27 lab=Wb}
C {lab_pin.sym} 60 230 0 1 {name=l28 lab=VDD}
T {PH edge sets the window} 150 220 0 0 0.2 0.2 {}
C {pfet.sym} 460 230 0 0 {name=M8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 200 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 440 230 0 0 {name=l30 lab=TC}
C {lab_pin.sym} 480 260 0 1 {name=l31 lab=Wb}
C {lab_pin.sym} 480 230 0 1 {name=l32 lab=VDD}
T {TC settles a quarter period early} 570 220 0 0 0.2 0.2 {}
C {nfet.sym} 880 230 0 0 {name=M9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 900 200 0 1 {name=l33 lab=Wb}
C {lab_pin.sym} 860 230 0 0 {name=l34 lab=PH}
C {lab_pin.sym} 900 260 0 1 {name=l35 lab=w_s}
C {lab_pin.sym} 900 230 0 1 {name=l36 lab=VSS}
T {PH next to output, fastest} 990 220 0 0 0.2 0.2 {}
C {nfet.sym} 1300 230 0 0 {name=M10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 200 0 1 {name=l37 lab=w_s}
C {lab_pin.sym} 1280 230 0 0 {name=l38 lab=TC}
C {lab_pin.sym} 1320 260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1320 230 0 1 {name=l40 lab=VSS}
T {stacked pull-down} 1410 220 0 0 0.2 0.2 {}
C {pfet.sym} 1720 230 0 0 {name=M11 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1740 200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1700 230 0 0 {name=l42 lab=ENb}
C {lab_pin.sym} 1740 260 0 1 {name=l43 lab=sel_s}
C {lab_pin.sym} 1740 230 0 1 {name=l44 lab=VDD}
T {series pull-up, drives mux select} 1830 220 0 0 0.2 0.2 {}
C {pfet.sym} 2140 230 0 0 {name=M12 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2160 200 0 1 {name=l45 lab=sel_s}
C {lab_pin.sym} 2120 230 0 0 {name=l46 lab=Wb}
C {lab_pin.sym} 2160 260 0 1 {name=l47 lab=SEL}
C {lab_pin.sym} 2160 230 0 1 {name=l48 lab=VDD}
T {series pull-up, drives mux select} 2250 220 0 0 0.2 0.2 {}
C {nfet.sym} 40 380 0 0 {name=M13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 60 350 0 1 {name=l49 lab=SEL}
C {lab_pin.sym} 20 380 0 0 {name=l50 lab=Wb}
C {lab_pin.sym} 60 410 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 60 380 0 1 {name=l52 lab=VSS}
T {drives mux select} 150 370 0 0 0.2 0.2 {}
C {nfet.sym} 460 380 0 0 {name=M14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 350 0 1 {name=l53 lab=SEL}
C {lab_pin.sym} 440 380 0 0 {name=l54 lab=ENb}
C {lab_pin.sym} 480 410 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 480 380 0 1 {name=l56 lab=VSS}
T {drives mux select} 570 370 0 0 0.2 0.2 {}
T {IN_WIN FLOP ON REF RISING} 0 550 0 0 0.4 0.4 {}
C {pfet.sym} 40 630 0 0 {name=M15 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 600 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l58 lab=REF}
C {lab_pin.sym} 60 660 0 1 {name=l59 lab=REFb}
C {lab_pin.sym} 60 630 0 1 {name=l60 lab=VDD}
T {flop clock only} 150 620 0 0 0.2 0.2 {}
C {nfet.sym} 460 630 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 600 0 1 {name=l61 lab=REFb}
C {lab_pin.sym} 440 630 0 0 {name=l62 lab=REF}
C {lab_pin.sym} 480 660 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 480 630 0 1 {name=l64 lab=VSS}
T {flop clock only} 570 620 0 0 0.2 0.2 {}
C {nfet.sym} 880 630 0 0 {name=M17 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 900 600 0 1 {name=l65 lab=m1}
C {lab_pin.sym} 860 630 0 0 {name=l66 lab=REFb}
C {lab_pin.sym} 900 660 0 1 {name=l67 lab=Wb}
C {lab_pin.sym} 900 630 0 1 {name=l68 lab=VSS}
T {master open, REF low} 990 620 0 0 0.2 0.2 {}
C {pfet.sym} 1300 630 0 0 {name=M18 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 600 0 1 {name=l69 lab=Wb}
C {lab_pin.sym} 1280 630 0 0 {name=l70 lab=REF}
C {lab_pin.sym} 1320 660 0 1 {name=l71 lab=m1}
C {lab_pin.sym} 1320 630 0 1 {name=l72 lab=VDD}
T {master open, REF low} 1410 620 0 0 0.2 0.2 {}
C {pfet.sym} 1720 630 0 0 {name=M19 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 600 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1700 630 0 0 {name=l74 lab=m1}
C {lab_pin.sym} 1740 660 0 1 {name=l75 lab=m2}
C {lab_pin.sym} 1740 630 0 1 {name=l76 lab=VDD}
T {master latch} 1830 620 0 0 0.2 0.2 {}
C {nfet.sym} 2140 630 0 0 {name=M20 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2160 600 0 1 {name=l77 lab=m2}
C {lab_pin.sym} 2120 630 0 0 {name=l78 lab=m1}
C {lab_pin.sym} 2160 660 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2160 630 0 1 {name=l80 lab=VSS}
T {master latch} 2250 620 0 0 0.2 0.2 {}
C {pfet.sym} 40 780 0 0 {name=M21 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 60 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 20 780 0 0 {name=l82 lab=m2}
C {lab_pin.sym} 60 810 0 1 {name=l83 lab=mk}
C {lab_pin.sym} 60 780 0 1 {name=l84 lab=VDD}
T {weak keeper, 2x lmin} 150 770 0 0 0.2 0.2 {}
C {pfet.sym} 460 780 0 0 {name=M22 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 480 750 0 1 {name=l85 lab=mk}
C {lab_pin.sym} 440 780 0 0 {name=l86 lab=REFb}
C {lab_pin.sym} 480 810 0 1 {name=l87 lab=m1}
C {lab_pin.sym} 480 780 0 1 {name=l88 lab=VDD}
T {keeper on while REF high} 570 770 0 0 0.2 0.2 {}
C {nfet.sym} 880 780 0 0 {name=M23 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 750 0 1 {name=l89 lab=m1}
C {lab_pin.sym} 860 780 0 0 {name=l90 lab=REF}
C {lab_pin.sym} 900 810 0 1 {name=l91 lab=ml}
C {lab_pin.sym} 900 780 0 1 {name=l92 lab=VSS}
T {keeper on while REF high} 990 770 0 0 0.2 0.2 {}
C {nfet.sym} 1300 780 0 0 {name=M24 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 750 0 1 {name=l93 lab=ml}
C {lab_pin.sym} 1280 780 0 0 {name=l94 lab=m2}
C {lab_pin.sym} 1320 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 780 0 1 {name=l96 lab=VSS}
T {weak keeper, 2x lmin} 1410 770 0 0 0.2 0.2 {}
C {nfet.sym} 1720 780 0 0 {name=M25 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 750 0 1 {name=l97 lab=s1}
C {lab_pin.sym} 1700 780 0 0 {name=l98 lab=REF}
C {lab_pin.sym} 1740 810 0 1 {name=l99 lab=m2}
C {lab_pin.sym} 1740 780 0 1 {name=l100 lab=VSS}
T {slave open, REF high} 1830 770 0 0 0.2 0.2 {}
C {pfet.sym} 2140 780 0 0 {name=M26 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2160 750 0 1 {name=l101 lab=m2}
C {lab_pin.sym} 2120 780 0 0 {name=l102 lab=REFb}
C {lab_pin.sym} 2160 810 0 1 {name=l103 lab=s1}
C {lab_pin.sym} 2160 780 0 1 {name=l104 lab=VDD}
T {slave open, REF high} 2250 770 0 0 0.2 0.2 {}
C {pfet.sym} 40 930 0 0 {name=M27 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 900 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 20 930 0 0 {name=l106 lab=s1}
C {lab_pin.sym} 60 960 0 1 {name=l107 lab=s2}
C {lab_pin.sym} 60 930 0 1 {name=l108 lab=VDD}
T {slave latch} 150 920 0 0 0.2 0.2 {}
C {nfet.sym} 460 930 0 0 {name=M28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 900 0 1 {name=l109 lab=s2}
C {lab_pin.sym} 440 930 0 0 {name=l110 lab=s1}
C {lab_pin.sym} 480 960 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 480 930 0 1 {name=l112 lab=VSS}
T {slave latch} 570 920 0 0 0.2 0.2 {}
C {pfet.sym} 880 930 0 0 {name=M29 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 900 900 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 860 930 0 0 {name=l114 lab=s2}
C {lab_pin.sym} 900 960 0 1 {name=l115 lab=sk}
C {lab_pin.sym} 900 930 0 1 {name=l116 lab=VDD}
T {weak keeper, 2x lmin} 990 920 0 0 0.2 0.2 {}
C {pfet.sym} 1300 930 0 0 {name=M30 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1320 900 0 1 {name=l117 lab=sk}
C {lab_pin.sym} 1280 930 0 0 {name=l118 lab=REF}
C {lab_pin.sym} 1320 960 0 1 {name=l119 lab=s1}
C {lab_pin.sym} 1320 930 0 1 {name=l120 lab=VDD}
T {keeper on while REF low} 1410 920 0 0 0.2 0.2 {}
C {nfet.sym} 1720 930 0 0 {name=M31 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1740 900 0 1 {name=l121 lab=s1}
C {lab_pin.sym} 1700 930 0 0 {name=l122 lab=REFb}
C {lab_pin.sym} 1740 960 0 1 {name=l123 lab=sl}
C {lab_pin.sym} 1740 930 0 1 {name=l124 lab=VSS}
T {keeper on while REF low} 1830 920 0 0 0.2 0.2 {}
C {nfet.sym} 2140 930 0 0 {name=M32 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2160 900 0 1 {name=l125 lab=sl}
C {lab_pin.sym} 2120 930 0 0 {name=l126 lab=s2}
C {lab_pin.sym} 2160 960 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2160 930 0 1 {name=l128 lab=VSS}
T {weak keeper, 2x lmin} 2250 920 0 0 0.2 0.2 {}
C {pfet.sym} 40 1080 0 0 {name=M33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1050 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 20 1080 0 0 {name=l130 lab=s2}
C {lab_pin.sym} 60 1110 0 1 {name=l131 lab=IN_WIN}
C {lab_pin.sym} 60 1080 0 1 {name=l132 lab=VDD}
T {logic input load} 150 1070 0 0 0.2 0.2 {}
C {nfet.sym} 460 1080 0 0 {name=M34 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1050 0 1 {name=l133 lab=IN_WIN}
C {lab_pin.sym} 440 1080 0 0 {name=l134 lab=s2}
C {lab_pin.sym} 480 1110 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 480 1080 0 1 {name=l136 lab=VSS}
T {logic input load} 570 1070 0 0 0.2 0.2 {}
T {STROBE DELAY AND TRIM} 0 1250 0 0 0.4 0.4 {}
C {pfet.sym} 40 1330 0 0 {name=M35 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 60 1300 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 20 1330 0 0 {name=l138 lab=REF}
C {lab_pin.sym} 60 1360 0 1 {name=l139 lab=ref_d}
C {lab_pin.sym} 60 1330 0 1 {name=l140 lab=VDD}
T {sets the trim node slew} 150 1320 0 0 0.2 0.2 {}
C {nfet.sym} 460 1330 0 0 {name=M36 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 1300 0 1 {name=l141 lab=ref_d}
C {lab_pin.sym} 440 1330 0 0 {name=l142 lab=REF}
C {lab_pin.sym} 480 1360 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 480 1330 0 1 {name=l144 lab=VSS}
T {sets the trim node slew} 570 1320 0 0 0.2 0.2 {}
C {res.sym} 880 1330 0 0 {name=R1 value="\{5.6k*rscale\}"}
C {lab_pin.sym} 880 1300 0 1 {name=l145 lab=ref_d}
C {lab_pin.sym} 880 1360 0 1 {name=l146 lab=trim}
T {sets LSB, tracks corners} 990 1320 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1330 0 0 {name=M37 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 1300 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1280 1330 0 0 {name=l148 lab=trim}
C {lab_pin.sym} 1320 1360 0 1 {name=l149 lab=STB}
C {lab_pin.sym} 1320 1330 0 1 {name=l150 lab=VDD}
T {drives the sampler clock} 1410 1320 0 0 0.2 0.2 {}
C {nfet.sym} 1720 1330 0 0 {name=M38 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1740 1300 0 1 {name=l151 lab=STB}
C {lab_pin.sym} 1700 1330 0 0 {name=l152 lab=trim}
C {lab_pin.sym} 1740 1360 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1740 1330 0 1 {name=l154 lab=VSS}
T {drives the sampler clock} 1830 1320 0 0 0.2 0.2 {}
C {pfet.sym} 2140 1330 0 0 {name=M39 model=pmos_lvt l=170n nfin=1}
C {lab_pin.sym} 2160 1300 0 1 {name=l155 lab=T0}
C {lab_pin.sym} 2120 1330 0 0 {name=l156 lab=trim}
C {lab_pin.sym} 2160 1360 0 1 {name=l157 lab=T0}
C {lab_pin.sym} 2160 1330 0 1 {name=l158 lab=T0}
T {varactor x1, body on T for DC op} 2250 1320 0 0 0.2 0.2 {}
C {pfet.sym} 40 1480 0 0 {name=M40 model=pmos_lvt l=170n nfin=2}
C {lab_pin.sym} 60 1450 0 1 {name=l159 lab=T1}
C {lab_pin.sym} 20 1480 0 0 {name=l160 lab=trim}
C {lab_pin.sym} 60 1510 0 1 {name=l161 lab=T1}
C {lab_pin.sym} 60 1480 0 1 {name=l162 lab=T1}
T {varactor x2, body on T for DC op} 150 1470 0 0 0.2 0.2 {}
C {pfet.sym} 460 1480 0 0 {name=M41 model=pmos_lvt l=170n nfin=4}
C {lab_pin.sym} 480 1450 0 1 {name=l163 lab=T2}
C {lab_pin.sym} 440 1480 0 0 {name=l164 lab=trim}
C {lab_pin.sym} 480 1510 0 1 {name=l165 lab=T2}
C {lab_pin.sym} 480 1480 0 1 {name=l166 lab=T2}
T {varactor x4, body on T for DC op} 570 1470 0 0 0.2 0.2 {}
C {pfet.sym} 880 1480 0 0 {name=M42 model=pmos_lvt l=170n nfin=8}
C {lab_pin.sym} 900 1450 0 1 {name=l167 lab=T3}
C {lab_pin.sym} 860 1480 0 0 {name=l168 lab=trim}
C {lab_pin.sym} 900 1510 0 1 {name=l169 lab=T3}
C {lab_pin.sym} 900 1480 0 1 {name=l170 lab=T3}
T {varactor x8, body on T for DC op} 990 1470 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1480 0 0 {name=M43 model=pmos_lvt l=170n nfin=16}
C {lab_pin.sym} 1320 1450 0 1 {name=l171 lab=T4}
C {lab_pin.sym} 1280 1480 0 0 {name=l172 lab=trim}
C {lab_pin.sym} 1320 1510 0 1 {name=l173 lab=T4}
C {lab_pin.sym} 1320 1480 0 1 {name=l174 lab=T4}
T {varactor x16, body on T for DC op} 1410 1470 0 0 0.2 0.2 {}
C {pfet.sym} 1720 1480 0 0 {name=M44 model=pmos_lvt l=170n nfin=32}
C {lab_pin.sym} 1740 1450 0 1 {name=l175 lab=T5}
C {lab_pin.sym} 1700 1480 0 0 {name=l176 lab=trim}
C {lab_pin.sym} 1740 1510 0 1 {name=l177 lab=T5}
C {lab_pin.sym} 1740 1480 0 1 {name=l178 lab=T5}
T {varactor x32, body on T for DC op} 1830 1470 0 0 0.2 0.2 {}
T {PUMP PULSE AFTER THE DECISION} 0 1650 0 0 0.4 0.4 {}
C {pfet.sym} 40 1730 0 0 {name=M45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 60 1700 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 20 1730 0 0 {name=l180 lab=STB}
C {lab_pin.sym} 60 1760 0 1 {name=l181 lab=pb1}
C {lab_pin.sym} 60 1730 0 1 {name=l182 lab=VDD}
T {delays PB start} 150 1720 0 0 0.2 0.2 {}
C {nfet.sym} 460 1730 0 0 {name=M46 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 1700 0 1 {name=l183 lab=pb1}
C {lab_pin.sym} 440 1730 0 0 {name=l184 lab=STB}
C {lab_pin.sym} 480 1760 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 480 1730 0 1 {name=l186 lab=VSS}
T {delays PB start} 570 1720 0 0 0.2 0.2 {}
C {cap.sym} 880 1730 0 0 {name=C1 value="\{3f*cscale\}"}
C {lab_pin.sym} 880 1700 0 1 {name=l187 lab=pb1}
C {lab_pin.sym} 880 1760 0 1 {name=l188 lab=VSS}
T {waits for the decision} 990 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1730 0 0 {name=M47 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1320 1700 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1280 1730 0 0 {name=l190 lab=pb1}
C {lab_pin.sym} 1320 1760 0 1 {name=l191 lab=pb2}
C {lab_pin.sym} 1320 1730 0 1 {name=l192 lab=VDD}
T {restores the slow edge} 1410 1720 0 0 0.2 0.2 {}
C {nfet.sym} 1720 1730 0 0 {name=M48 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1740 1700 0 1 {name=l193 lab=pb2}
C {lab_pin.sym} 1700 1730 0 0 {name=l194 lab=pb1}
C {lab_pin.sym} 1740 1760 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1740 1730 0 1 {name=l196 lab=VSS}
T {restores the slow edge} 1830 1720 0 0 0.2 0.2 {}
C {pfet.sym} 2140 1730 0 0 {name=M49 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 2160 1700 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 2120 1730 0 0 {name=l198 lab=pb2}
C {lab_pin.sym} 2160 1760 0 1 {name=l199 lab=pb3}
C {lab_pin.sym} 2160 1730 0 1 {name=l200 lab=VDD}
T {slow stage, 3x lmin} 2250 1720 0 0 0.2 0.2 {}
C {nfet.sym} 40 1880 0 0 {name=M50 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 60 1850 0 1 {name=l201 lab=pb3}
C {lab_pin.sym} 20 1880 0 0 {name=l202 lab=pb2}
C {lab_pin.sym} 60 1910 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 60 1880 0 1 {name=l204 lab=VSS}
T {slow stage, 3x lmin} 150 1870 0 0 0.2 0.2 {}
C {cap.sym} 460 1880 0 0 {name=C2 value="\{4f*cscale\}"}
C {lab_pin.sym} 460 1850 0 1 {name=l205 lab=pb3}
C {lab_pin.sym} 460 1910 0 1 {name=l206 lab=VSS}
T {half the pulse width} 570 1870 0 0 0.2 0.2 {}
C {pfet.sym} 880 1880 0 0 {name=M51 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 900 1850 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 860 1880 0 0 {name=l208 lab=pb3}
C {lab_pin.sym} 900 1910 0 1 {name=l209 lab=pb4}
C {lab_pin.sym} 900 1880 0 1 {name=l210 lab=VDD}
T {slow stage, 3x lmin} 990 1870 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1880 0 0 {name=M52 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1320 1850 0 1 {name=l211 lab=pb4}
C {lab_pin.sym} 1280 1880 0 0 {name=l212 lab=pb3}
C {lab_pin.sym} 1320 1910 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1320 1880 0 1 {name=l214 lab=VSS}
T {slow stage, 3x lmin} 1410 1870 0 0 0.2 0.2 {}
C {cap.sym} 1720 1880 0 0 {name=C3 value="\{4f*cscale\}"}
C {lab_pin.sym} 1720 1850 0 1 {name=l215 lab=pb4}
C {lab_pin.sym} 1720 1910 0 1 {name=l216 lab=VSS}
T {half the pulse width} 1830 1870 0 0 0.2 0.2 {}
C {pfet.sym} 2140 1880 0 0 {name=M53 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2160 1850 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2120 1880 0 0 {name=l218 lab=pb4}
C {lab_pin.sym} 2160 1910 0 1 {name=l219 lab=PB_s0}
C {lab_pin.sym} 2160 1880 0 1 {name=l220 lab=VDD}
T {drives the pump switches} 2250 1870 0 0 0.2 0.2 {}
C {pfet.sym} 40 2030 0 0 {name=M54 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 60 2000 0 1 {name=l221 lab=PB_s0}
C {lab_pin.sym} 20 2030 0 0 {name=l222 lab=pb1}
C {lab_pin.sym} 60 2060 0 1 {name=l223 lab=PB}
C {lab_pin.sym} 60 2030 0 1 {name=l224 lab=VDD}
T {drives the pump switches} 150 2020 0 0 0.2 0.2 {}
C {nfet.sym} 460 2030 0 0 {name=M55 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 2000 0 1 {name=l225 lab=PB}
C {lab_pin.sym} 440 2030 0 0 {name=l226 lab=pb4}
C {lab_pin.sym} 480 2060 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 480 2030 0 1 {name=l228 lab=VSS}
T {drives the pump switches} 570 2020 0 0 0.2 0.2 {}
C {nfet.sym} 880 2030 0 0 {name=M56 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 900 2000 0 1 {name=l229 lab=PB}
C {lab_pin.sym} 860 2030 0 0 {name=l230 lab=pb1}
C {lab_pin.sym} 900 2060 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 900 2030 0 1 {name=l232 lab=VSS}
T {drives the pump switches} 990 2020 0 0 0.2 0.2 {}
T {WIRE LOAD} 0 2200 0 0 0.4 0.4 {}
C {cap.sym} 40 2280 0 0 {name=C4 value="\{cwire\}"}
C {lab_pin.sym} 40 2250 0 1 {name=l233 lab=SKIPb}
C {lab_pin.sym} 40 2310 0 1 {name=l234 lab=VSS}
C {cap.sym} 460 2280 0 0 {name=C5 value="\{cwire\}"}
C {lab_pin.sym} 460 2250 0 1 {name=l235 lab=ENb}
C {lab_pin.sym} 460 2310 0 1 {name=l236 lab=VSS}
C {cap.sym} 880 2280 0 0 {name=C6 value="\{cwire\}"}
C {lab_pin.sym} 880 2250 0 1 {name=l237 lab=ENb_s0}
C {lab_pin.sym} 880 2310 0 1 {name=l238 lab=VSS}
C {cap.sym} 1300 2280 0 0 {name=C7 value="\{cwire\}"}
C {lab_pin.sym} 1300 2250 0 1 {name=l239 lab=Wb}
C {lab_pin.sym} 1300 2310 0 1 {name=l240 lab=VSS}
C {cap.sym} 1720 2280 0 0 {name=C8 value="\{cwire\}"}
C {lab_pin.sym} 1720 2250 0 1 {name=l241 lab=w_s}
C {lab_pin.sym} 1720 2310 0 1 {name=l242 lab=VSS}
C {cap.sym} 2140 2280 0 0 {name=C9 value="\{cwire\}"}
C {lab_pin.sym} 2140 2250 0 1 {name=l243 lab=sel_s}
C {lab_pin.sym} 2140 2310 0 1 {name=l244 lab=VSS}
C {cap.sym} 40 2430 0 0 {name=C10 value="\{cwire\}"}
C {lab_pin.sym} 40 2400 0 1 {name=l245 lab=SEL}
C {lab_pin.sym} 40 2460 0 1 {name=l246 lab=VSS}
C {cap.sym} 460 2430 0 0 {name=C11 value="\{cwire\}"}
C {lab_pin.sym} 460 2400 0 1 {name=l247 lab=REFb}
C {lab_pin.sym} 460 2460 0 1 {name=l248 lab=VSS}
C {cap.sym} 880 2430 0 0 {name=C12 value="\{cwire\}"}
C {lab_pin.sym} 880 2400 0 1 {name=l249 lab=m1}
C {lab_pin.sym} 880 2460 0 1 {name=l250 lab=VSS}
C {cap.sym} 1300 2430 0 0 {name=C13 value="\{cwire\}"}
C {lab_pin.sym} 1300 2400 0 1 {name=l251 lab=m2}
C {lab_pin.sym} 1300 2460 0 1 {name=l252 lab=VSS}
C {cap.sym} 1720 2430 0 0 {name=C14 value="\{cwire\}"}
C {lab_pin.sym} 1720 2400 0 1 {name=l253 lab=mk}
C {lab_pin.sym} 1720 2460 0 1 {name=l254 lab=VSS}
C {cap.sym} 2140 2430 0 0 {name=C15 value="\{cwire\}"}
C {lab_pin.sym} 2140 2400 0 1 {name=l255 lab=ml}
C {lab_pin.sym} 2140 2460 0 1 {name=l256 lab=VSS}
C {cap.sym} 40 2580 0 0 {name=C16 value="\{cwire\}"}
C {lab_pin.sym} 40 2550 0 1 {name=l257 lab=s1}
C {lab_pin.sym} 40 2610 0 1 {name=l258 lab=VSS}
C {cap.sym} 460 2580 0 0 {name=C17 value="\{cwire\}"}
C {lab_pin.sym} 460 2550 0 1 {name=l259 lab=s2}
C {lab_pin.sym} 460 2610 0 1 {name=l260 lab=VSS}
C {cap.sym} 880 2580 0 0 {name=C18 value="\{cwire\}"}
C {lab_pin.sym} 880 2550 0 1 {name=l261 lab=sk}
C {lab_pin.sym} 880 2610 0 1 {name=l262 lab=VSS}
C {cap.sym} 1300 2580 0 0 {name=C19 value="\{cwire\}"}
C {lab_pin.sym} 1300 2550 0 1 {name=l263 lab=sl}
C {lab_pin.sym} 1300 2610 0 1 {name=l264 lab=VSS}
C {cap.sym} 1720 2580 0 0 {name=C20 value="\{cwire\}"}
C {lab_pin.sym} 1720 2550 0 1 {name=l265 lab=IN_WIN}
C {lab_pin.sym} 1720 2610 0 1 {name=l266 lab=VSS}
C {cap.sym} 2140 2580 0 0 {name=C21 value="\{cwire\}"}
C {lab_pin.sym} 2140 2550 0 1 {name=l267 lab=ref_d}
C {lab_pin.sym} 2140 2610 0 1 {name=l268 lab=VSS}
C {cap.sym} 40 2730 0 0 {name=C22 value="\{cwire\}"}
C {lab_pin.sym} 40 2700 0 1 {name=l269 lab=trim}
C {lab_pin.sym} 40 2760 0 1 {name=l270 lab=VSS}
C {cap.sym} 460 2730 0 0 {name=C23 value="\{cwire\}"}
C {lab_pin.sym} 460 2700 0 1 {name=l271 lab=STB}
C {lab_pin.sym} 460 2760 0 1 {name=l272 lab=VSS}
C {cap.sym} 880 2730 0 0 {name=C24 value="\{cwire\}"}
C {lab_pin.sym} 880 2700 0 1 {name=l273 lab=pb1}
C {lab_pin.sym} 880 2760 0 1 {name=l274 lab=VSS}
C {cap.sym} 1300 2730 0 0 {name=C25 value="\{cwire\}"}
C {lab_pin.sym} 1300 2700 0 1 {name=l275 lab=pb2}
C {lab_pin.sym} 1300 2760 0 1 {name=l276 lab=VSS}
C {cap.sym} 1720 2730 0 0 {name=C26 value="\{cwire\}"}
C {lab_pin.sym} 1720 2700 0 1 {name=l277 lab=pb3}
C {lab_pin.sym} 1720 2760 0 1 {name=l278 lab=VSS}
C {cap.sym} 2140 2730 0 0 {name=C27 value="\{cwire\}"}
C {lab_pin.sym} 2140 2700 0 1 {name=l279 lab=pb4}
C {lab_pin.sym} 2140 2760 0 1 {name=l280 lab=VSS}
C {cap.sym} 40 2880 0 0 {name=C28 value="\{cwire\}"}
C {lab_pin.sym} 40 2850 0 1 {name=l281 lab=PB_s0}
C {lab_pin.sym} 40 2910 0 1 {name=l282 lab=VSS}
C {cap.sym} 460 2880 0 0 {name=C29 value="\{cwire\}"}
C {lab_pin.sym} 460 2850 0 1 {name=l283 lab=PB}
C {lab_pin.sym} 460 2910 0 1 {name=l284 lab=VSS}
