v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -200 0 0 {name=p1 lab=UP}
C {ipin.sym} 150 -200 0 0 {name=p2 lab=UPB}
C {ipin.sym} 300 -200 0 0 {name=p3 lab=DN}
C {ipin.sym} 450 -200 0 0 {name=p4 lab=DNB}
C {ipin.sym} 600 -200 0 0 {name=p5 lab=EARLY}
C {ipin.sym} 750 -200 0 0 {name=p6 lab=PB}
C {ipin.sym} 900 -200 0 0 {name=p7 lab=CP_MODE}
C {ipin.sym} 1050 -200 0 0 {name=p8 lab=G0}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=G1}
C {ipin.sym} 150 -140 0 0 {name=p10 lab=PRESET}
C {iopin.sym} 300 -140 0 0 {name=p11 lab=IBN}
C {ipin.sym} 450 -140 0 0 {name=p12 lab=VMID}
C {ipin.sym} 600 -140 0 0 {name=p13 lab=VTH_HI}
C {ipin.sym} 750 -140 0 0 {name=p14 lab=VTH_LO}
C {iopin.sym} 900 -140 0 0 {name=p15 lab=VCTRL}
C {iopin.sym} 1050 -140 0 0 {name=p16 lab=VC1}
C {opin.sym} 0 -80 0 0 {name=p17 lab=VC_HI}
C {opin.sym} 150 -80 0 0 {name=p18 lab=VC_LO}
C {iopin.sym} 300 -80 0 0 {name=p19 lab=VDD}
C {iopin.sym} 450 -80 0 0 {name=p20 lab=VSS}
C {pfet.sym} 0 400 0 0 {name=Mb1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=ibp_s}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VDD}
T {replica of two series switches} 60 440 0 0 0.2 0.2 {}
C {pfet.sym} 300 400 0 0 {name=Mb2 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=ibp_s}
C {lab_pin.sym} 320 430 0 1 {name=l6 lab=IBN}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=IBN}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=VDD}
T {diode, 4x lmin like sources} 360 440 0 0 0.2 0.2 {}
C {pfet.sym} 600 400 0 0 {name=Mb3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 370 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l10 lab=mir_s}
C {lab_pin.sym} 580 400 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l12 lab=VDD}
T {replica of two series switches} 660 440 0 0 0.2 0.2 {}
C {pfet.sym} 900 400 0 0 {name=Mb4 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 920 370 0 1 {name=l13 lab=mir_s}
C {lab_pin.sym} 920 430 0 1 {name=l14 lab=VBN}
C {lab_pin.sym} 880 400 0 0 {name=l15 lab=IBN}
C {lab_pin.sym} 920 400 0 1 {name=l16 lab=VDD}
T {feeds nmos diode} 960 440 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=Mb5 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1220 370 0 1 {name=l17 lab=VBN}
C {lab_pin.sym} 1220 430 0 1 {name=l18 lab=ibn_s}
C {lab_pin.sym} 1180 400 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 1220 400 0 1 {name=l20 lab=VSS}
T {diode, 4x lmin like sinks} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=Mb6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 370 0 1 {name=l21 lab=ibn_s}
C {lab_pin.sym} 1520 430 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l24 lab=VSS}
T {replica of two series switches} 1560 440 0 0 0.2 0.2 {}
C {cap.sym} 1800 400 0 0 {name=Cb1 value="\{0.2p*cscale\}"}
C {lab_pin.sym} 1800 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1800 430 0 1 {name=l26 lab=IBN}
T {holds bias through switch kicks} 1860 440 0 0 0.2 0.2 {}
C {cap.sym} 2100 400 0 0 {name=Cb2 value="\{0.2p*cscale\}"}
C {lab_pin.sym} 2100 370 0 1 {name=l27 lab=VBN}
C {lab_pin.sym} 2100 430 0 1 {name=l28 lab=VSS}
T {holds bias through switch kicks} 2160 440 0 0 0.2 0.2 {}
C {pfet.sym} 0 660 0 0 {name=Ma1 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 690 0 1 {name=l30 lab=acq_p1}
C {lab_pin.sym} -20 660 0 0 {name=l31 lab=ACQ_OFF}
C {lab_pin.sym} 20 660 0 1 {name=l32 lab=VDD}
T {mode switch, few mV drop} 60 700 0 0 0.2 0.2 {}
C {pfet.sym} 300 660 0 0 {name=Ma2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 320 630 0 1 {name=l33 lab=acq_p1}
C {lab_pin.sym} 320 690 0 1 {name=l34 lab=acq_p2}
C {lab_pin.sym} 280 660 0 0 {name=l35 lab=UPB}
C {lab_pin.sym} 320 660 0 1 {name=l36 lab=VDD}
T {pulse switch, few mV drop} 360 700 0 0 0.2 0.2 {}
C {pfet.sym} 600 660 0 0 {name=Ma3 model=pmos_lvt l=80n nfin=32}
C {lab_pin.sym} 620 630 0 1 {name=l37 lab=acq_p2}
C {lab_pin.sym} 620 690 0 1 {name=l38 lab=VCTRL}
C {lab_pin.sym} 580 660 0 0 {name=l39 lab=IBN}
C {lab_pin.sym} 620 660 0 1 {name=l40 lab=VDD}
T {20 uA, 4x lmin for flatness} 660 700 0 0 0.2 0.2 {}
C {nfet.sym} 900 660 0 0 {name=Ma4 model=nmos_lvt l=80n nfin=32}
C {lab_pin.sym} 920 630 0 1 {name=l41 lab=VCTRL}
C {lab_pin.sym} 920 690 0 1 {name=l42 lab=acq_n2}
C {lab_pin.sym} 880 660 0 0 {name=l43 lab=VBN}
C {lab_pin.sym} 920 660 0 1 {name=l44 lab=VSS}
T {20 uA, 4x lmin for flatness} 960 700 0 0 0.2 0.2 {}
C {nfet.sym} 1200 660 0 0 {name=Ma5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 630 0 1 {name=l45 lab=acq_n2}
C {lab_pin.sym} 1220 690 0 1 {name=l46 lab=acq_n1}
C {lab_pin.sym} 1180 660 0 0 {name=l47 lab=DN}
C {lab_pin.sym} 1220 660 0 1 {name=l48 lab=VSS}
T {pulse switch, few mV drop} 1260 700 0 0 0.2 0.2 {}
C {nfet.sym} 1500 660 0 0 {name=Ma6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1520 630 0 1 {name=l49 lab=acq_n1}
C {lab_pin.sym} 1520 690 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l51 lab=ACQ_EN}
C {lab_pin.sym} 1520 660 0 1 {name=l52 lab=VSS}
T {mode switch, few mV drop} 1560 700 0 0 0.2 0.2 {}
C {pfet.sym} 1800 660 0 0 {name=Mt1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 630 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1820 690 0 1 {name=l54 lab=trk_pa1}
C {lab_pin.sym} 1780 660 0 0 {name=l55 lab=GAB}
C {lab_pin.sym} 1820 660 0 1 {name=l56 lab=VDD}
T {gain switch, 5 uA branch} 1860 700 0 0 0.2 0.2 {}
C {pfet.sym} 2100 660 0 0 {name=Mt3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 630 0 1 {name=l57 lab=trk_pa1}
C {lab_pin.sym} 2120 690 0 1 {name=l58 lab=trk_pa2}
C {lab_pin.sym} 2080 660 0 0 {name=l59 lab=PUSHB}
C {lab_pin.sym} 2120 660 0 1 {name=l60 lab=VDD}
T {pulse switch, 5 uA branch} 2160 700 0 0 0.2 0.2 {}
C {pfet.sym} 0 920 0 0 {name=Mt4 model=pmos_lvt l=80n nfin=8}
C {lab_pin.sym} 20 890 0 1 {name=l61 lab=trk_pa2}
C {lab_pin.sym} 20 950 0 1 {name=l62 lab=VC1}
C {lab_pin.sym} -20 920 0 0 {name=l63 lab=IBN}
C {lab_pin.sym} 20 920 0 1 {name=l64 lab=VDD}
T {5 uA, 4x lmin for flatness} 60 960 0 0 0.2 0.2 {}
C {pfet.sym} 300 920 0 0 {name=Mt5 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 890 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 320 950 0 1 {name=l66 lab=trk_pb1}
C {lab_pin.sym} 280 920 0 0 {name=l67 lab=G1B}
C {lab_pin.sym} 320 920 0 1 {name=l68 lab=VDD}
T {gain switch, 15 uA branch} 360 960 0 0 0.2 0.2 {}
C {pfet.sym} 600 920 0 0 {name=Mt6 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 890 0 1 {name=l69 lab=trk_pb1}
C {lab_pin.sym} 620 950 0 1 {name=l70 lab=trk_pb2}
C {lab_pin.sym} 580 920 0 0 {name=l71 lab=PUSHB}
C {lab_pin.sym} 620 920 0 1 {name=l72 lab=VDD}
T {pulse switch, 15 uA branch} 660 960 0 0 0.2 0.2 {}
C {pfet.sym} 900 920 0 0 {name=Mt7 model=pmos_lvt l=80n nfin=24}
C {lab_pin.sym} 920 890 0 1 {name=l73 lab=trk_pb2}
C {lab_pin.sym} 920 950 0 1 {name=l74 lab=VC1}
C {lab_pin.sym} 880 920 0 0 {name=l75 lab=IBN}
C {lab_pin.sym} 920 920 0 1 {name=l76 lab=VDD}
T {15 uA, 4x lmin for flatness} 960 960 0 0 0.2 0.2 {}
C {nfet.sym} 1200 920 0 0 {name=Mt8 model=nmos_lvt l=80n nfin=8}
C {lab_pin.sym} 1220 890 0 1 {name=l77 lab=VC1}
C {lab_pin.sym} 1220 950 0 1 {name=l78 lab=trk_na2}
C {lab_pin.sym} 1180 920 0 0 {name=l79 lab=VBN}
C {lab_pin.sym} 1220 920 0 1 {name=l80 lab=VSS}
T {5 uA, 4x lmin for flatness} 1260 960 0 0 0.2 0.2 {}
C {nfet.sym} 1500 920 0 0 {name=Mt9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 890 0 1 {name=l81 lab=trk_na2}
C {lab_pin.sym} 1520 950 0 1 {name=l82 lab=trk_na1}
C {lab_pin.sym} 1480 920 0 0 {name=l83 lab=PULL}
C {lab_pin.sym} 1520 920 0 1 {name=l84 lab=VSS}
T {pulse switch, 5 uA branch} 1560 960 0 0 0.2 0.2 {}
C {nfet.sym} 1800 920 0 0 {name=Mt10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 890 0 1 {name=l85 lab=trk_na1}
C {lab_pin.sym} 1820 950 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1780 920 0 0 {name=l87 lab=GA}
C {lab_pin.sym} 1820 920 0 1 {name=l88 lab=VSS}
T {gain switch, 5 uA branch} 1860 960 0 0 0.2 0.2 {}
C {nfet.sym} 2100 920 0 0 {name=Mt12 model=nmos_lvt l=80n nfin=24}
C {lab_pin.sym} 2120 890 0 1 {name=l89 lab=VC1}
C {lab_pin.sym} 2120 950 0 1 {name=l90 lab=trk_nb2}
C {lab_pin.sym} 2080 920 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 2120 920 0 1 {name=l92 lab=VSS}
T {15 uA, 4x lmin for flatness} 2160 960 0 0 0.2 0.2 {}
C {nfet.sym} 0 1180 0 0 {name=Mt13 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 1150 0 1 {name=l93 lab=trk_nb2}
C {lab_pin.sym} 20 1210 0 1 {name=l94 lab=trk_nb1}
C {lab_pin.sym} -20 1180 0 0 {name=l95 lab=PULL}
C {lab_pin.sym} 20 1180 0 1 {name=l96 lab=VSS}
T {pulse switch, 15 uA branch} 60 1220 0 0 0.2 0.2 {}
C {nfet.sym} 300 1180 0 0 {name=Mt14 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 320 1150 0 1 {name=l97 lab=trk_nb1}
C {lab_pin.sym} 320 1210 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 280 1180 0 0 {name=l99 lab=G1}
C {lab_pin.sym} 320 1180 0 1 {name=l100 lab=VSS}
T {gain switch, 15 uA branch} 360 1220 0 0 0.2 0.2 {}
C {nfet.sym} 600 1180 0 0 {name=Mp1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 1150 0 1 {name=l101 lab=VCTRL}
C {lab_pin.sym} 620 1210 0 1 {name=l102 lab=VMID}
C {lab_pin.sym} 580 1180 0 0 {name=l103 lab=PRESET}
C {lab_pin.sym} 620 1180 0 1 {name=l104 lab=VSS}
T {settles C1 in 40 ns} 660 1220 0 0 0.2 0.2 {}
C {nfet.sym} 900 1180 0 0 {name=Mp2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 920 1150 0 1 {name=l105 lab=VC1}
C {lab_pin.sym} 920 1210 0 1 {name=l106 lab=VMID}
C {lab_pin.sym} 880 1180 0 0 {name=l107 lab=PRESET}
C {lab_pin.sym} 920 1180 0 1 {name=l108 lab=VSS}
T {settles C1 in 40 ns} 960 1220 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1180 0 0 {name=Ml1pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1150 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1220 1210 0 1 {name=l110 lab=Ml1_x}
C {lab_pin.sym} 1180 1180 0 0 {name=l111 lab=CP_MODE}
C {lab_pin.sym} 1220 1180 0 1 {name=l112 lab=VDD}
T {static select, minimum size} 1260 1220 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1180 0 0 {name=Ml1pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1150 0 1 {name=l113 lab=Ml1_x}
C {lab_pin.sym} 1520 1210 0 1 {name=l114 lab=ACQ_EN}
C {lab_pin.sym} 1480 1180 0 0 {name=l115 lab=PRESET}
C {lab_pin.sym} 1520 1180 0 1 {name=l116 lab=VDD}
T {static select, minimum size} 1560 1220 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1180 0 0 {name=Ml1na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1150 0 1 {name=l117 lab=ACQ_EN}
C {lab_pin.sym} 1820 1210 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1780 1180 0 0 {name=l119 lab=CP_MODE}
C {lab_pin.sym} 1820 1180 0 1 {name=l120 lab=VSS}
T {static select, minimum size} 1860 1220 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1180 0 0 {name=Ml1nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1150 0 1 {name=l121 lab=ACQ_EN}
C {lab_pin.sym} 2120 1210 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 2080 1180 0 0 {name=l123 lab=PRESET}
C {lab_pin.sym} 2120 1180 0 1 {name=l124 lab=VSS}
T {static select, minimum size} 2160 1220 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=Ml5p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 20 1470 0 1 {name=l126 lab=ACQ_OFF}
C {lab_pin.sym} -20 1440 0 0 {name=l127 lab=ACQ_EN}
C {lab_pin.sym} 20 1440 0 1 {name=l128 lab=VDD}
T {minimum logic inverter} 60 1480 0 0 0.2 0.2 {}
C {nfet.sym} 300 1440 0 0 {name=Ml5n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1410 0 1 {name=l129 lab=ACQ_OFF}
C {lab_pin.sym} 320 1470 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 280 1440 0 0 {name=l131 lab=ACQ_EN}
C {lab_pin.sym} 320 1440 0 1 {name=l132 lab=VSS}
T {minimum logic inverter} 360 1480 0 0 0.2 0.2 {}
C {pfet.sym} 600 1440 0 0 {name=Ml7pa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1410 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 620 1470 0 1 {name=l134 lab=Ml7_x}
C {lab_pin.sym} 580 1440 0 0 {name=l135 lab=G0}
C {lab_pin.sym} 620 1440 0 1 {name=l136 lab=VDD}
T {static select, minimum size} 660 1480 0 0 0.2 0.2 {}
C {pfet.sym} 900 1440 0 0 {name=Ml7pb model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1410 0 1 {name=l137 lab=Ml7_x}
C {lab_pin.sym} 920 1470 0 1 {name=l138 lab=GAB}
C {lab_pin.sym} 880 1440 0 0 {name=l139 lab=G1}
C {lab_pin.sym} 920 1440 0 1 {name=l140 lab=VDD}
T {static select, minimum size} 960 1480 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1440 0 0 {name=Ml7na model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1410 0 1 {name=l141 lab=GAB}
C {lab_pin.sym} 1220 1470 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1180 1440 0 0 {name=l143 lab=G0}
C {lab_pin.sym} 1220 1440 0 1 {name=l144 lab=VSS}
T {static select, minimum size} 1260 1480 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1440 0 0 {name=Ml7nb model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1410 0 1 {name=l145 lab=GAB}
C {lab_pin.sym} 1520 1470 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1480 1440 0 0 {name=l147 lab=G1}
C {lab_pin.sym} 1520 1440 0 1 {name=l148 lab=VSS}
T {static select, minimum size} 1560 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1440 0 0 {name=Ml8p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1820 1410 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1820 1470 0 1 {name=l150 lab=GA}
C {lab_pin.sym} 1780 1440 0 0 {name=l151 lab=GAB}
C {lab_pin.sym} 1820 1440 0 1 {name=l152 lab=VDD}
T {minimum logic inverter} 1860 1480 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1440 0 0 {name=Ml8n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 1410 0 1 {name=l153 lab=GA}
C {lab_pin.sym} 2120 1470 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 2080 1440 0 0 {name=l155 lab=GAB}
C {lab_pin.sym} 2120 1440 0 1 {name=l156 lab=VSS}
T {minimum logic inverter} 2160 1480 0 0 0.2 0.2 {}
C {pfet.sym} 0 1700 0 0 {name=Ml9p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1670 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1730 0 1 {name=l158 lab=G1B}
C {lab_pin.sym} -20 1700 0 0 {name=l159 lab=G1}
C {lab_pin.sym} 20 1700 0 1 {name=l160 lab=VDD}
T {minimum logic inverter} 60 1740 0 0 0.2 0.2 {}
C {nfet.sym} 300 1700 0 0 {name=Ml9n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 1670 0 1 {name=l161 lab=G1B}
C {lab_pin.sym} 320 1730 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 280 1700 0 0 {name=l163 lab=G1}
C {lab_pin.sym} 320 1700 0 1 {name=l164 lab=VSS}
T {minimum logic inverter} 360 1740 0 0 0.2 0.2 {}
C {pfet.sym} 600 1700 0 0 {name=Ml11p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 1670 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 620 1730 0 1 {name=l166 lab=EARLYB}
C {lab_pin.sym} 580 1700 0 0 {name=l167 lab=EARLY}
C {lab_pin.sym} 620 1700 0 1 {name=l168 lab=VDD}
T {minimum logic inverter} 660 1740 0 0 0.2 0.2 {}
C {nfet.sym} 900 1700 0 0 {name=Ml11n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 1670 0 1 {name=l169 lab=EARLYB}
C {lab_pin.sym} 920 1730 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 880 1700 0 0 {name=l171 lab=EARLY}
C {lab_pin.sym} 920 1700 0 1 {name=l172 lab=VSS}
T {minimum logic inverter} 960 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1700 0 0 {name=Ml13pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1670 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 1220 1730 0 1 {name=l174 lab=TRKB}
C {lab_pin.sym} 1180 1700 0 0 {name=l175 lab=PB}
C {lab_pin.sym} 1220 1700 0 1 {name=l176 lab=VDD}
T {pulse path, 2 fins} 1260 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1500 1700 0 0 {name=Ml13pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1670 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1520 1730 0 1 {name=l178 lab=TRKB}
C {lab_pin.sym} 1480 1700 0 0 {name=l179 lab=CP_MODE}
C {lab_pin.sym} 1520 1700 0 1 {name=l180 lab=VDD}
T {pulse path, 2 fins} 1560 1740 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1700 0 0 {name=Ml13na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1670 0 1 {name=l181 lab=TRKB}
C {lab_pin.sym} 1820 1730 0 1 {name=l182 lab=Ml13_x}
C {lab_pin.sym} 1780 1700 0 0 {name=l183 lab=PB}
C {lab_pin.sym} 1820 1700 0 1 {name=l184 lab=VSS}
T {pulse path, 2 fins} 1860 1740 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1700 0 0 {name=Ml13nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1670 0 1 {name=l185 lab=Ml13_x}
C {lab_pin.sym} 2120 1730 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 2080 1700 0 0 {name=l187 lab=CP_MODE}
C {lab_pin.sym} 2120 1700 0 1 {name=l188 lab=VSS}
T {pulse path, 2 fins} 2160 1740 0 0 0.2 0.2 {}
C {pfet.sym} 0 1960 0 0 {name=Ml17p model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1930 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 20 1990 0 1 {name=l190 lab=TRK}
C {lab_pin.sym} -20 1960 0 0 {name=l191 lab=TRKB}
C {lab_pin.sym} 20 1960 0 1 {name=l192 lab=VDD}
T {sized for its load} 60 2000 0 0 0.2 0.2 {}
C {nfet.sym} 300 1960 0 0 {name=Ml17n model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 1930 0 1 {name=l193 lab=TRK}
C {lab_pin.sym} 320 1990 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 280 1960 0 0 {name=l195 lab=TRKB}
C {lab_pin.sym} 320 1960 0 1 {name=l196 lab=VSS}
T {sized for its load} 360 2000 0 0 0.2 0.2 {}
C {pfet.sym} 600 1960 0 0 {name=Ml19pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1930 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 620 1990 0 1 {name=l198 lab=PUSHB}
C {lab_pin.sym} 580 1960 0 0 {name=l199 lab=TRK}
C {lab_pin.sym} 620 1960 0 1 {name=l200 lab=VDD}
T {drives pulse switches} 660 2000 0 0 0.2 0.2 {}
C {pfet.sym} 900 1960 0 0 {name=Ml19pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1930 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 920 1990 0 1 {name=l202 lab=PUSHB}
C {lab_pin.sym} 880 1960 0 0 {name=l203 lab=EARLYB}
C {lab_pin.sym} 920 1960 0 1 {name=l204 lab=VDD}
T {drives pulse switches} 960 2000 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1960 0 0 {name=Ml19na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 1930 0 1 {name=l205 lab=PUSHB}
C {lab_pin.sym} 1220 1990 0 1 {name=l206 lab=Ml19_x}
C {lab_pin.sym} 1180 1960 0 0 {name=l207 lab=TRK}
C {lab_pin.sym} 1220 1960 0 1 {name=l208 lab=VSS}
T {drives pulse switches} 1260 2000 0 0 0.2 0.2 {}
C {nfet.sym} 1500 1960 0 0 {name=Ml19nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1930 0 1 {name=l209 lab=Ml19_x}
C {lab_pin.sym} 1520 1990 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1480 1960 0 0 {name=l211 lab=EARLYB}
C {lab_pin.sym} 1520 1960 0 1 {name=l212 lab=VSS}
T {drives pulse switches} 1560 2000 0 0 0.2 0.2 {}
C {pfet.sym} 1800 1960 0 0 {name=Ml23pa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 1930 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1820 1990 0 1 {name=l214 lab=Ml23_x}
C {lab_pin.sym} 1780 1960 0 0 {name=l215 lab=TRKB}
C {lab_pin.sym} 1820 1960 0 1 {name=l216 lab=VDD}
T {drives pulse switches} 1860 2000 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1960 0 0 {name=Ml23pb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 1930 0 1 {name=l217 lab=Ml23_x}
C {lab_pin.sym} 2120 1990 0 1 {name=l218 lab=PULL}
C {lab_pin.sym} 2080 1960 0 0 {name=l219 lab=EARLYB}
C {lab_pin.sym} 2120 1960 0 1 {name=l220 lab=VDD}
T {drives pulse switches} 2160 2000 0 0 0.2 0.2 {}
C {nfet.sym} 0 2220 0 0 {name=Ml23na model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2190 0 1 {name=l221 lab=PULL}
C {lab_pin.sym} 20 2250 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} -20 2220 0 0 {name=l223 lab=TRKB}
C {lab_pin.sym} 20 2220 0 1 {name=l224 lab=VSS}
T {drives pulse switches} 60 2260 0 0 0.2 0.2 {}
C {nfet.sym} 300 2220 0 0 {name=Ml23nb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 2190 0 1 {name=l225 lab=PULL}
C {lab_pin.sym} 320 2250 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 280 2220 0 0 {name=l227 lab=EARLYB}
C {lab_pin.sym} 320 2220 0 1 {name=l228 lab=VSS}
T {drives pulse switches} 360 2260 0 0 0.2 0.2 {}
C {nfet.sym} 600 2220 0 0 {name=Mh1 model=nmos_lvt l=80n nfin=4}
C {lab_pin.sym} 620 2190 0 1 {name=l229 lab=hi_tail}
C {lab_pin.sym} 620 2250 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 580 2220 0 0 {name=l231 lab=VBN}
C {lab_pin.sym} 620 2220 0 1 {name=l232 lab=VSS}
T {2.5 uA tail} 660 2260 0 0 0.2 0.2 {}
C {nfet.sym} 900 2220 0 0 {name=Mh10 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 2190 0 1 {name=l233 lab=hi_a}
C {lab_pin.sym} 920 2250 0 1 {name=l234 lab=hi_tail}
C {lab_pin.sym} 880 2220 0 0 {name=l235 lab=VCTRL}
C {lab_pin.sym} 920 2220 0 1 {name=l236 lab=VSS}
T {one of 12 for offset} 960 2260 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2220 0 0 {name=Mh11 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 2190 0 1 {name=l237 lab=hi_a}
C {lab_pin.sym} 1220 2250 0 1 {name=l238 lab=hi_tail}
C {lab_pin.sym} 1180 2220 0 0 {name=l239 lab=VCTRL}
C {lab_pin.sym} 1220 2220 0 1 {name=l240 lab=VSS}
T {one of 12 for offset} 1260 2260 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2220 0 0 {name=Mh12 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 2190 0 1 {name=l241 lab=hi_a}
C {lab_pin.sym} 1520 2250 0 1 {name=l242 lab=hi_tail}
C {lab_pin.sym} 1480 2220 0 0 {name=l243 lab=VCTRL}
C {lab_pin.sym} 1520 2220 0 1 {name=l244 lab=VSS}
T {one of 12 for offset} 1560 2260 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2220 0 0 {name=Mh13 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 2190 0 1 {name=l245 lab=hi_a}
C {lab_pin.sym} 1820 2250 0 1 {name=l246 lab=hi_tail}
C {lab_pin.sym} 1780 2220 0 0 {name=l247 lab=VCTRL}
C {lab_pin.sym} 1820 2220 0 1 {name=l248 lab=VSS}
T {one of 12 for offset} 1860 2260 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2220 0 0 {name=Mh14 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 2190 0 1 {name=l249 lab=hi_a}
C {lab_pin.sym} 2120 2250 0 1 {name=l250 lab=hi_tail}
C {lab_pin.sym} 2080 2220 0 0 {name=l251 lab=VCTRL}
C {lab_pin.sym} 2120 2220 0 1 {name=l252 lab=VSS}
T {one of 12 for offset} 2160 2260 0 0 0.2 0.2 {}
C {nfet.sym} 0 2480 0 0 {name=Mh15 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2450 0 1 {name=l253 lab=hi_a}
C {lab_pin.sym} 20 2510 0 1 {name=l254 lab=hi_tail}
C {lab_pin.sym} -20 2480 0 0 {name=l255 lab=VCTRL}
C {lab_pin.sym} 20 2480 0 1 {name=l256 lab=VSS}
T {one of 12 for offset} 60 2520 0 0 0.2 0.2 {}
C {nfet.sym} 300 2480 0 0 {name=Mh16 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 2450 0 1 {name=l257 lab=hi_a}
C {lab_pin.sym} 320 2510 0 1 {name=l258 lab=hi_tail}
C {lab_pin.sym} 280 2480 0 0 {name=l259 lab=VCTRL}
C {lab_pin.sym} 320 2480 0 1 {name=l260 lab=VSS}
T {one of 12 for offset} 360 2520 0 0 0.2 0.2 {}
C {nfet.sym} 600 2480 0 0 {name=Mh17 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 2450 0 1 {name=l261 lab=hi_a}
C {lab_pin.sym} 620 2510 0 1 {name=l262 lab=hi_tail}
C {lab_pin.sym} 580 2480 0 0 {name=l263 lab=VCTRL}
C {lab_pin.sym} 620 2480 0 1 {name=l264 lab=VSS}
T {one of 12 for offset} 660 2520 0 0 0.2 0.2 {}
C {nfet.sym} 900 2480 0 0 {name=Mh18 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 2450 0 1 {name=l265 lab=hi_a}
C {lab_pin.sym} 920 2510 0 1 {name=l266 lab=hi_tail}
C {lab_pin.sym} 880 2480 0 0 {name=l267 lab=VCTRL}
C {lab_pin.sym} 920 2480 0 1 {name=l268 lab=VSS}
T {one of 12 for offset} 960 2520 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2480 0 0 {name=Mh19 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 2450 0 1 {name=l269 lab=hi_a}
C {lab_pin.sym} 1220 2510 0 1 {name=l270 lab=hi_tail}
C {lab_pin.sym} 1180 2480 0 0 {name=l271 lab=VCTRL}
C {lab_pin.sym} 1220 2480 0 1 {name=l272 lab=VSS}
T {one of 12 for offset} 1260 2520 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2480 0 0 {name=Mh20 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 2450 0 1 {name=l273 lab=hi_a}
C {lab_pin.sym} 1520 2510 0 1 {name=l274 lab=hi_tail}
C {lab_pin.sym} 1480 2480 0 0 {name=l275 lab=VCTRL}
C {lab_pin.sym} 1520 2480 0 1 {name=l276 lab=VSS}
T {one of 12 for offset} 1560 2520 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2480 0 0 {name=Mh21 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 2450 0 1 {name=l277 lab=hi_a}
C {lab_pin.sym} 1820 2510 0 1 {name=l278 lab=hi_tail}
C {lab_pin.sym} 1780 2480 0 0 {name=l279 lab=VCTRL}
C {lab_pin.sym} 1820 2480 0 1 {name=l280 lab=VSS}
T {one of 12 for offset} 1860 2520 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2480 0 0 {name=Mh30 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 2450 0 1 {name=l281 lab=hi_b}
C {lab_pin.sym} 2120 2510 0 1 {name=l282 lab=hi_tail}
C {lab_pin.sym} 2080 2480 0 0 {name=l283 lab=VTH_HI}
C {lab_pin.sym} 2120 2480 0 1 {name=l284 lab=VSS}
T {one of 12 for offset} 2160 2520 0 0 0.2 0.2 {}
C {nfet.sym} 0 2740 0 0 {name=Mh31 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2710 0 1 {name=l285 lab=hi_b}
C {lab_pin.sym} 20 2770 0 1 {name=l286 lab=hi_tail}
C {lab_pin.sym} -20 2740 0 0 {name=l287 lab=VTH_HI}
C {lab_pin.sym} 20 2740 0 1 {name=l288 lab=VSS}
T {one of 12 for offset} 60 2780 0 0 0.2 0.2 {}
C {nfet.sym} 300 2740 0 0 {name=Mh32 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 2710 0 1 {name=l289 lab=hi_b}
C {lab_pin.sym} 320 2770 0 1 {name=l290 lab=hi_tail}
C {lab_pin.sym} 280 2740 0 0 {name=l291 lab=VTH_HI}
C {lab_pin.sym} 320 2740 0 1 {name=l292 lab=VSS}
T {one of 12 for offset} 360 2780 0 0 0.2 0.2 {}
C {nfet.sym} 600 2740 0 0 {name=Mh33 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 2710 0 1 {name=l293 lab=hi_b}
C {lab_pin.sym} 620 2770 0 1 {name=l294 lab=hi_tail}
C {lab_pin.sym} 580 2740 0 0 {name=l295 lab=VTH_HI}
C {lab_pin.sym} 620 2740 0 1 {name=l296 lab=VSS}
T {one of 12 for offset} 660 2780 0 0 0.2 0.2 {}
C {nfet.sym} 900 2740 0 0 {name=Mh34 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 2710 0 1 {name=l297 lab=hi_b}
C {lab_pin.sym} 920 2770 0 1 {name=l298 lab=hi_tail}
C {lab_pin.sym} 880 2740 0 0 {name=l299 lab=VTH_HI}
C {lab_pin.sym} 920 2740 0 1 {name=l300 lab=VSS}
T {one of 12 for offset} 960 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1200 2740 0 0 {name=Mh35 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 2710 0 1 {name=l301 lab=hi_b}
C {lab_pin.sym} 1220 2770 0 1 {name=l302 lab=hi_tail}
C {lab_pin.sym} 1180 2740 0 0 {name=l303 lab=VTH_HI}
C {lab_pin.sym} 1220 2740 0 1 {name=l304 lab=VSS}
T {one of 12 for offset} 1260 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1500 2740 0 0 {name=Mh36 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 2710 0 1 {name=l305 lab=hi_b}
C {lab_pin.sym} 1520 2770 0 1 {name=l306 lab=hi_tail}
C {lab_pin.sym} 1480 2740 0 0 {name=l307 lab=VTH_HI}
C {lab_pin.sym} 1520 2740 0 1 {name=l308 lab=VSS}
T {one of 12 for offset} 1560 2780 0 0 0.2 0.2 {}
C {nfet.sym} 1800 2740 0 0 {name=Mh37 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 2710 0 1 {name=l309 lab=hi_b}
C {lab_pin.sym} 1820 2770 0 1 {name=l310 lab=hi_tail}
C {lab_pin.sym} 1780 2740 0 0 {name=l311 lab=VTH_HI}
C {lab_pin.sym} 1820 2740 0 1 {name=l312 lab=VSS}
T {one of 12 for offset} 1860 2780 0 0 0.2 0.2 {}
C {nfet.sym} 2100 2740 0 0 {name=Mh38 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 2710 0 1 {name=l313 lab=hi_b}
C {lab_pin.sym} 2120 2770 0 1 {name=l314 lab=hi_tail}
C {lab_pin.sym} 2080 2740 0 0 {name=l315 lab=VTH_HI}
C {lab_pin.sym} 2120 2740 0 1 {name=l316 lab=VSS}
T {one of 12 for offset} 2160 2780 0 0 0.2 0.2 {}
C {nfet.sym} 0 3000 0 0 {name=Mh39 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 2970 0 1 {name=l317 lab=hi_b}
C {lab_pin.sym} 20 3030 0 1 {name=l318 lab=hi_tail}
C {lab_pin.sym} -20 3000 0 0 {name=l319 lab=VTH_HI}
C {lab_pin.sym} 20 3000 0 1 {name=l320 lab=VSS}
T {one of 12 for offset} 60 3040 0 0 0.2 0.2 {}
C {nfet.sym} 300 3000 0 0 {name=Mh40 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 2970 0 1 {name=l321 lab=hi_b}
C {lab_pin.sym} 320 3030 0 1 {name=l322 lab=hi_tail}
C {lab_pin.sym} 280 3000 0 0 {name=l323 lab=VTH_HI}
C {lab_pin.sym} 320 3000 0 1 {name=l324 lab=VSS}
T {one of 12 for offset} 360 3040 0 0 0.2 0.2 {}
C {nfet.sym} 600 3000 0 0 {name=Mh41 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 2970 0 1 {name=l325 lab=hi_b}
C {lab_pin.sym} 620 3030 0 1 {name=l326 lab=hi_tail}
C {lab_pin.sym} 580 3000 0 0 {name=l327 lab=VTH_HI}
C {lab_pin.sym} 620 3000 0 1 {name=l328 lab=VSS}
T {one of 12 for offset} 660 3040 0 0 0.2 0.2 {}
C {res.sym} 900 3000 0 0 {name=Rh1 value="\{150k*rscale\}"}
C {lab_pin.sym} 900 2970 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 900 3030 0 1 {name=l330 lab=hi_a}
T {load without mismatch} 960 3040 0 0 0.2 0.2 {}
C {res.sym} 1200 3000 0 0 {name=Rh2 value="\{150k*rscale\}"}
C {lab_pin.sym} 1200 2970 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 1200 3030 0 1 {name=l332 lab=hi_b}
T {load without mismatch} 1260 3040 0 0 0.2 0.2 {}
C {nfet.sym} 1500 3000 0 0 {name=Mh2 model=nmos_lvt l=80n nfin=2}
C {lab_pin.sym} 1520 2970 0 1 {name=l333 lab=hi_t2}
C {lab_pin.sym} 1520 3030 0 1 {name=l334 lab=VSS}
C {lab_pin.sym} 1480 3000 0 0 {name=l335 lab=VBN}
C {lab_pin.sym} 1520 3000 0 1 {name=l336 lab=VSS}
T {1.25 uA tail} 1560 3040 0 0 0.2 0.2 {}
C {nfet.sym} 1800 3000 0 0 {name=Mh3 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1820 2970 0 1 {name=l337 lab=hi_m}
C {lab_pin.sym} 1820 3030 0 1 {name=l338 lab=hi_t2}
C {lab_pin.sym} 1780 3000 0 0 {name=l339 lab=hi_a}
C {lab_pin.sym} 1820 3000 0 1 {name=l340 lab=VSS}
T {second stage, 2x lmin} 1860 3040 0 0 0.2 0.2 {}
C {nfet.sym} 2100 3000 0 0 {name=Mh4 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2120 2970 0 1 {name=l341 lab=hi_o}
C {lab_pin.sym} 2120 3030 0 1 {name=l342 lab=hi_t2}
C {lab_pin.sym} 2080 3000 0 0 {name=l343 lab=hi_b}
C {lab_pin.sym} 2120 3000 0 1 {name=l344 lab=VSS}
T {second stage, 2x lmin} 2160 3040 0 0 0.2 0.2 {}
C {pfet.sym} 0 3260 0 0 {name=Mh5 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 3230 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 20 3290 0 1 {name=l346 lab=hi_m}
C {lab_pin.sym} -20 3260 0 0 {name=l347 lab=hi_m}
C {lab_pin.sym} 20 3260 0 1 {name=l348 lab=VDD}
T {mirror load, 2x lmin} 60 3300 0 0 0.2 0.2 {}
C {pfet.sym} 300 3260 0 0 {name=Mh6 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 320 3230 0 1 {name=l349 lab=VDD}
C {lab_pin.sym} 320 3290 0 1 {name=l350 lab=hi_o}
C {lab_pin.sym} 280 3260 0 0 {name=l351 lab=hi_m}
C {lab_pin.sym} 320 3260 0 1 {name=l352 lab=VDD}
T {mirror load, 2x lmin} 360 3300 0 0 0.2 0.2 {}
C {pfet.sym} 600 3260 0 0 {name=Mh7p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 3230 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 620 3290 0 1 {name=l354 lab=VC_HI}
C {lab_pin.sym} 580 3260 0 0 {name=l355 lab=hi_o}
C {lab_pin.sym} 620 3260 0 1 {name=l356 lab=VDD}
T {minimum logic inverter} 660 3300 0 0 0.2 0.2 {}
C {nfet.sym} 900 3260 0 0 {name=Mh7n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 3230 0 1 {name=l357 lab=VC_HI}
C {lab_pin.sym} 920 3290 0 1 {name=l358 lab=VSS}
C {lab_pin.sym} 880 3260 0 0 {name=l359 lab=hi_o}
C {lab_pin.sym} 920 3260 0 1 {name=l360 lab=VSS}
T {minimum logic inverter} 960 3300 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3260 0 0 {name=Mo1 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1220 3230 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 1220 3290 0 1 {name=l362 lab=lo_tail}
C {lab_pin.sym} 1180 3260 0 0 {name=l363 lab=IBN}
C {lab_pin.sym} 1220 3260 0 1 {name=l364 lab=VDD}
T {2.5 uA tail} 1260 3300 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3260 0 0 {name=Mo10 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 3230 0 1 {name=l365 lab=lo_tail}
C {lab_pin.sym} 1520 3290 0 1 {name=l366 lab=lo_a}
C {lab_pin.sym} 1480 3260 0 0 {name=l367 lab=VCTRL}
C {lab_pin.sym} 1520 3260 0 1 {name=l368 lab=VDD}
T {one of 12 for offset} 1560 3300 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3260 0 0 {name=Mo11 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 3230 0 1 {name=l369 lab=lo_tail}
C {lab_pin.sym} 1820 3290 0 1 {name=l370 lab=lo_a}
C {lab_pin.sym} 1780 3260 0 0 {name=l371 lab=VCTRL}
C {lab_pin.sym} 1820 3260 0 1 {name=l372 lab=VDD}
T {one of 12 for offset} 1860 3300 0 0 0.2 0.2 {}
C {pfet.sym} 2100 3260 0 0 {name=Mo12 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 3230 0 1 {name=l373 lab=lo_tail}
C {lab_pin.sym} 2120 3290 0 1 {name=l374 lab=lo_a}
C {lab_pin.sym} 2080 3260 0 0 {name=l375 lab=VCTRL}
C {lab_pin.sym} 2120 3260 0 1 {name=l376 lab=VDD}
T {one of 12 for offset} 2160 3300 0 0 0.2 0.2 {}
C {pfet.sym} 0 3520 0 0 {name=Mo13 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 3490 0 1 {name=l377 lab=lo_tail}
C {lab_pin.sym} 20 3550 0 1 {name=l378 lab=lo_a}
C {lab_pin.sym} -20 3520 0 0 {name=l379 lab=VCTRL}
C {lab_pin.sym} 20 3520 0 1 {name=l380 lab=VDD}
T {one of 12 for offset} 60 3560 0 0 0.2 0.2 {}
C {pfet.sym} 300 3520 0 0 {name=Mo14 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 3490 0 1 {name=l381 lab=lo_tail}
C {lab_pin.sym} 320 3550 0 1 {name=l382 lab=lo_a}
C {lab_pin.sym} 280 3520 0 0 {name=l383 lab=VCTRL}
C {lab_pin.sym} 320 3520 0 1 {name=l384 lab=VDD}
T {one of 12 for offset} 360 3560 0 0 0.2 0.2 {}
C {pfet.sym} 600 3520 0 0 {name=Mo15 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 3490 0 1 {name=l385 lab=lo_tail}
C {lab_pin.sym} 620 3550 0 1 {name=l386 lab=lo_a}
C {lab_pin.sym} 580 3520 0 0 {name=l387 lab=VCTRL}
C {lab_pin.sym} 620 3520 0 1 {name=l388 lab=VDD}
T {one of 12 for offset} 660 3560 0 0 0.2 0.2 {}
C {pfet.sym} 900 3520 0 0 {name=Mo16 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 3490 0 1 {name=l389 lab=lo_tail}
C {lab_pin.sym} 920 3550 0 1 {name=l390 lab=lo_a}
C {lab_pin.sym} 880 3520 0 0 {name=l391 lab=VCTRL}
C {lab_pin.sym} 920 3520 0 1 {name=l392 lab=VDD}
T {one of 12 for offset} 960 3560 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3520 0 0 {name=Mo17 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 3490 0 1 {name=l393 lab=lo_tail}
C {lab_pin.sym} 1220 3550 0 1 {name=l394 lab=lo_a}
C {lab_pin.sym} 1180 3520 0 0 {name=l395 lab=VCTRL}
C {lab_pin.sym} 1220 3520 0 1 {name=l396 lab=VDD}
T {one of 12 for offset} 1260 3560 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3520 0 0 {name=Mo18 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 3490 0 1 {name=l397 lab=lo_tail}
C {lab_pin.sym} 1520 3550 0 1 {name=l398 lab=lo_a}
C {lab_pin.sym} 1480 3520 0 0 {name=l399 lab=VCTRL}
C {lab_pin.sym} 1520 3520 0 1 {name=l400 lab=VDD}
T {one of 12 for offset} 1560 3560 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3520 0 0 {name=Mo19 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 3490 0 1 {name=l401 lab=lo_tail}
C {lab_pin.sym} 1820 3550 0 1 {name=l402 lab=lo_a}
C {lab_pin.sym} 1780 3520 0 0 {name=l403 lab=VCTRL}
C {lab_pin.sym} 1820 3520 0 1 {name=l404 lab=VDD}
T {one of 12 for offset} 1860 3560 0 0 0.2 0.2 {}
C {pfet.sym} 2100 3520 0 0 {name=Mo20 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 3490 0 1 {name=l405 lab=lo_tail}
C {lab_pin.sym} 2120 3550 0 1 {name=l406 lab=lo_a}
C {lab_pin.sym} 2080 3520 0 0 {name=l407 lab=VCTRL}
C {lab_pin.sym} 2120 3520 0 1 {name=l408 lab=VDD}
T {one of 12 for offset} 2160 3560 0 0 0.2 0.2 {}
C {pfet.sym} 0 3780 0 0 {name=Mo21 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 3750 0 1 {name=l409 lab=lo_tail}
C {lab_pin.sym} 20 3810 0 1 {name=l410 lab=lo_a}
C {lab_pin.sym} -20 3780 0 0 {name=l411 lab=VCTRL}
C {lab_pin.sym} 20 3780 0 1 {name=l412 lab=VDD}
T {one of 12 for offset} 60 3820 0 0 0.2 0.2 {}
C {pfet.sym} 300 3780 0 0 {name=Mo30 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 3750 0 1 {name=l413 lab=lo_tail}
C {lab_pin.sym} 320 3810 0 1 {name=l414 lab=lo_b}
C {lab_pin.sym} 280 3780 0 0 {name=l415 lab=VTH_LO}
C {lab_pin.sym} 320 3780 0 1 {name=l416 lab=VDD}
T {one of 12 for offset} 360 3820 0 0 0.2 0.2 {}
C {pfet.sym} 600 3780 0 0 {name=Mo31 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 3750 0 1 {name=l417 lab=lo_tail}
C {lab_pin.sym} 620 3810 0 1 {name=l418 lab=lo_b}
C {lab_pin.sym} 580 3780 0 0 {name=l419 lab=VTH_LO}
C {lab_pin.sym} 620 3780 0 1 {name=l420 lab=VDD}
T {one of 12 for offset} 660 3820 0 0 0.2 0.2 {}
C {pfet.sym} 900 3780 0 0 {name=Mo32 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 3750 0 1 {name=l421 lab=lo_tail}
C {lab_pin.sym} 920 3810 0 1 {name=l422 lab=lo_b}
C {lab_pin.sym} 880 3780 0 0 {name=l423 lab=VTH_LO}
C {lab_pin.sym} 920 3780 0 1 {name=l424 lab=VDD}
T {one of 12 for offset} 960 3820 0 0 0.2 0.2 {}
C {pfet.sym} 1200 3780 0 0 {name=Mo33 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 3750 0 1 {name=l425 lab=lo_tail}
C {lab_pin.sym} 1220 3810 0 1 {name=l426 lab=lo_b}
C {lab_pin.sym} 1180 3780 0 0 {name=l427 lab=VTH_LO}
C {lab_pin.sym} 1220 3780 0 1 {name=l428 lab=VDD}
T {one of 12 for offset} 1260 3820 0 0 0.2 0.2 {}
C {pfet.sym} 1500 3780 0 0 {name=Mo34 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1520 3750 0 1 {name=l429 lab=lo_tail}
C {lab_pin.sym} 1520 3810 0 1 {name=l430 lab=lo_b}
C {lab_pin.sym} 1480 3780 0 0 {name=l431 lab=VTH_LO}
C {lab_pin.sym} 1520 3780 0 1 {name=l432 lab=VDD}
T {one of 12 for offset} 1560 3820 0 0 0.2 0.2 {}
C {pfet.sym} 1800 3780 0 0 {name=Mo35 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1820 3750 0 1 {name=l433 lab=lo_tail}
C {lab_pin.sym} 1820 3810 0 1 {name=l434 lab=lo_b}
C {lab_pin.sym} 1780 3780 0 0 {name=l435 lab=VTH_LO}
C {lab_pin.sym} 1820 3780 0 1 {name=l436 lab=VDD}
T {one of 12 for offset} 1860 3820 0 0 0.2 0.2 {}
C {pfet.sym} 2100 3780 0 0 {name=Mo36 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2120 3750 0 1 {name=l437 lab=lo_tail}
C {lab_pin.sym} 2120 3810 0 1 {name=l438 lab=lo_b}
C {lab_pin.sym} 2080 3780 0 0 {name=l439 lab=VTH_LO}
C {lab_pin.sym} 2120 3780 0 1 {name=l440 lab=VDD}
T {one of 12 for offset} 2160 3820 0 0 0.2 0.2 {}
C {pfet.sym} 0 4040 0 0 {name=Mo37 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 4010 0 1 {name=l441 lab=lo_tail}
C {lab_pin.sym} 20 4070 0 1 {name=l442 lab=lo_b}
C {lab_pin.sym} -20 4040 0 0 {name=l443 lab=VTH_LO}
C {lab_pin.sym} 20 4040 0 1 {name=l444 lab=VDD}
T {one of 12 for offset} 60 4080 0 0 0.2 0.2 {}
C {pfet.sym} 300 4040 0 0 {name=Mo38 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 4010 0 1 {name=l445 lab=lo_tail}
C {lab_pin.sym} 320 4070 0 1 {name=l446 lab=lo_b}
C {lab_pin.sym} 280 4040 0 0 {name=l447 lab=VTH_LO}
C {lab_pin.sym} 320 4040 0 1 {name=l448 lab=VDD}
T {one of 12 for offset} 360 4080 0 0 0.2 0.2 {}
C {pfet.sym} 600 4040 0 0 {name=Mo39 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 620 4010 0 1 {name=l449 lab=lo_tail}
C {lab_pin.sym} 620 4070 0 1 {name=l450 lab=lo_b}
C {lab_pin.sym} 580 4040 0 0 {name=l451 lab=VTH_LO}
C {lab_pin.sym} 620 4040 0 1 {name=l452 lab=VDD}
T {one of 12 for offset} 660 4080 0 0 0.2 0.2 {}
C {pfet.sym} 900 4040 0 0 {name=Mo40 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 4010 0 1 {name=l453 lab=lo_tail}
C {lab_pin.sym} 920 4070 0 1 {name=l454 lab=lo_b}
C {lab_pin.sym} 880 4040 0 0 {name=l455 lab=VTH_LO}
C {lab_pin.sym} 920 4040 0 1 {name=l456 lab=VDD}
T {one of 12 for offset} 960 4080 0 0 0.2 0.2 {}
C {pfet.sym} 1200 4040 0 0 {name=Mo41 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 4010 0 1 {name=l457 lab=lo_tail}
C {lab_pin.sym} 1220 4070 0 1 {name=l458 lab=lo_b}
C {lab_pin.sym} 1180 4040 0 0 {name=l459 lab=VTH_LO}
C {lab_pin.sym} 1220 4040 0 1 {name=l460 lab=VDD}
T {one of 12 for offset} 1260 4080 0 0 0.2 0.2 {}
C {res.sym} 1500 4040 0 0 {name=Ro1 value="\{150k*rscale\}"}
C {lab_pin.sym} 1500 4010 0 1 {name=l461 lab=lo_a}
C {lab_pin.sym} 1500 4070 0 1 {name=l462 lab=VSS}
T {load without mismatch} 1560 4080 0 0 0.2 0.2 {}
C {res.sym} 1800 4040 0 0 {name=Ro2 value="\{150k*rscale\}"}
C {lab_pin.sym} 1800 4010 0 1 {name=l463 lab=lo_b}
C {lab_pin.sym} 1800 4070 0 1 {name=l464 lab=VSS}
T {load without mismatch} 1860 4080 0 0 0.2 0.2 {}
C {pfet.sym} 2100 4040 0 0 {name=Mo2 model=pmos_lvt l=80n nfin=2}
C {lab_pin.sym} 2120 4010 0 1 {name=l465 lab=VDD}
C {lab_pin.sym} 2120 4070 0 1 {name=l466 lab=lo_t2}
C {lab_pin.sym} 2080 4040 0 0 {name=l467 lab=IBN}
C {lab_pin.sym} 2120 4040 0 1 {name=l468 lab=VDD}
T {1.25 uA tail} 2160 4080 0 0 0.2 0.2 {}
C {pfet.sym} 0 4300 0 0 {name=Mo3 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 4270 0 1 {name=l469 lab=lo_t2}
C {lab_pin.sym} 20 4330 0 1 {name=l470 lab=lo_o}
C {lab_pin.sym} -20 4300 0 0 {name=l471 lab=lo_a}
C {lab_pin.sym} 20 4300 0 1 {name=l472 lab=VDD}
T {second stage, 2x lmin} 60 4340 0 0 0.2 0.2 {}
C {pfet.sym} 300 4300 0 0 {name=Mo4 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 320 4270 0 1 {name=l473 lab=lo_t2}
C {lab_pin.sym} 320 4330 0 1 {name=l474 lab=lo_m}
C {lab_pin.sym} 280 4300 0 0 {name=l475 lab=lo_b}
C {lab_pin.sym} 320 4300 0 1 {name=l476 lab=VDD}
T {second stage, 2x lmin} 360 4340 0 0 0.2 0.2 {}
C {nfet.sym} 600 4300 0 0 {name=Mo5 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 4270 0 1 {name=l477 lab=lo_m}
C {lab_pin.sym} 620 4330 0 1 {name=l478 lab=VSS}
C {lab_pin.sym} 580 4300 0 0 {name=l479 lab=lo_m}
C {lab_pin.sym} 620 4300 0 1 {name=l480 lab=VSS}
T {mirror load, 2x lmin} 660 4340 0 0 0.2 0.2 {}
C {nfet.sym} 900 4300 0 0 {name=Mo6 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 920 4270 0 1 {name=l481 lab=lo_o}
C {lab_pin.sym} 920 4330 0 1 {name=l482 lab=VSS}
C {lab_pin.sym} 880 4300 0 0 {name=l483 lab=lo_m}
C {lab_pin.sym} 920 4300 0 1 {name=l484 lab=VSS}
T {mirror load, 2x lmin} 960 4340 0 0 0.2 0.2 {}
C {pfet.sym} 1200 4300 0 0 {name=Mo7p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 4270 0 1 {name=l485 lab=VDD}
C {lab_pin.sym} 1220 4330 0 1 {name=l486 lab=VC_LO}
C {lab_pin.sym} 1180 4300 0 0 {name=l487 lab=lo_o}
C {lab_pin.sym} 1220 4300 0 1 {name=l488 lab=VDD}
T {minimum logic inverter} 1260 4340 0 0 0.2 0.2 {}
C {nfet.sym} 1500 4300 0 0 {name=Mo7n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 4270 0 1 {name=l489 lab=VC_LO}
C {lab_pin.sym} 1520 4330 0 1 {name=l490 lab=VSS}
C {lab_pin.sym} 1480 4300 0 0 {name=l491 lab=lo_o}
C {lab_pin.sym} 1520 4300 0 1 {name=l492 lab=VSS}
T {minimum logic inverter} 1560 4340 0 0 0.2 0.2 {}
C {cap.sym} 1800 4300 0 0 {name=Cw1 value="\{cwire\}"}
C {lab_pin.sym} 1800 4270 0 1 {name=l493 lab=ACQ_EN}
C {lab_pin.sym} 1800 4330 0 1 {name=l494 lab=VSS}
C {cap.sym} 2100 4300 0 0 {name=Cw2 value="\{cwire\}"}
C {lab_pin.sym} 2100 4270 0 1 {name=l495 lab=ACQ_OFF}
C {lab_pin.sym} 2100 4330 0 1 {name=l496 lab=VSS}
C {cap.sym} 0 4560 0 0 {name=Cw3 value="\{cwire\}"}
C {lab_pin.sym} 0 4530 0 1 {name=l497 lab=EARLYB}
C {lab_pin.sym} 0 4590 0 1 {name=l498 lab=VSS}
C {cap.sym} 300 4560 0 0 {name=Cw4 value="\{cwire\}"}
C {lab_pin.sym} 300 4530 0 1 {name=l499 lab=G1B}
C {lab_pin.sym} 300 4590 0 1 {name=l500 lab=VSS}
C {cap.sym} 600 4560 0 0 {name=Cw5 value="\{cwire\}"}
C {lab_pin.sym} 600 4530 0 1 {name=l501 lab=GA}
C {lab_pin.sym} 600 4590 0 1 {name=l502 lab=VSS}
C {cap.sym} 900 4560 0 0 {name=Cw6 value="\{cwire\}"}
C {lab_pin.sym} 900 4530 0 1 {name=l503 lab=GAB}
C {lab_pin.sym} 900 4590 0 1 {name=l504 lab=VSS}
C {cap.sym} 1200 4560 0 0 {name=Cw7 value="\{cwire\}"}
C {lab_pin.sym} 1200 4530 0 1 {name=l505 lab=IBN}
C {lab_pin.sym} 1200 4590 0 1 {name=l506 lab=VSS}
C {cap.sym} 1500 4560 0 0 {name=Cw8 value="\{cwire\}"}
C {lab_pin.sym} 1500 4530 0 1 {name=l507 lab=Ml13_x}
C {lab_pin.sym} 1500 4590 0 1 {name=l508 lab=VSS}
C {cap.sym} 1800 4560 0 0 {name=Cw9 value="\{cwire\}"}
C {lab_pin.sym} 1800 4530 0 1 {name=l509 lab=Ml19_x}
C {lab_pin.sym} 1800 4590 0 1 {name=l510 lab=VSS}
C {cap.sym} 2100 4560 0 0 {name=Cw10 value="\{cwire\}"}
C {lab_pin.sym} 2100 4530 0 1 {name=l511 lab=Ml1_x}
C {lab_pin.sym} 2100 4590 0 1 {name=l512 lab=VSS}
C {cap.sym} 0 4820 0 0 {name=Cw11 value="\{cwire\}"}
C {lab_pin.sym} 0 4790 0 1 {name=l513 lab=Ml23_x}
C {lab_pin.sym} 0 4850 0 1 {name=l514 lab=VSS}
C {cap.sym} 300 4820 0 0 {name=Cw12 value="\{cwire\}"}
C {lab_pin.sym} 300 4790 0 1 {name=l515 lab=Ml7_x}
C {lab_pin.sym} 300 4850 0 1 {name=l516 lab=VSS}
C {cap.sym} 600 4820 0 0 {name=Cw13 value="\{cwire\}"}
C {lab_pin.sym} 600 4790 0 1 {name=l517 lab=PULL}
C {lab_pin.sym} 600 4850 0 1 {name=l518 lab=VSS}
C {cap.sym} 900 4820 0 0 {name=Cw14 value="\{cwire\}"}
C {lab_pin.sym} 900 4790 0 1 {name=l519 lab=PUSHB}
C {lab_pin.sym} 900 4850 0 1 {name=l520 lab=VSS}
C {cap.sym} 1200 4820 0 0 {name=Cw15 value="\{cwire\}"}
C {lab_pin.sym} 1200 4790 0 1 {name=l521 lab=TRK}
C {lab_pin.sym} 1200 4850 0 1 {name=l522 lab=VSS}
C {cap.sym} 1500 4820 0 0 {name=Cw16 value="\{cwire\}"}
C {lab_pin.sym} 1500 4790 0 1 {name=l523 lab=TRKB}
C {lab_pin.sym} 1500 4850 0 1 {name=l524 lab=VSS}
C {cap.sym} 1800 4820 0 0 {name=Cw17 value="\{cwire\}"}
C {lab_pin.sym} 1800 4790 0 1 {name=l525 lab=VBN}
C {lab_pin.sym} 1800 4850 0 1 {name=l526 lab=VSS}
C {cap.sym} 2100 4820 0 0 {name=Cw18 value="\{cwire\}"}
C {lab_pin.sym} 2100 4790 0 1 {name=l527 lab=VC1}
C {lab_pin.sym} 2100 4850 0 1 {name=l528 lab=VSS}
C {cap.sym} 0 5080 0 0 {name=Cw19 value="\{cwire\}"}
C {lab_pin.sym} 0 5050 0 1 {name=l529 lab=VCTRL}
C {lab_pin.sym} 0 5110 0 1 {name=l530 lab=VSS}
C {cap.sym} 300 5080 0 0 {name=Cw20 value="\{cwire\}"}
C {lab_pin.sym} 300 5050 0 1 {name=l531 lab=VC_HI}
C {lab_pin.sym} 300 5110 0 1 {name=l532 lab=VSS}
C {cap.sym} 600 5080 0 0 {name=Cw21 value="\{cwire\}"}
C {lab_pin.sym} 600 5050 0 1 {name=l533 lab=VC_LO}
C {lab_pin.sym} 600 5110 0 1 {name=l534 lab=VSS}
C {cap.sym} 900 5080 0 0 {name=Cw22 value="\{cwire\}"}
C {lab_pin.sym} 900 5050 0 1 {name=l535 lab=acq_n1}
C {lab_pin.sym} 900 5110 0 1 {name=l536 lab=VSS}
C {cap.sym} 1200 5080 0 0 {name=Cw23 value="\{cwire\}"}
C {lab_pin.sym} 1200 5050 0 1 {name=l537 lab=acq_n2}
C {lab_pin.sym} 1200 5110 0 1 {name=l538 lab=VSS}
C {cap.sym} 1500 5080 0 0 {name=Cw24 value="\{cwire\}"}
C {lab_pin.sym} 1500 5050 0 1 {name=l539 lab=acq_p1}
C {lab_pin.sym} 1500 5110 0 1 {name=l540 lab=VSS}
C {cap.sym} 1800 5080 0 0 {name=Cw25 value="\{cwire\}"}
C {lab_pin.sym} 1800 5050 0 1 {name=l541 lab=acq_p2}
C {lab_pin.sym} 1800 5110 0 1 {name=l542 lab=VSS}
C {cap.sym} 2100 5080 0 0 {name=Cw26 value="\{cwire\}"}
C {lab_pin.sym} 2100 5050 0 1 {name=l543 lab=hi_a}
C {lab_pin.sym} 2100 5110 0 1 {name=l544 lab=VSS}
C {cap.sym} 0 5340 0 0 {name=Cw27 value="\{cwire\}"}
C {lab_pin.sym} 0 5310 0 1 {name=l545 lab=hi_b}
C {lab_pin.sym} 0 5370 0 1 {name=l546 lab=VSS}
C {cap.sym} 300 5340 0 0 {name=Cw28 value="\{cwire\}"}
C {lab_pin.sym} 300 5310 0 1 {name=l547 lab=hi_m}
C {lab_pin.sym} 300 5370 0 1 {name=l548 lab=VSS}
C {cap.sym} 600 5340 0 0 {name=Cw29 value="\{cwire\}"}
C {lab_pin.sym} 600 5310 0 1 {name=l549 lab=hi_o}
C {lab_pin.sym} 600 5370 0 1 {name=l550 lab=VSS}
C {cap.sym} 900 5340 0 0 {name=Cw30 value="\{cwire\}"}
C {lab_pin.sym} 900 5310 0 1 {name=l551 lab=hi_t2}
C {lab_pin.sym} 900 5370 0 1 {name=l552 lab=VSS}
C {cap.sym} 1200 5340 0 0 {name=Cw31 value="\{cwire\}"}
C {lab_pin.sym} 1200 5310 0 1 {name=l553 lab=hi_tail}
C {lab_pin.sym} 1200 5370 0 1 {name=l554 lab=VSS}
C {cap.sym} 1500 5340 0 0 {name=Cw32 value="\{cwire\}"}
C {lab_pin.sym} 1500 5310 0 1 {name=l555 lab=ibn_s}
C {lab_pin.sym} 1500 5370 0 1 {name=l556 lab=VSS}
C {cap.sym} 1800 5340 0 0 {name=Cw33 value="\{cwire\}"}
C {lab_pin.sym} 1800 5310 0 1 {name=l557 lab=ibp_s}
C {lab_pin.sym} 1800 5370 0 1 {name=l558 lab=VSS}
C {cap.sym} 2100 5340 0 0 {name=Cw34 value="\{cwire\}"}
C {lab_pin.sym} 2100 5310 0 1 {name=l559 lab=lo_a}
C {lab_pin.sym} 2100 5370 0 1 {name=l560 lab=VSS}
C {cap.sym} 0 5600 0 0 {name=Cw35 value="\{cwire\}"}
C {lab_pin.sym} 0 5570 0 1 {name=l561 lab=lo_b}
C {lab_pin.sym} 0 5630 0 1 {name=l562 lab=VSS}
C {cap.sym} 300 5600 0 0 {name=Cw36 value="\{cwire\}"}
C {lab_pin.sym} 300 5570 0 1 {name=l563 lab=lo_m}
C {lab_pin.sym} 300 5630 0 1 {name=l564 lab=VSS}
C {cap.sym} 600 5600 0 0 {name=Cw37 value="\{cwire\}"}
C {lab_pin.sym} 600 5570 0 1 {name=l565 lab=lo_o}
C {lab_pin.sym} 600 5630 0 1 {name=l566 lab=VSS}
C {cap.sym} 900 5600 0 0 {name=Cw38 value="\{cwire\}"}
C {lab_pin.sym} 900 5570 0 1 {name=l567 lab=lo_t2}
C {lab_pin.sym} 900 5630 0 1 {name=l568 lab=VSS}
C {cap.sym} 1200 5600 0 0 {name=Cw39 value="\{cwire\}"}
C {lab_pin.sym} 1200 5570 0 1 {name=l569 lab=lo_tail}
C {lab_pin.sym} 1200 5630 0 1 {name=l570 lab=VSS}
C {cap.sym} 1500 5600 0 0 {name=Cw40 value="\{cwire\}"}
C {lab_pin.sym} 1500 5570 0 1 {name=l571 lab=mir_s}
C {lab_pin.sym} 1500 5630 0 1 {name=l572 lab=VSS}
C {cap.sym} 1800 5600 0 0 {name=Cw41 value="\{cwire\}"}
C {lab_pin.sym} 1800 5570 0 1 {name=l573 lab=trk_na1}
C {lab_pin.sym} 1800 5630 0 1 {name=l574 lab=VSS}
C {cap.sym} 2100 5600 0 0 {name=Cw42 value="\{cwire\}"}
C {lab_pin.sym} 2100 5570 0 1 {name=l575 lab=trk_na2}
C {lab_pin.sym} 2100 5630 0 1 {name=l576 lab=VSS}
C {cap.sym} 0 5860 0 0 {name=Cw43 value="\{cwire\}"}
C {lab_pin.sym} 0 5830 0 1 {name=l577 lab=trk_nb1}
C {lab_pin.sym} 0 5890 0 1 {name=l578 lab=VSS}
C {cap.sym} 300 5860 0 0 {name=Cw44 value="\{cwire\}"}
C {lab_pin.sym} 300 5830 0 1 {name=l579 lab=trk_nb2}
C {lab_pin.sym} 300 5890 0 1 {name=l580 lab=VSS}
C {cap.sym} 600 5860 0 0 {name=Cw45 value="\{cwire\}"}
C {lab_pin.sym} 600 5830 0 1 {name=l581 lab=trk_pa1}
C {lab_pin.sym} 600 5890 0 1 {name=l582 lab=VSS}
C {cap.sym} 900 5860 0 0 {name=Cw46 value="\{cwire\}"}
C {lab_pin.sym} 900 5830 0 1 {name=l583 lab=trk_pa2}
C {lab_pin.sym} 900 5890 0 1 {name=l584 lab=VSS}
C {cap.sym} 1200 5860 0 0 {name=Cw47 value="\{cwire\}"}
C {lab_pin.sym} 1200 5830 0 1 {name=l585 lab=trk_pb1}
C {lab_pin.sym} 1200 5890 0 1 {name=l586 lab=VSS}
C {cap.sym} 1500 5860 0 0 {name=Cw48 value="\{cwire\}"}
C {lab_pin.sym} 1500 5830 0 1 {name=l587 lab=trk_pb2}
C {lab_pin.sym} 1500 5890 0 1 {name=l588 lab=VSS}
