v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 80 -200 0 0 {name=p2 lab=INN}
C {opin.sym} 160 -200 0 0 {name=p3 lab=CLK_P}
C {opin.sym} 240 -200 0 0 {name=p4 lab=CLK_N}
C {iopin.sym} 320 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 -200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
T {small load on ring tap} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=p1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {nfet.sym} 300 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=2}
T {small load on ring tap} 340 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=p1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {pfet.sym} 600 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=6}
T {taper about 3} 640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=p2}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {nfet.sym} 900 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=6}
T {taper about 3} 940 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {pfet.sym} 1200 0 0 0 {name=M5 model=pmos_lvt l=20n nfin=18}
T {taper about 3} 1240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=p3}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
C {nfet.sym} 1500 0 0 0 {name=M6 model=nmos_lvt l=20n nfin=18}
T {taper about 3} 1540 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=p3}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {pfet.sym} 0 200 0 0 {name=M7 model=pmos_lvt l=20n nfin=48}
T {drives 50 fF clock load} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=p3}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=CLK_P}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
C {nfet.sym} 300 200 0 0 {name=M8 model=nmos_lvt l=20n nfin=48}
T {drives 50 fF clock load} 340 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=CLK_P}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=p3}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}
C {pfet.sym} 600 200 0 0 {name=M9 model=pmos_lvt l=20n nfin=2}
T {small load on ring tap} 640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=n1}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VDD}
C {nfet.sym} 900 200 0 0 {name=M10 model=nmos_lvt l=20n nfin=2}
T {small load on ring tap} 940 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=n1}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
C {pfet.sym} 1200 200 0 0 {name=M11 model=pmos_lvt l=20n nfin=6}
T {taper about 3} 1240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=n1}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=n2}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=VDD}
C {nfet.sym} 1500 200 0 0 {name=M12 model=nmos_lvt l=20n nfin=6}
T {taper about 3} 1540 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=n2}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=VSS}
C {pfet.sym} 0 400 0 0 {name=M13 model=pmos_lvt l=20n nfin=18}
T {taper about 3} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=n2}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=n3}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
C {nfet.sym} 300 400 0 0 {name=M14 model=nmos_lvt l=20n nfin=18}
T {taper about 3} 340 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=n3}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=n2}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=VSS}
C {pfet.sym} 600 400 0 0 {name=M15 model=pmos_lvt l=20n nfin=48}
T {drives 50 fF clock load} 640 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=n3}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=CLK_N}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=VDD}
C {nfet.sym} 900 400 0 0 {name=M16 model=nmos_lvt l=20n nfin=48}
T {drives 50 fF clock load} 940 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=CLK_N}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=n3}
C {lab_pin.sym} 920 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l64 lab=VSS}
C {pfet.sym} 1200 400 0 0 {name=M17 model=pmos_lvt l=20n nfin=6}
T {third of stage 3, keeps rails complementary} 1240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=n3}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=p3}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=VDD}
C {nfet.sym} 1500 400 0 0 {name=M18 model=nmos_lvt l=20n nfin=6}
T {third of stage 3, keeps rails complementary} 1540 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=p3}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=n3}
C {lab_pin.sym} 1520 430 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l72 lab=VSS}
C {pfet.sym} 0 600 0 0 {name=M19 model=pmos_lvt l=20n nfin=6}
T {third of stage 3, keeps rails complementary} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=p3}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=n3}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
C {nfet.sym} 300 600 0 0 {name=M20 model=nmos_lvt l=20n nfin=6}
T {third of stage 3, keeps rails complementary} 340 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=p3}
C {lab_pin.sym} 320 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l80 lab=VSS}
C {pfet.sym} 600 600 0 0 {name=M21 model=pmos_lvt l=20n nfin=2}
T {equal to stage 1, centres duty} 640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=p1}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=VDD}
C {nfet.sym} 900 600 0 0 {name=M22 model=nmos_lvt l=20n nfin=2}
T {equal to stage 1, centres duty} 940 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=p1}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=n1}
C {lab_pin.sym} 920 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l88 lab=VSS}
C {pfet.sym} 1200 600 0 0 {name=M23 model=pmos_lvt l=20n nfin=2}
T {equal to stage 1, centres duty} 1240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=p1}
C {lab_pin.sym} 1220 630 0 1 {name=l91 lab=n1}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=VDD}
C {nfet.sym} 1500 600 0 0 {name=M24 model=nmos_lvt l=20n nfin=2}
T {equal to stage 1, centres duty} 1540 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=n1}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=p1}
C {lab_pin.sym} 1520 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l96 lab=VSS}
C {cap.sym} 0 800 0 0 {name=C1 value="\{cwire\}"}
C {lab_pin.sym} 0 770 0 1 {name=l97 lab=p1}
C {lab_pin.sym} 0 830 0 1 {name=l98 lab=VSS}
C {cap.sym} 300 800 0 0 {name=C2 value="\{cwire\}"}
C {lab_pin.sym} 300 770 0 1 {name=l99 lab=p2}
C {lab_pin.sym} 300 830 0 1 {name=l100 lab=VSS}
C {cap.sym} 600 800 0 0 {name=C3 value="\{cwire\}"}
C {lab_pin.sym} 600 770 0 1 {name=l101 lab=p3}
C {lab_pin.sym} 600 830 0 1 {name=l102 lab=VSS}
C {cap.sym} 900 800 0 0 {name=C4 value="\{cwire\}"}
C {lab_pin.sym} 900 770 0 1 {name=l103 lab=CLK_P}
C {lab_pin.sym} 900 830 0 1 {name=l104 lab=VSS}
C {cap.sym} 1200 800 0 0 {name=C5 value="\{cwire\}"}
C {lab_pin.sym} 1200 770 0 1 {name=l105 lab=n1}
C {lab_pin.sym} 1200 830 0 1 {name=l106 lab=VSS}
C {cap.sym} 1500 800 0 0 {name=C6 value="\{cwire\}"}
C {lab_pin.sym} 1500 770 0 1 {name=l107 lab=n2}
C {lab_pin.sym} 1500 830 0 1 {name=l108 lab=VSS}
C {cap.sym} 0 1000 0 0 {name=C7 value="\{cwire\}"}
C {lab_pin.sym} 0 970 0 1 {name=l109 lab=n3}
C {lab_pin.sym} 0 1030 0 1 {name=l110 lab=VSS}
C {cap.sym} 300 1000 0 0 {name=C8 value="\{cwire\}"}
C {lab_pin.sym} 300 970 0 1 {name=l111 lab=CLK_N}
C {lab_pin.sym} 300 1030 0 1 {name=l112 lab=VSS}
