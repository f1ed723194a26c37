v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=MRPP model=pmos_lvt l=20n nfin=8}
T {ring path, lmin for mux speed} -40 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RPP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {pfet.sym} 300 0 0 0 {name=MREP model=pmos_lvt l=20n nfin=8}
T {ring path, enable, back with SEL} 260 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=RPP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {nfet.sym} 600 0 0 0 {name=MRFP model=nmos_lvt l=20n nfin=8}
T {ring path, enable, back one gate after SEL} 560 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=SELY}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=RNP}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {nfet.sym} 900 0 0 0 {name=MRNP model=nmos_lvt l=20n nfin=8}
T {ring path, lmin for mux speed} 860 45 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=RNP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=FP}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {cap.sym} 1200 0 0 0 {name=CW1 value="\{cwire\}"}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=RPP}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=VSS}
C {cap.sym} 1500 0 0 0 {name=CW2 value="\{cwire\}"}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=RNP}
C {lab_pin.sym} 1500 30 0 1 {name=l20 lab=VSS}
C {pfet.sym} 0 200 0 0 {name=MQPP model=pmos_lvt l=20n nfin=8}
T {REF path, matches ring path, lmin for mux speed} -40 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=REFT}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=QPP}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
C {pfet.sym} 300 200 0 0 {name=MQEP model=pmos_lvt l=20n nfin=8}
T {REF path, matches ring path, on one gate after SEL} 260 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=QPP}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=SELY}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=VDD}
C {nfet.sym} 600 200 0 0 {name=MQFP model=nmos_lvt l=20n nfin=8}
T {REF path, matches ring path, on two gates after SEL} 560 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=SELD}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=QNP}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
C {nfet.sym} 900 200 0 0 {name=MQNP model=nmos_lvt l=20n nfin=8}
T {REF path, matches ring path, lmin for mux speed} 860 245 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 1 {name=l33 lab=QNP}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=REFT}
C {lab_pin.sym} 920 230 0 1 {name=l35 lab=FP}
C {lab_pin.sym} 920 200 0 1 {name=l36 lab=VSS}
C {cap.sym} 1200 200 0 0 {name=CW3 value="\{cwire\}"}
C {lab_pin.sym} 1200 170 0 1 {name=l37 lab=QPP}
C {lab_pin.sym} 1200 230 0 1 {name=l38 lab=VSS}
C {cap.sym} 1500 200 0 0 {name=CW4 value="\{cwire\}"}
C {lab_pin.sym} 1500 170 0 1 {name=l39 lab=QNP}
C {lab_pin.sym} 1500 230 0 1 {name=l40 lab=VSS}
C {pfet.sym} 0 400 0 0 {name=MRPN model=pmos_lvt l=20n nfin=8}
T {ring path, lmin for mux speed} -40 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=INN}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=RPN}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VDD}
C {pfet.sym} 300 400 0 0 {name=MREN model=pmos_lvt l=20n nfin=8}
T {ring path, enable, back with SEL} 260 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 1 {name=l45 lab=RPN}
C {lab_pin.sym} 280 400 0 0 {name=l46 lab=SEL}
C {lab_pin.sym} 320 430 0 1 {name=l47 lab=OUTN}
C {lab_pin.sym} 320 400 0 1 {name=l48 lab=VDD}
C {nfet.sym} 600 400 0 0 {name=MRFN model=nmos_lvt l=20n nfin=8}
T {ring path, enable, back one gate after SEL} 560 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=SELY}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=RNN}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=VSS}
C {nfet.sym} 900 400 0 0 {name=MRNN model=nmos_lvt l=20n nfin=8}
T {ring path, lmin for mux speed} 860 445 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 1 {name=l53 lab=RNN}
C {lab_pin.sym} 880 400 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 920 430 0 1 {name=l55 lab=FN}
C {lab_pin.sym} 920 400 0 1 {name=l56 lab=VSS}
C {cap.sym} 1200 400 0 0 {name=CW5 value="\{cwire\}"}
C {lab_pin.sym} 1200 370 0 1 {name=l57 lab=RPN}
C {lab_pin.sym} 1200 430 0 1 {name=l58 lab=VSS}
C {cap.sym} 1500 400 0 0 {name=CW6 value="\{cwire\}"}
C {lab_pin.sym} 1500 370 0 1 {name=l59 lab=RNN}
C {lab_pin.sym} 1500 430 0 1 {name=l60 lab=VSS}
C {pfet.sym} 0 600 0 0 {name=MQPN model=pmos_lvt l=20n nfin=8}
T {REF path, matches ring path, lmin for mux speed} -40 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=REFB}
C {lab_pin.sym} 20 630 0 1 {name=l63 lab=QPN}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VDD}
C {pfet.sym} 300 600 0 0 {name=MQEN model=pmos_lvt l=20n nfin=8}
T {REF path, matches ring path, on one gate after SEL} 260 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l65 lab=QPN}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=SELY}
C {lab_pin.sym} 320 630 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 320 600 0 1 {name=l68 lab=VDD}
C {nfet.sym} 600 600 0 0 {name=MQFN model=nmos_lvt l=20n nfin=8}
T {REF path, matches ring path, on two gates after SEL} 560 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=SELD}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=QNN}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=VSS}
C {nfet.sym} 900 600 0 0 {name=MQNN model=nmos_lvt l=20n nfin=8}
T {REF path, matches ring path, lmin for mux speed} 860 645 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l73 lab=QNN}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=REFB}
C {lab_pin.sym} 920 630 0 1 {name=l75 lab=FN}
C {lab_pin.sym} 920 600 0 1 {name=l76 lab=VSS}
C {cap.sym} 1200 600 0 0 {name=CW7 value="\{cwire\}"}
C {lab_pin.sym} 1200 570 0 1 {name=l77 lab=QPN}
C {lab_pin.sym} 1200 630 0 1 {name=l78 lab=VSS}
C {cap.sym} 1500 600 0 0 {name=CW8 value="\{cwire\}"}
C {lab_pin.sym} 1500 570 0 1 {name=l79 lab=QNN}
C {lab_pin.sym} 1500 630 0 1 {name=l80 lab=VSS}
C {pfet.sym} 0 800 0 0 {name=MSXP model=pmos_lvt l=20n nfin=2}
T {latch clock} -40 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l1001 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l1002 lab=SEL}
C {lab_pin.sym} 20 830 0 1 {name=l1003 lab=SELX}
C {lab_pin.sym} 20 800 0 1 {name=l1004 lab=VDD}
C {nfet.sym} 300 800 0 0 {name=MSXN model=nmos_lvt l=20n nfin=2}
T {latch clock} 260 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 770 0 1 {name=l1005 lab=SELX}
C {lab_pin.sym} 280 800 0 0 {name=l1006 lab=SEL}
C {lab_pin.sym} 320 830 0 1 {name=l1007 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l1008 lab=VSS}
C {pfet.sym} 600 800 0 0 {name=MSDP model=pmos_lvt l=20n nfin=6}
T {REF half NMOS on, fanout under 3} 560 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 770 0 1 {name=l1009 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l1010 lab=SELY}
C {lab_pin.sym} 620 830 0 1 {name=l1011 lab=SELD}
C {lab_pin.sym} 620 800 0 1 {name=l1012 lab=VDD}
C {nfet.sym} 900 800 0 0 {name=MSDN model=nmos_lvt l=20n nfin=4}
T {REF half off fast at the close} 860 845 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 770 0 1 {name=l1013 lab=SELD}
C {lab_pin.sym} 880 800 0 0 {name=l1014 lab=SELY}
C {lab_pin.sym} 920 830 0 1 {name=l1015 lab=VSS}
C {lab_pin.sym} 920 800 0 1 {name=l1016 lab=VSS}
C {pfet.sym} 900 1000 0 0 {name=MSYP model=pmos_lvt l=20n nfin=8}
T {ring half back fast, four enables} 860 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 0 1 {name=l1025 lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=l1026 lab=SEL}
C {lab_pin.sym} 920 1030 0 1 {name=l1027 lab=SELY}
C {lab_pin.sym} 920 1000 0 1 {name=l1028 lab=VDD}
C {nfet.sym} 1200 1000 0 0 {name=MSYN model=nmos_lvt l=20n nfin=6}
T {REF half ready before REF, four enables} 1160 1045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l1029 lab=SELY}
C {lab_pin.sym} 1180 1000 0 0 {name=l1030 lab=SEL}
C {lab_pin.sym} 1220 1030 0 1 {name=l1031 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l1032 lab=VSS}
C {cap.sym} 1500 1000 0 0 {name=CW33 value="\{cwire\}"}
C {lab_pin.sym} 1500 970 0 1 {name=l1033 lab=SELY}
C {lab_pin.sym} 1500 1030 0 1 {name=l1034 lab=VSS}
C {cap.sym} 300 1000 0 0 {name=CW29 value="\{cwire\}"}
C {lab_pin.sym} 300 970 0 1 {name=l1037 lab=SELX}
C {lab_pin.sym} 300 1030 0 1 {name=l1038 lab=VSS}
C {cap.sym} 600 1000 0 0 {name=CW30 value="\{cwire\}"}
C {lab_pin.sym} 600 970 0 1 {name=l1039 lab=SELD}
C {lab_pin.sym} 600 1030 0 1 {name=l1040 lab=VSS}
C {nfet.sym} 0 3200 0 0 {name=MTGN model=nmos_lvt l=20n nfin=2}
T {gated REF, true} -40 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 1 {name=l1041 lab=REFT}
C {lab_pin.sym} -20 3200 0 0 {name=l1042 lab=SEL}
C {lab_pin.sym} 20 3230 0 1 {name=l1043 lab=REF}
C {lab_pin.sym} 20 3200 0 1 {name=l1044 lab=VSS}
C {pfet.sym} 300 3200 0 0 {name=MTGP model=pmos_lvt l=20n nfin=2}
T {gated REF, true} 260 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3170 0 1 {name=l1045 lab=REFT}
C {lab_pin.sym} 280 3200 0 0 {name=l1046 lab=SELX}
C {lab_pin.sym} 320 3230 0 1 {name=l1047 lab=REF}
C {lab_pin.sym} 320 3200 0 1 {name=l1048 lab=VDD}
C {pfet.sym} 600 3200 0 0 {name=MCPR model=pmos_lvt l=20n nfin=3}
T {complement inside SEL} 560 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3170 0 1 {name=l1049 lab=VDD}
C {lab_pin.sym} 580 3200 0 0 {name=l1050 lab=REF}
C {lab_pin.sym} 620 3230 0 1 {name=l1051 lab=CPB}
C {lab_pin.sym} 620 3200 0 1 {name=l1052 lab=VDD}
C {pfet.sym} 900 3200 0 0 {name=MCPE model=pmos_lvt l=20n nfin=3}
T {complement inside SEL} 860 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3170 0 1 {name=l1053 lab=CPB}
C {lab_pin.sym} 880 3200 0 0 {name=l1054 lab=SELX}
C {lab_pin.sym} 920 3230 0 1 {name=l1055 lab=REFB}
C {lab_pin.sym} 920 3200 0 1 {name=l1056 lab=VDD}
C {nfet.sym} 1200 3200 0 0 {name=MCNE model=nmos_lvt l=20n nfin=2}
T {weak, n1 follows p1 as in the ring} 1160 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3170 0 1 {name=l1057 lab=REFB}
C {lab_pin.sym} 1180 3200 0 0 {name=l1058 lab=SEL}
C {lab_pin.sym} 1220 3230 0 1 {name=l1059 lab=CNB}
C {lab_pin.sym} 1220 3200 0 1 {name=l1060 lab=VSS}
C {nfet.sym} 1500 3200 0 0 {name=MCNR model=nmos_lvt l=20n nfin=2}
T {weak, n1 follows p1 as in the ring} 1460 3245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3170 0 1 {name=l1061 lab=CNB}
C {lab_pin.sym} 1480 3200 0 0 {name=l1062 lab=REF}
C {lab_pin.sym} 1520 3230 0 1 {name=l1063 lab=VSS}
C {lab_pin.sym} 1520 3200 0 1 {name=l1064 lab=VSS}
C {pfet.sym} 600 3400 0 0 {name=MKPT model=pmos_lvt l=40n nfin=1}
T {weak keeper} 560 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3370 0 1 {name=l1065 lab=VDD}
C {lab_pin.sym} 580 3400 0 0 {name=l1066 lab=REFB}
C {lab_pin.sym} 620 3430 0 1 {name=l1067 lab=REFT}
C {lab_pin.sym} 620 3400 0 1 {name=l1068 lab=VDD}
C {nfet.sym} 900 3400 0 0 {name=MKNT model=nmos_lvt l=40n nfin=1}
T {weak keeper} 860 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3370 0 1 {name=l1069 lab=REFT}
C {lab_pin.sym} 880 3400 0 0 {name=l1070 lab=REFB}
C {lab_pin.sym} 920 3430 0 1 {name=l1071 lab=VSS}
C {lab_pin.sym} 920 3400 0 1 {name=l1072 lab=VSS}
C {pfet.sym} 1200 3400 0 0 {name=MKPB model=pmos_lvt l=40n nfin=1}
T {weak keeper} 1160 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3370 0 1 {name=l1073 lab=VDD}
C {lab_pin.sym} 1180 3400 0 0 {name=l1074 lab=REFT}
C {lab_pin.sym} 1220 3430 0 1 {name=l1075 lab=REFB}
C {lab_pin.sym} 1220 3400 0 1 {name=l1076 lab=VDD}
C {nfet.sym} 1500 3400 0 0 {name=MKNB model=nmos_lvt l=40n nfin=1}
T {weak keeper} 1460 3445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3370 0 1 {name=l1077 lab=REFB}
C {lab_pin.sym} 1480 3400 0 0 {name=l1078 lab=REFT}
C {lab_pin.sym} 1520 3430 0 1 {name=l1079 lab=VSS}
C {lab_pin.sym} 1520 3400 0 1 {name=l1080 lab=VSS}
C {nfet.sym} 0 3500 0 0 {name=MDGN model=nmos_lvt l=20n nfin=2}
T {REF load while SEL is low, as REFT} -40 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3470 0 1 {name=l1081 lab=REFD}
C {lab_pin.sym} -20 3500 0 0 {name=l1082 lab=SELX}
C {lab_pin.sym} 20 3530 0 1 {name=l1083 lab=REF}
C {lab_pin.sym} 20 3500 0 1 {name=l1084 lab=VSS}
C {pfet.sym} 300 3500 0 0 {name=MDGP model=pmos_lvt l=20n nfin=2}
T {REF load while SEL is low, as REFT} 260 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3470 0 1 {name=l1085 lab=REFD}
C {lab_pin.sym} 280 3500 0 0 {name=l1086 lab=SEL}
C {lab_pin.sym} 320 3530 0 1 {name=l1087 lab=REF}
C {lab_pin.sym} 320 3500 0 1 {name=l1088 lab=VDD}
C {pfet.sym} 600 3500 0 0 {name=MDLP model=pmos_lvt l=20n nfin=8}
T {as the REF half} 560 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3470 0 1 {name=l1089 lab=VDD}
C {lab_pin.sym} 580 3500 0 0 {name=l1090 lab=REFD}
C {lab_pin.sym} 620 3530 0 1 {name=l1091 lab=VDD}
C {lab_pin.sym} 620 3500 0 1 {name=l1092 lab=VDD}
C {nfet.sym} 900 3500 0 0 {name=MDLN model=nmos_lvt l=20n nfin=8}
T {as the REF half} 860 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3470 0 1 {name=l1093 lab=VSS}
C {lab_pin.sym} 880 3500 0 0 {name=l1094 lab=REFD}
C {lab_pin.sym} 920 3530 0 1 {name=l1095 lab=VSS}
C {lab_pin.sym} 920 3500 0 1 {name=l1096 lab=VSS}
C {pfet.sym} 1200 3500 0 0 {name=MDKP model=pmos_lvt l=40n nfin=1}
T {as the keeper} 1160 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3470 0 1 {name=l1097 lab=VDD}
C {lab_pin.sym} 1180 3500 0 0 {name=l1098 lab=REFD}
C {lab_pin.sym} 1220 3530 0 1 {name=l1099 lab=VDD}
C {lab_pin.sym} 1220 3500 0 1 {name=l1100 lab=VDD}
C {nfet.sym} 1500 3500 0 0 {name=MDKN model=nmos_lvt l=40n nfin=1}
T {as the keeper} 1460 3545 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3470 0 1 {name=l1101 lab=VSS}
C {lab_pin.sym} 1480 3500 0 0 {name=l1102 lab=REFD}
C {lab_pin.sym} 1520 3530 0 1 {name=l1103 lab=VSS}
C {lab_pin.sym} 1520 3500 0 1 {name=l1104 lab=VSS}
C {cap.sym} 0 3600 0 0 {name=CW11 value="\{cwire\}"}
C {lab_pin.sym} 0 3570 0 1 {name=l1105 lab=REFT}
C {lab_pin.sym} 0 3630 0 1 {name=l1106 lab=VSS}
C {cap.sym} 300 3600 0 0 {name=CW10 value="\{cwire\}"}
C {lab_pin.sym} 300 3570 0 1 {name=l1107 lab=REFB}
C {lab_pin.sym} 300 3630 0 1 {name=l1108 lab=VSS}
C {cap.sym} 600 3600 0 0 {name=CW31 value="\{cwire\}"}
C {lab_pin.sym} 600 3570 0 1 {name=l1109 lab=CPB}
C {lab_pin.sym} 600 3630 0 1 {name=l1110 lab=VSS}
C {cap.sym} 900 3600 0 0 {name=CW32 value="\{cwire\}"}
C {lab_pin.sym} 900 3570 0 1 {name=l1111 lab=CNB}
C {lab_pin.sym} 900 3630 0 1 {name=l1112 lab=VSS}
C {cap.sym} 1200 3600 0 0 {name=CW34 value="\{cwire\}"}
C {lab_pin.sym} 1200 3570 0 1 {name=l1113 lab=REFD}
C {lab_pin.sym} 1200 3630 0 1 {name=l1114 lab=VSS}
C {pfet.sym} 0 1200 0 0 {name=MHBP model=pmos_lvt l=20n nfin=1}
T {static, minimum size} -40 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=HOLD}
C {lab_pin.sym} 20 1230 0 1 {name=l113 lab=HOLDB}
C {lab_pin.sym} 20 1200 0 1 {name=l114 lab=VDD}
C {nfet.sym} 300 1200 0 0 {name=MHBN model=nmos_lvt l=20n nfin=1}
T {static, minimum size} 260 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l115 lab=HOLDB}
C {lab_pin.sym} 280 1200 0 0 {name=l116 lab=HOLD}
C {lab_pin.sym} 320 1230 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l118 lab=VSS}
C {cap.sym} 600 1200 0 0 {name=CW12 value="\{cwire\}"}
C {lab_pin.sym} 600 1170 0 1 {name=l119 lab=HOLDB}
C {lab_pin.sym} 600 1230 0 1 {name=l120 lab=VSS}
C {nfet.sym} 900 1200 0 0 {name=MHN model=nmos_lvt l=20n nfin=12}
T {overpowers the ring tri-state} 860 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l121 lab=OUTP}
C {lab_pin.sym} 880 1200 0 0 {name=l122 lab=HOLD}
C {lab_pin.sym} 920 1230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l124 lab=VSS}
C {pfet.sym} 1200 1200 0 0 {name=MHP model=pmos_lvt l=20n nfin=12}
T {overpowers the ring tri-state} 1160 1245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l126 lab=HOLDB}
C {lab_pin.sym} 1220 1230 0 1 {name=l127 lab=OUTN}
C {lab_pin.sym} 1220 1200 0 1 {name=l128 lab=VDD}
C {nfet.sym} 0 1400 0 0 {name=MFAP model=nmos_lvt l=20n nfin=3}
T {always on, sets low-VCTRL speed} -40 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 1 {name=l129 lab=FP}
C {lab_pin.sym} -20 1400 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 20 1430 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l132 lab=VSS}
C {nfet.sym} 300 1400 0 0 {name=MFCP model=nmos_lvt l=20n nfin=6}
T {VCTRL-gated, sets band width} 260 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1370 0 1 {name=l133 lab=FP}
C {lab_pin.sym} 280 1400 0 0 {name=l134 lab=VCTRL}
C {lab_pin.sym} 320 1430 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 320 1400 0 1 {name=l136 lab=VSS}
C {cap.sym} 600 1400 0 0 {name=CW13 value="\{cwire\}"}
C {lab_pin.sym} 600 1370 0 1 {name=l137 lab=FP}
C {lab_pin.sym} 600 1430 0 1 {name=l138 lab=VSS}
C {nfet.sym} 900 1400 0 0 {name=MFAN model=nmos_lvt l=20n nfin=3}
T {always on, sets low-VCTRL speed} 860 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1370 0 1 {name=l139 lab=FN}
C {lab_pin.sym} 880 1400 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 920 1430 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 920 1400 0 1 {name=l142 lab=VSS}
C {nfet.sym} 1200 1400 0 0 {name=MFCN model=nmos_lvt l=20n nfin=6}
T {VCTRL-gated, sets band width} 1160 1445 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1370 0 1 {name=l143 lab=FN}
C {lab_pin.sym} 1180 1400 0 0 {name=l144 lab=VCTRL}
C {lab_pin.sym} 1220 1430 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l146 lab=VSS}
C {cap.sym} 1500 1400 0 0 {name=CW14 value="\{cwire\}"}
C {lab_pin.sym} 1500 1370 0 1 {name=l147 lab=FN}
C {lab_pin.sym} 1500 1430 0 1 {name=l148 lab=VSS}
C {pfet.sym} 0 1600 0 0 {name=MLPP model=pmos_lvt l=40n nfin=2}
T {a third of main strength} -40 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l150 lab=OUTN}
C {lab_pin.sym} 20 1630 0 1 {name=l151 lab=OUTP}
C {lab_pin.sym} 20 1600 0 1 {name=l152 lab=VDD}
C {nfet.sym} 300 1600 0 0 {name=MLNP model=nmos_lvt l=40n nfin=2}
T {a third of main strength} 260 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1570 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} 280 1600 0 0 {name=l154 lab=OUTN}
C {lab_pin.sym} 320 1630 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 320 1600 0 1 {name=l156 lab=VSS}
C {pfet.sym} 600 1600 0 0 {name=MLPN model=pmos_lvt l=40n nfin=2}
T {a third of main strength} 560 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1570 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 580 1600 0 0 {name=l158 lab=OUTP}
C {lab_pin.sym} 620 1630 0 1 {name=l159 lab=OUTN}
C {lab_pin.sym} 620 1600 0 1 {name=l160 lab=VDD}
C {nfet.sym} 900 1600 0 0 {name=MLNN model=nmos_lvt l=40n nfin=2}
T {a third of main strength} 860 1645 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1570 0 1 {name=l161 lab=OUTN}
C {lab_pin.sym} 880 1600 0 0 {name=l162 lab=OUTP}
C {lab_pin.sym} 920 1630 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 920 1600 0 1 {name=l164 lab=VSS}
C {pfet.sym} 0 1800 0 0 {name=MTPP model=pmos_lvt l=20n nfin=1}
T {small tap, light ring load} -40 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l166 lab=OUTP}
C {lab_pin.sym} 20 1830 0 1 {name=l167 lab=TAPP}
C {lab_pin.sym} 20 1800 0 1 {name=l168 lab=VDD}
C {nfet.sym} 300 1800 0 0 {name=MTNP model=nmos_lvt l=20n nfin=1}
T {small tap, light ring load} 260 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 1 {name=l169 lab=TAPP}
C {lab_pin.sym} 280 1800 0 0 {name=l170 lab=OUTP}
C {lab_pin.sym} 320 1830 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l172 lab=VSS}
C {cap.sym} 600 1800 0 0 {name=CW15 value="\{cwire\}"}
C {lab_pin.sym} 600 1770 0 1 {name=l173 lab=TAPP}
C {lab_pin.sym} 600 1830 0 1 {name=l174 lab=VSS}
C {pfet.sym} 900 1800 0 0 {name=MTPN model=pmos_lvt l=20n nfin=1}
T {small tap, light ring load} 860 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1770 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 880 1800 0 0 {name=l176 lab=OUTN}
C {lab_pin.sym} 920 1830 0 1 {name=l177 lab=TAPN}
C {lab_pin.sym} 920 1800 0 1 {name=l178 lab=VDD}
C {nfet.sym} 1200 1800 0 0 {name=MTNN model=nmos_lvt l=20n nfin=1}
T {small tap, light ring load} 1160 1845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l179 lab=TAPN}
C {lab_pin.sym} 1180 1800 0 0 {name=l180 lab=OUTN}
C {lab_pin.sym} 1220 1830 0 1 {name=l181 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l182 lab=VSS}
C {cap.sym} 1500 1800 0 0 {name=CW16 value="\{cwire\}"}
C {lab_pin.sym} 1500 1770 0 1 {name=l183 lab=TAPN}
C {lab_pin.sym} 1500 1830 0 1 {name=l184 lab=VSS}
C {cap.sym} 0 2000 0 0 {name=CBP0 value="\{0.62f*cscale\}"}
T {band LSB, sized up for K-node load} -40 2045 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1970 0 1 {name=l185 lab=OUTP}
C {lab_pin.sym} 0 2030 0 1 {name=l186 lab=KP0}
C {nfet.sym} 300 2000 0 0 {name=MBP0 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 260 2045 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1970 0 1 {name=l187 lab=KP0}
C {lab_pin.sym} 280 2000 0 0 {name=l188 lab=B0}
C {lab_pin.sym} 320 2030 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 320 2000 0 1 {name=l190 lab=VSS}
C {cap.sym} 600 2000 0 0 {name=CW17 value="\{cwire\}"}
C {lab_pin.sym} 600 1970 0 1 {name=l191 lab=KP0}
C {lab_pin.sym} 600 2030 0 1 {name=l192 lab=VSS}
C {cap.sym} 900 2000 0 0 {name=CBP1 value="\{1.12f*cscale\}"}
T {sized up for K-node load} 860 2045 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1970 0 1 {name=l193 lab=OUTP}
C {lab_pin.sym} 900 2030 0 1 {name=l194 lab=KP1}
C {nfet.sym} 1200 2000 0 0 {name=MBP1 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 1160 2045 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1970 0 1 {name=l195 lab=KP1}
C {lab_pin.sym} 1180 2000 0 0 {name=l196 lab=B1}
C {lab_pin.sym} 1220 2030 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l198 lab=VSS}
C {cap.sym} 1500 2000 0 0 {name=CW18 value="\{cwire\}"}
C {lab_pin.sym} 1500 1970 0 1 {name=l199 lab=KP1}
C {lab_pin.sym} 1500 2030 0 1 {name=l200 lab=VSS}
C {cap.sym} 0 2200 0 0 {name=CBP2 value="\{2.10f*cscale\}"}
T {sized up for K-node load} -40 2245 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2170 0 1 {name=l201 lab=OUTP}
C {lab_pin.sym} 0 2230 0 1 {name=l202 lab=KP2}
C {nfet.sym} 300 2200 0 0 {name=MBP2 model=nmos_lvt l=20n nfin=2}
T {R x C well under stage delay} 260 2245 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2170 0 1 {name=l203 lab=KP2}
C {lab_pin.sym} 280 2200 0 0 {name=l204 lab=B2}
C {lab_pin.sym} 320 2230 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l206 lab=VSS}
C {cap.sym} 600 2200 0 0 {name=CW19 value="\{cwire\}"}
C {lab_pin.sym} 600 2170 0 1 {name=l207 lab=KP2}
C {lab_pin.sym} 600 2230 0 1 {name=l208 lab=VSS}
C {cap.sym} 900 2200 0 0 {name=CBP3 value="\{4.05f*cscale\}"}
T {sized up for K-node load} 860 2245 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2170 0 1 {name=l209 lab=OUTP}
C {lab_pin.sym} 900 2230 0 1 {name=l210 lab=KP3}
C {nfet.sym} 1200 2200 0 0 {name=MBP3 model=nmos_lvt l=20n nfin=4}
T {R x C well under stage delay} 1160 2245 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2170 0 1 {name=l211 lab=KP3}
C {lab_pin.sym} 1180 2200 0 0 {name=l212 lab=B3}
C {lab_pin.sym} 1220 2230 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l214 lab=VSS}
C {cap.sym} 1500 2200 0 0 {name=CW20 value="\{cwire\}"}
C {lab_pin.sym} 1500 2170 0 1 {name=l215 lab=KP3}
C {lab_pin.sym} 1500 2230 0 1 {name=l216 lab=VSS}
C {cap.sym} 0 2400 0 0 {name=CBP4 value="\{7.95f*cscale\}"}
T {band MSB} -40 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l217 lab=OUTP}
C {lab_pin.sym} 0 2430 0 1 {name=l218 lab=KP4}
C {nfet.sym} 300 2400 0 0 {name=MBP4 model=nmos_lvt l=20n nfin=8}
T {R x C well under stage delay} 260 2445 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2370 0 1 {name=l219 lab=KP4}
C {lab_pin.sym} 280 2400 0 0 {name=l220 lab=B4}
C {lab_pin.sym} 320 2430 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 320 2400 0 1 {name=l222 lab=VSS}
C {cap.sym} 600 2400 0 0 {name=CW21 value="\{cwire\}"}
C {lab_pin.sym} 600 2370 0 1 {name=l223 lab=KP4}
C {lab_pin.sym} 600 2430 0 1 {name=l224 lab=VSS}
C {cap.sym} 0 2600 0 0 {name=CBN0 value="\{0.62f*cscale\}"}
T {band LSB, sized up for K-node load} -40 2645 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2570 0 1 {name=l225 lab=OUTN}
C {lab_pin.sym} 0 2630 0 1 {name=l226 lab=KN0}
C {nfet.sym} 300 2600 0 0 {name=MBN0 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 260 2645 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2570 0 1 {name=l227 lab=KN0}
C {lab_pin.sym} 280 2600 0 0 {name=l228 lab=B0}
C {lab_pin.sym} 320 2630 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 320 2600 0 1 {name=l230 lab=VSS}
C {cap.sym} 600 2600 0 0 {name=CW22 value="\{cwire\}"}
C {lab_pin.sym} 600 2570 0 1 {name=l231 lab=KN0}
C {lab_pin.sym} 600 2630 0 1 {name=l232 lab=VSS}
C {cap.sym} 900 2600 0 0 {name=CBN1 value="\{1.12f*cscale\}"}
T {sized up for K-node load} 860 2645 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2570 0 1 {name=l233 lab=OUTN}
C {lab_pin.sym} 900 2630 0 1 {name=l234 lab=KN1}
C {nfet.sym} 1200 2600 0 0 {name=MBN1 model=nmos_lvt l=20n nfin=1}
T {R x C well under stage delay} 1160 2645 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2570 0 1 {name=l235 lab=KN1}
C {lab_pin.sym} 1180 2600 0 0 {name=l236 lab=B1}
C {lab_pin.sym} 1220 2630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1220 2600 0 1 {name=l238 lab=VSS}
C {cap.sym} 1500 2600 0 0 {name=CW23 value="\{cwire\}"}
C {lab_pin.sym} 1500 2570 0 1 {name=l239 lab=KN1}
C {lab_pin.sym} 1500 2630 0 1 {name=l240 lab=VSS}
C {cap.sym} 0 2800 0 0 {name=CBN2 value="\{2.10f*cscale\}"}
T {sized up for K-node load} -40 2845 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2770 0 1 {name=l241 lab=OUTN}
C {lab_pin.sym} 0 2830 0 1 {name=l242 lab=KN2}
C {nfet.sym} 300 2800 0 0 {name=MBN2 model=nmos_lvt l=20n nfin=2}
T {R x C well under stage delay} 260 2845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2770 0 1 {name=l243 lab=KN2}
C {lab_pin.sym} 280 2800 0 0 {name=l244 lab=B2}
C {lab_pin.sym} 320 2830 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 320 2800 0 1 {name=l246 lab=VSS}
C {cap.sym} 600 2800 0 0 {name=CW24 value="\{cwire\}"}
C {lab_pin.sym} 600 2770 0 1 {name=l247 lab=KN2}
C {lab_pin.sym} 600 2830 0 1 {name=l248 lab=VSS}
C {cap.sym} 900 2800 0 0 {name=CBN3 value="\{4.05f*cscale\}"}
T {sized up for K-node load} 860 2845 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2770 0 1 {name=l249 lab=OUTN}
C {lab_pin.sym} 900 2830 0 1 {name=l250 lab=KN3}
C {nfet.sym} 1200 2800 0 0 {name=MBN3 model=nmos_lvt l=20n nfin=4}
T {R x C well under stage delay} 1160 2845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2770 0 1 {name=l251 lab=KN3}
C {lab_pin.sym} 1180 2800 0 0 {name=l252 lab=B3}
C {lab_pin.sym} 1220 2830 0 1 {name=l253 lab=VSS}
C {lab_pin.sym} 1220 2800 0 1 {name=l254 lab=VSS}
C {cap.sym} 1500 2800 0 0 {name=CW25 value="\{cwire\}"}
C {lab_pin.sym} 1500 2770 0 1 {name=l255 lab=KN3}
C {lab_pin.sym} 1500 2830 0 1 {name=l256 lab=VSS}
C {cap.sym} 0 3000 0 0 {name=CBN4 value="\{7.95f*cscale\}"}
T {band MSB} -40 3045 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2970 0 1 {name=l257 lab=OUTN}
C {lab_pin.sym} 0 3030 0 1 {name=l258 lab=KN4}
C {nfet.sym} 300 3000 0 0 {name=MBN4 model=nmos_lvt l=20n nfin=8}
T {R x C well under stage delay} 260 3045 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2970 0 1 {name=l259 lab=KN4}
C {lab_pin.sym} 280 3000 0 0 {name=l260 lab=B4}
C {lab_pin.sym} 320 3030 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 320 3000 0 1 {name=l262 lab=VSS}
C {cap.sym} 600 3000 0 0 {name=CW26 value="\{cwire\}"}
C {lab_pin.sym} 600 2970 0 1 {name=l263 lab=KN4}
C {lab_pin.sym} 600 3030 0 1 {name=l264 lab=VSS}
C {cap.sym} 900 3000 0 0 {name=CW27 value="\{cwire\}"}
C {lab_pin.sym} 900 2970 0 1 {name=l265 lab=OUTP}
C {lab_pin.sym} 900 3030 0 1 {name=l266 lab=VSS}
C {cap.sym} 1200 3000 0 0 {name=CW28 value="\{cwire\}"}
C {lab_pin.sym} 1200 2970 0 1 {name=l267 lab=OUTN}
C {lab_pin.sym} 1200 3030 0 1 {name=l268 lab=VSS}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} 120 -200 0 0 {name=p2 lab=INN}
C {ipin.sym} 240 -200 0 0 {name=p3 lab=REF}
C {ipin.sym} 360 -200 0 0 {name=p4 lab=SEL}
C {ipin.sym} 480 -200 0 0 {name=p5 lab=HOLD}
C {ipin.sym} 540 -200 0 0 {name=p18 lab=TC}
C {opin.sym} 600 -200 0 0 {name=p6 lab=OUTP}
C {opin.sym} 720 -200 0 0 {name=p7 lab=OUTN}
C {opin.sym} 840 -200 0 0 {name=p8 lab=TAPP}
C {opin.sym} 960 -200 0 0 {name=p9 lab=TAPN}
C {ipin.sym} 1080 -200 0 0 {name=p10 lab=VCTRL}
C {ipin.sym} 1200 -200 0 0 {name=p11 lab=B0}
C {ipin.sym} 1320 -200 0 0 {name=p12 lab=B1}
C {ipin.sym} 1440 -200 0 0 {name=p13 lab=B2}
C {ipin.sym} 1560 -200 0 0 {name=p14 lab=B3}
C {ipin.sym} 1680 -200 0 0 {name=p15 lab=B4}
C {iopin.sym} 1800 -200 0 0 {name=p16 lab=VDD}
C {iopin.sym} 1920 -200 0 0 {name=p17 lab=VSS}
C {pfet.sym} 0 3800 0 0 {name=MTBP model=pmos_lvt l=20n nfin=1}
T {static, light TC load} -40 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3770 0 1 {name=l1200 lab=VDD}
C {lab_pin.sym} -20 3800 0 0 {name=l1201 lab=TC}
C {lab_pin.sym} 20 3830 0 1 {name=l1202 lab=TCB}
C {lab_pin.sym} 20 3800 0 1 {name=l1203 lab=VDD}
C {nfet.sym} 300 3800 0 0 {name=MTBN model=nmos_lvt l=20n nfin=1}
T {static, light TC load} 260 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3770 0 1 {name=l1204 lab=TCB}
C {lab_pin.sym} 280 3800 0 0 {name=l1205 lab=TC}
C {lab_pin.sym} 320 3830 0 1 {name=l1206 lab=VSS}
C {lab_pin.sym} 320 3800 0 1 {name=l1207 lab=VSS}
C {nfet.sym} 600 3800 0 0 {name=MCLT model=nmos_lvt l=20n nfin=2}
T {clear from TC, beats the keeper} 560 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3770 0 1 {name=l1208 lab=REFT}
C {lab_pin.sym} 580 3800 0 0 {name=l1209 lab=TC}
C {lab_pin.sym} 620 3830 0 1 {name=l1210 lab=CLT}
C {lab_pin.sym} 620 3800 0 1 {name=l1211 lab=VSS}
C {nfet.sym} 900 3800 0 0 {name=MCLS model=nmos_lvt l=20n nfin=2}
T {clear off while SEL is high} 860 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3770 0 1 {name=l1212 lab=CLT}
C {lab_pin.sym} 880 3800 0 0 {name=l1213 lab=SELX}
C {lab_pin.sym} 920 3830 0 1 {name=l1214 lab=VSS}
C {lab_pin.sym} 920 3800 0 1 {name=l1215 lab=VSS}
C {pfet.sym} 1200 3800 0 0 {name=MCLB model=pmos_lvt l=20n nfin=2}
T {clear from TC, beats the keeper} 1160 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3770 0 1 {name=l1216 lab=CLB}
C {lab_pin.sym} 1180 3800 0 0 {name=l1217 lab=TCB}
C {lab_pin.sym} 1220 3830 0 1 {name=l1218 lab=REFB}
C {lab_pin.sym} 1220 3800 0 1 {name=l1219 lab=VDD}
C {pfet.sym} 1500 3800 0 0 {name=MCLE model=pmos_lvt l=20n nfin=2}
T {clear off while SEL is high} 1460 3845 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3770 0 1 {name=l1220 lab=VDD}
C {lab_pin.sym} 1480 3800 0 0 {name=l1221 lab=SEL}
C {lab_pin.sym} 1520 3830 0 1 {name=l1222 lab=CLB}
C {lab_pin.sym} 1520 3800 0 1 {name=l1223 lab=VDD}
C {cap.sym} 0 3900 0 0 {name=CW35 value="\{cwire\}"}
C {lab_pin.sym} 0 3870 0 1 {name=l1224 lab=TCB}
C {lab_pin.sym} 0 3930 0 1 {name=l1225 lab=VSS}
C {cap.sym} 300 3900 0 0 {name=CW36 value="\{cwire\}"}
C {lab_pin.sym} 300 3870 0 1 {name=l1226 lab=CLT}
C {lab_pin.sym} 300 3930 0 1 {name=l1227 lab=VSS}
C {cap.sym} 600 3900 0 0 {name=CW37 value="\{cwire\}"}
C {lab_pin.sym} 600 3870 0 1 {name=l1228 lab=CLB}
C {lab_pin.sym} 600 3930 0 1 {name=l1229 lab=VSS}
