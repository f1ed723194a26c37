v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=STB}
C {ipin.sym} 80 -200 0 0 {name=p2 lab=INP}
C {ipin.sym} 160 -200 0 0 {name=p3 lab=INN}
C {opin.sym} 240 -200 0 0 {name=p4 lab=EARLY}
C {opin.sym} 280 -200 0 0 {name=p7 lab=DONE}
C {iopin.sym} 320 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 400 -200 0 0 {name=p6 lab=VSS}
C {pfet.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
T {isolates ring tap from kickback} 40 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dp1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {nfet.sym} 300 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=2}
T {tap-like edge, light tap load} 340 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=dp1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {pfet.sym} 600 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
T {isolates ring tap from kickback} 640 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dn1}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
C {nfet.sym} 900 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=2}
T {tap-like edge, light tap load} 940 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dn1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {nfet.sym} 1200 0 0 0 {name=M5 model=nmos_lvt l=20n nfin=6}
T {fast tail turn-on on STB} 1240 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=STB}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {nfet.sym} 1500 0 0 0 {name=M6 model=nmos_lvt l=40n nfin=4}
T {2x lmin, 4 fins, matching} 1540 40 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=xs}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {nfet.sym} 0 200 0 0 {name=M7 model=nmos_lvt l=40n nfin=4}
T {2x lmin, 4 fins, matching} 40 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=xr}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=dpb}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {nfet.sym} 300 200 0 0 {name=M8 model=nmos_lvt l=20n nfin=2}
T {fast regeneration} 340 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 170 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=rb}
C {lab_pin.sym} 320 230 0 1 {name=l31 lab=xs}
C {lab_pin.sym} 320 200 0 1 {name=l32 lab=VSS}
C {nfet.sym} 600 200 0 0 {name=M9 model=nmos_lvt l=20n nfin=2}
T {fast regeneration} 640 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=rb}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=sb}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=xr}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
C {nfet.sym} 900 200 0 0 {name=M28 model=nmos_lvt l=40n nfin=1}
T {finishes latch after inputs flip} 940 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 170 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=rb}
C {lab_pin.sym} 920 230 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 920 200 0 1 {name=l40 lab=VSS}
C {nfet.sym} 1200 200 0 0 {name=M29 model=nmos_lvt l=40n nfin=1}
T {finishes latch after inputs flip} 1240 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 170 0 1 {name=l41 lab=rb}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=sb}
C {lab_pin.sym} 1220 230 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l44 lab=VSS}
C {pfet.sym} 1500 200 0 0 {name=M10 model=pmos_lvt l=20n nfin=2}
T {fast regeneration} 1540 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=rb}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=sb}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=VDD}
C {pfet.sym} 0 400 0 0 {name=M11 model=pmos_lvt l=20n nfin=2}
T {fast regeneration} 40 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=sb}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=rb}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
C {pfet.sym} 300 400 0 0 {name=M12 model=pmos_lvt l=20n nfin=2}
T {precharge within STB low} 340 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 370 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=STB}
C {lab_pin.sym} 320 430 0 1 {name=l55 lab=sb}
C {lab_pin.sym} 320 400 0 1 {name=l56 lab=VDD}
C {pfet.sym} 600 400 0 0 {name=M13 model=pmos_lvt l=20n nfin=2}
T {precharge within STB low} 640 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=STB}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=rb}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=VDD}
C {pfet.sym} 900 400 0 0 {name=M14 model=pmos_lvt l=20n nfin=1}
T {clears last decision charge} 940 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=STB}
C {lab_pin.sym} 920 430 0 1 {name=l63 lab=xs}
C {lab_pin.sym} 920 400 0 1 {name=l64 lab=VDD}
C {pfet.sym} 1200 400 0 0 {name=M15 model=pmos_lvt l=20n nfin=1}
T {clears last decision charge} 1240 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 370 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=STB}
C {lab_pin.sym} 1220 430 0 1 {name=l67 lab=xr}
C {lab_pin.sym} 1220 400 0 1 {name=l68 lab=VDD}
T {Four more inverters on each input, after the first, delay the data by about 26 ps at tt. The loop then balances near the middle of the strobe trim range rather than below code 0.} 0 -400 0 0 0.3 0.3 {}
T {The SR latch loads its two inputs unequally in each state. It sits behind an inverter on each comparator output, so a decision does not lean toward the previous one.} 0 -300 0 0 0.3 0.3 {}
C {pfet.sym} 1500 400 0 0 {name=M16 model=pmos_lvt l=20n nfin=1}
T {equal load, no latch memory} 1540 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=sb}
C {lab_pin.sym} 1520 430 0 1 {name=l71 lab=set}
C {lab_pin.sym} 1520 400 0 1 {name=l72 lab=VDD}
C {nfet.sym} 0 600 0 0 {name=M17 model=nmos_lvt l=20n nfin=1}
T {equal load, no latch memory} 40 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=set}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=sb}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
C {pfet.sym} 300 600 0 0 {name=M18 model=pmos_lvt l=20n nfin=1}
T {equal load, no latch memory} 340 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=rb}
C {lab_pin.sym} 320 630 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 320 600 0 1 {name=l80 lab=VDD}
C {nfet.sym} 600 600 0 0 {name=M19 model=nmos_lvt l=20n nfin=1}
T {equal load, no latch memory} 640 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 570 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=rb}
C {lab_pin.sym} 620 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l84 lab=VSS}
C {pfet.sym} 900 600 0 0 {name=M20 model=pmos_lvt l=20n nfin=1}
T {minimum, holds state only} 940 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 570 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 920 630 0 1 {name=l87 lab=ns}
C {lab_pin.sym} 920 600 0 1 {name=l88 lab=VDD}
C {pfet.sym} 1200 600 0 0 {name=M21 model=pmos_lvt l=20n nfin=1}
T {minimum, holds state only} 1240 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 570 0 1 {name=l89 lab=ns}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=earlyb}
C {lab_pin.sym} 1220 630 0 1 {name=l91 lab=EARLY}
C {lab_pin.sym} 1220 600 0 1 {name=l92 lab=VDD}
C {nfet.sym} 1500 600 0 0 {name=M22 model=nmos_lvt l=20n nfin=1}
T {minimum, drives logic input} 1540 640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 570 0 1 {name=l93 lab=EARLY}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=reset}
C {lab_pin.sym} 1520 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l96 lab=VSS}
C {nfet.sym} 0 800 0 0 {name=M23 model=nmos_lvt l=20n nfin=1}
T {minimum, holds state only} 40 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=EARLY}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=earlyb}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
C {pfet.sym} 300 800 0 0 {name=M24 model=pmos_lvt l=20n nfin=1}
T {minimum, holds state only} 340 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 770 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 280 800 0 0 {name=l102 lab=set}
C {lab_pin.sym} 320 830 0 1 {name=l103 lab=nr}
C {lab_pin.sym} 320 800 0 1 {name=l104 lab=VDD}
C {pfet.sym} 600 800 0 0 {name=M25 model=pmos_lvt l=20n nfin=1}
T {minimum, holds state only} 640 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 770 0 1 {name=l105 lab=nr}
C {lab_pin.sym} 580 800 0 0 {name=l106 lab=EARLY}
C {lab_pin.sym} 620 830 0 1 {name=l107 lab=earlyb}
C {lab_pin.sym} 620 800 0 1 {name=l108 lab=VDD}
C {nfet.sym} 900 800 0 0 {name=M26 model=nmos_lvt l=20n nfin=1}
T {minimum, less state-dependent load} 940 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 770 0 1 {name=l109 lab=earlyb}
C {lab_pin.sym} 880 800 0 0 {name=l110 lab=set}
C {lab_pin.sym} 920 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l112 lab=VSS}
C {nfet.sym} 1200 800 0 0 {name=M27 model=nmos_lvt l=20n nfin=1}
T {minimum, holds state only} 1240 840 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 770 0 1 {name=l113 lab=earlyb}
C {lab_pin.sym} 1180 800 0 0 {name=l114 lab=EARLY}
C {lab_pin.sym} 1220 830 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l116 lab=VSS}
C {cap.sym} 1500 800 0 0 {name=C1 value="\{cwire\}"}
C {lab_pin.sym} 1500 770 0 1 {name=l117 lab=dpb}
C {lab_pin.sym} 1500 830 0 1 {name=l118 lab=VSS}
C {cap.sym} 0 1000 0 0 {name=C2 value="\{cwire\}"}
C {lab_pin.sym} 0 970 0 1 {name=l119 lab=dnb}
C {lab_pin.sym} 0 1030 0 1 {name=l120 lab=VSS}
C {cap.sym} 300 1000 0 0 {name=C3 value="\{cwire\}"}
C {lab_pin.sym} 300 970 0 1 {name=l121 lab=tail}
C {lab_pin.sym} 300 1030 0 1 {name=l122 lab=VSS}
C {cap.sym} 600 1000 0 0 {name=C4 value="\{cwire\}"}
C {lab_pin.sym} 600 970 0 1 {name=l123 lab=xs}
C {lab_pin.sym} 600 1030 0 1 {name=l124 lab=VSS}
C {cap.sym} 900 1000 0 0 {name=C5 value="\{cwire\}"}
C {lab_pin.sym} 900 970 0 1 {name=l125 lab=xr}
C {lab_pin.sym} 900 1030 0 1 {name=l126 lab=VSS}
C {cap.sym} 1200 1000 0 0 {name=C6 value="\{cwire\}"}
C {lab_pin.sym} 1200 970 0 1 {name=l127 lab=sb}
C {lab_pin.sym} 1200 1030 0 1 {name=l128 lab=VSS}
C {cap.sym} 1500 1000 0 0 {name=C7 value="\{cwire\}"}
C {lab_pin.sym} 1500 970 0 1 {name=l129 lab=rb}
C {lab_pin.sym} 1500 1030 0 1 {name=l130 lab=VSS}
C {cap.sym} 0 1200 0 0 {name=C8 value="\{cwire\}"}
C {lab_pin.sym} 0 1170 0 1 {name=l131 lab=set}
C {lab_pin.sym} 0 1230 0 1 {name=l132 lab=VSS}
C {cap.sym} 300 1200 0 0 {name=C9 value="\{cwire\}"}
C {lab_pin.sym} 300 1170 0 1 {name=l133 lab=reset}
C {lab_pin.sym} 300 1230 0 1 {name=l134 lab=VSS}
C {cap.sym} 600 1200 0 0 {name=C10 value="\{cwire\}"}
C {lab_pin.sym} 600 1170 0 1 {name=l135 lab=ns}
C {lab_pin.sym} 600 1230 0 1 {name=l136 lab=VSS}
C {cap.sym} 900 1200 0 0 {name=C11 value="\{cwire\}"}
C {lab_pin.sym} 900 1170 0 1 {name=l137 lab=nr}
C {lab_pin.sym} 900 1230 0 1 {name=l138 lab=VSS}
C {cap.sym} 1200 1200 0 0 {name=C12 value="\{cwire\}"}
C {lab_pin.sym} 1200 1170 0 1 {name=l139 lab=EARLY}
C {lab_pin.sym} 1200 1230 0 1 {name=l140 lab=VSS}
C {cap.sym} 1500 1200 0 0 {name=C13 value="\{cwire\}"}
C {lab_pin.sym} 1500 1170 0 1 {name=l141 lab=earlyb}
C {lab_pin.sym} 1500 1230 0 1 {name=l142 lab=VSS}
C {pfet.sym} 0 1400 0 0 {name=M30 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 40 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1370 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l144 lab=dp1}
C {lab_pin.sym} 20 1430 0 1 {name=l145 lab=dp2}
C {lab_pin.sym} 20 1400 0 1 {name=l146 lab=VDD}
C {nfet.sym} 300 1400 0 0 {name=M31 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 340 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1370 0 1 {name=l147 lab=dp2}
C {lab_pin.sym} 280 1400 0 0 {name=l148 lab=dp1}
C {lab_pin.sym} 320 1430 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l150 lab=VSS}
C {pfet.sym} 600 1400 0 0 {name=M32 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 640 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1370 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 580 1400 0 0 {name=l152 lab=dp2}
C {lab_pin.sym} 620 1430 0 1 {name=l153 lab=dp3}
C {lab_pin.sym} 620 1400 0 1 {name=l154 lab=VDD}
C {nfet.sym} 900 1400 0 0 {name=M33 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 940 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1370 0 1 {name=l155 lab=dp3}
C {lab_pin.sym} 880 1400 0 0 {name=l156 lab=dp2}
C {lab_pin.sym} 920 1430 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l158 lab=VSS}
C {pfet.sym} 1200 1400 0 0 {name=M34 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 1240 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1180 1400 0 0 {name=l160 lab=dp3}
C {lab_pin.sym} 1220 1430 0 1 {name=l161 lab=dp4}
C {lab_pin.sym} 1220 1400 0 1 {name=l162 lab=VDD}
C {nfet.sym} 1500 1400 0 0 {name=M35 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 1540 1440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1370 0 1 {name=l163 lab=dp4}
C {lab_pin.sym} 1480 1400 0 0 {name=l164 lab=dp3}
C {lab_pin.sym} 1520 1430 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1520 1400 0 1 {name=l166 lab=VSS}
C {pfet.sym} 0 1600 0 0 {name=M36 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 40 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1570 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l168 lab=dp4}
C {lab_pin.sym} 20 1630 0 1 {name=l169 lab=dpb}
C {lab_pin.sym} 20 1600 0 1 {name=l170 lab=VDD}
C {nfet.sym} 300 1600 0 0 {name=M37 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 340 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1570 0 1 {name=l171 lab=dpb}
C {lab_pin.sym} 280 1600 0 0 {name=l172 lab=dp4}
C {lab_pin.sym} 320 1630 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l174 lab=VSS}
C {pfet.sym} 600 1600 0 0 {name=M38 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 640 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1570 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l176 lab=dn1}
C {lab_pin.sym} 620 1630 0 1 {name=l177 lab=dn2}
C {lab_pin.sym} 620 1600 0 1 {name=l178 lab=VDD}
C {nfet.sym} 900 1600 0 0 {name=M39 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 940 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1570 0 1 {name=l179 lab=dn2}
C {lab_pin.sym} 880 1600 0 0 {name=l180 lab=dn1}
C {lab_pin.sym} 920 1630 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l182 lab=VSS}
C {pfet.sym} 1200 1600 0 0 {name=M40 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 1240 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 1570 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l184 lab=dn2}
C {lab_pin.sym} 1220 1630 0 1 {name=l185 lab=dn3}
C {lab_pin.sym} 1220 1600 0 1 {name=l186 lab=VDD}
C {nfet.sym} 1500 1600 0 0 {name=M41 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 1540 1640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1570 0 1 {name=l187 lab=dn3}
C {lab_pin.sym} 1480 1600 0 0 {name=l188 lab=dn2}
C {lab_pin.sym} 1520 1630 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1520 1600 0 1 {name=l190 lab=VSS}
C {pfet.sym} 0 1800 0 0 {name=M42 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 40 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1770 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l192 lab=dn3}
C {lab_pin.sym} 20 1830 0 1 {name=l193 lab=dn4}
C {lab_pin.sym} 20 1800 0 1 {name=l194 lab=VDD}
C {nfet.sym} 300 1800 0 0 {name=M43 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 340 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 1770 0 1 {name=l195 lab=dn4}
C {lab_pin.sym} 280 1800 0 0 {name=l196 lab=dn3}
C {lab_pin.sym} 320 1830 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l198 lab=VSS}
C {pfet.sym} 600 1800 0 0 {name=M44 model=pmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 640 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1770 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 580 1800 0 0 {name=l200 lab=dn4}
C {lab_pin.sym} 620 1830 0 1 {name=l201 lab=dnb}
C {lab_pin.sym} 620 1800 0 1 {name=l202 lab=VDD}
C {nfet.sym} 900 1800 0 0 {name=M45 model=nmos_lvt l=40n nfin=1}
T {2x lmin 1 fin, cheap delay} 940 1840 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 1770 0 1 {name=l203 lab=dnb}
C {lab_pin.sym} 880 1800 0 0 {name=l204 lab=dn4}
C {lab_pin.sym} 920 1830 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 920 1800 0 1 {name=l206 lab=VSS}
C {cap.sym} 0 2000 0 0 {name=C14 value="\{cwire\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l207 lab=dp1}
C {lab_pin.sym} 0 2030 0 1 {name=l208 lab=VSS}
C {cap.sym} 300 2000 0 0 {name=C15 value="\{cwire\}"}
C {lab_pin.sym} 300 1970 0 1 {name=l209 lab=dp2}
C {lab_pin.sym} 300 2030 0 1 {name=l210 lab=VSS}
C {cap.sym} 600 2000 0 0 {name=C16 value="\{cwire\}"}
C {lab_pin.sym} 600 1970 0 1 {name=l211 lab=dp3}
C {lab_pin.sym} 600 2030 0 1 {name=l212 lab=VSS}
C {cap.sym} 900 2000 0 0 {name=C17 value="\{cwire\}"}
C {lab_pin.sym} 900 1970 0 1 {name=l213 lab=dp4}
C {lab_pin.sym} 900 2030 0 1 {name=l214 lab=VSS}
C {cap.sym} 0 2200 0 0 {name=C18 value="\{cwire\}"}
C {lab_pin.sym} 0 2170 0 1 {name=l215 lab=dn1}
C {lab_pin.sym} 0 2230 0 1 {name=l216 lab=VSS}
C {cap.sym} 300 2200 0 0 {name=C19 value="\{cwire\}"}
C {lab_pin.sym} 300 2170 0 1 {name=l217 lab=dn2}
C {lab_pin.sym} 300 2230 0 1 {name=l218 lab=VSS}
C {cap.sym} 600 2200 0 0 {name=C20 value="\{cwire\}"}
C {lab_pin.sym} 600 2170 0 1 {name=l219 lab=dn3}
C {lab_pin.sym} 600 2230 0 1 {name=l220 lab=VSS}
C {cap.sym} 900 2200 0 0 {name=C21 value="\{cwire\}"}
C {lab_pin.sym} 900 2170 0 1 {name=l221 lab=dn4}
C {lab_pin.sym} 900 2230 0 1 {name=l222 lab=VSS}
T {COMPLETION} 0 2400 0 0 0.4 0.4 {}
T {DONE rises once either comparator output has fallen, as late as EARLY settles. It stays low while both outputs sit high, and at exact balance it rises with the comparator's slow resolution.} 0 2460 0 0 0.3 0.3 {}
C {pfet.sym} 0 2600 0 0 {name=M46 model=pmos_lvt l=20n nfin=1}
T {completion NOR} 40 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} -20 2600 0 0 {name=l224 lab=set}
C {lab_pin.sym} 20 2630 0 1 {name=l225 lab=done_u}
C {lab_pin.sym} 20 2600 0 1 {name=l226 lab=VDD}
C {pfet.sym} 300 2600 0 0 {name=M47 model=pmos_lvt l=20n nfin=1}
T {completion NOR} 340 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 2570 0 1 {name=l227 lab=done_u}
C {lab_pin.sym} 280 2600 0 0 {name=l228 lab=reset}
C {lab_pin.sym} 320 2630 0 1 {name=l229 lab=doneb}
C {lab_pin.sym} 320 2600 0 1 {name=l230 lab=VDD}
C {nfet.sym} 600 2600 0 0 {name=M48 model=nmos_lvt l=20n nfin=1}
T {completion NOR} 640 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2570 0 1 {name=l231 lab=doneb}
C {lab_pin.sym} 580 2600 0 0 {name=l232 lab=set}
C {lab_pin.sym} 620 2630 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 620 2600 0 1 {name=l234 lab=VSS}
C {nfet.sym} 900 2600 0 0 {name=M49 model=nmos_lvt l=20n nfin=1}
T {completion NOR} 940 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 2570 0 1 {name=l235 lab=doneb}
C {lab_pin.sym} 880 2600 0 0 {name=l236 lab=reset}
C {lab_pin.sym} 920 2630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 920 2600 0 1 {name=l238 lab=VSS}
C {pfet.sym} 1200 2600 0 0 {name=M50 model=pmos_lvt l=20n nfin=1}
T {drives the pump pulse start} 1240 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l240 lab=doneb}
C {lab_pin.sym} 1220 2630 0 1 {name=l241 lab=DONE}
C {lab_pin.sym} 1220 2600 0 1 {name=l242 lab=VDD}
C {nfet.sym} 1500 2600 0 0 {name=M51 model=nmos_lvt l=20n nfin=1}
T {drives the pump pulse start} 1540 2640 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2570 0 1 {name=l243 lab=DONE}
C {lab_pin.sym} 1480 2600 0 0 {name=l244 lab=doneb}
C {lab_pin.sym} 1520 2630 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1520 2600 0 1 {name=l246 lab=VSS}
C {cap.sym} 0 2800 0 0 {name=C22 value="\{cwire\}"}
C {lab_pin.sym} 0 2770 0 1 {name=l247 lab=done_u}
C {lab_pin.sym} 0 2830 0 1 {name=l248 lab=VSS}
C {cap.sym} 300 2800 0 0 {name=C23 value="\{cwire\}"}
C {lab_pin.sym} 300 2770 0 1 {name=l249 lab=doneb}
C {lab_pin.sym} 300 2830 0 1 {name=l250 lab=VSS}
C {cap.sym} 600 2800 0 0 {name=C24 value="\{cwire\}"}
C {lab_pin.sym} 600 2770 0 1 {name=l251 lab=DONE}
C {lab_pin.sym} 600 2830 0 1 {name=l252 lab=VSS}
