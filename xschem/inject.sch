v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inject} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -300 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -300 0 0 {name=p3 lab=ITEST}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=WE1}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=WE2}
C {devices/ipin.sym} -300 -240 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=S1B}
C {devices/ipin.sym} -300 -200 0 0 {name=p8 lab=S2}
C {devices/ipin.sym} -300 -180 0 0 {name=p9 lab=S2B}
T {ITEST master, 1:10 into two units, never switched off} -300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MN0_1 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=ITEST}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ITEST}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=mn0_1}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 40 0 0 {name=MN0_2 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=mn0_1}
C {devices/lab_pin.sym} -20 40 0 0 {name=l6 lab=ITEST}
C {devices/lab_pin.sym} 20 70 0 1 {name=l7 lab=mn0_2}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=MN0_3 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l9 lab=mn0_2}
C {devices/lab_pin.sym} -20 140 0 0 {name=l10 lab=ITEST}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=mn0_3}
C {devices/lab_pin.sym} 20 140 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MN0_4 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=mn0_3}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=ITEST}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=mn0_4}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 340 0 0 {name=MN0_5 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 0 1 {name=l17 lab=mn0_4}
C {devices/lab_pin.sym} -20 340 0 0 {name=l18 lab=ITEST}
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 lab=mn0_5}
C {devices/lab_pin.sym} 20 340 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MN0_6 L=20 W=1 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l21 lab=mn0_5}
C {devices/lab_pin.sym} -20 440 0 0 {name=l22 lab=ITEST}
C {devices/lab_pin.sym} 20 470 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=VSS}
T {ten units of 20 nA} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -60 0 0 {name=MN1_1 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l25 lab=pd}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l26 lab=ITEST}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l27 lab=mn1_1}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 40 0 0 {name=MN1_2 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l29 lab=mn1_1}
C {devices/lab_pin.sym} 280 40 0 0 {name=l30 lab=ITEST}
C {devices/lab_pin.sym} 320 70 0 1 {name=l31 lab=mn1_2}
C {devices/lab_pin.sym} 320 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 140 0 0 {name=MN1_3 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l33 lab=mn1_2}
C {devices/lab_pin.sym} 280 140 0 0 {name=l34 lab=ITEST}
C {devices/lab_pin.sym} 320 170 0 1 {name=l35 lab=mn1_3}
C {devices/lab_pin.sym} 320 140 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 240 0 0 {name=MN1_4 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l37 lab=mn1_3}
C {devices/lab_pin.sym} 280 240 0 0 {name=l38 lab=ITEST}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 lab=mn1_4}
C {devices/lab_pin.sym} 320 240 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 340 0 0 {name=MN1_5 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 310 0 1 {name=l41 lab=mn1_4}
C {devices/lab_pin.sym} 280 340 0 0 {name=l42 lab=ITEST}
C {devices/lab_pin.sym} 320 370 0 1 {name=l43 lab=mn1_5}
C {devices/lab_pin.sym} 320 340 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=MN1_6 L=20 W=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l45 lab=mn1_5}
C {devices/lab_pin.sym} 280 440 0 0 {name=l46 lab=ITEST}
C {devices/lab_pin.sym} 320 470 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 1 {name=l48 lab=VSS}
T {two units: 40 nA into the PMOS diode} 340 -100 0 0 0.2 0.2 {}
T {every unit is six 1 x 20 um devices in series, because the models stop at L = 20} -300 560 0 0 0.2 0.2 {}
T {keeps 20 nA near strong inversion, and each output moves under 0.5% per volt of WE} -300 580 0 0 0.2 0.2 {}
T {PMOS stage sources the test current into WE} -300 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 780 0 0 {name=MP0_1 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=AVDD}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=pd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=mp0_1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MP0_2 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l53 lab=mp0_1}
C {devices/lab_pin.sym} -20 880 0 0 {name=l54 lab=pd}
C {devices/lab_pin.sym} 20 910 0 1 {name=l55 lab=mp0_2}
C {devices/lab_pin.sym} 20 880 0 1 {name=l56 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 980 0 0 {name=MP0_3 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l57 lab=mp0_2}
C {devices/lab_pin.sym} -20 980 0 0 {name=l58 lab=pd}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l59 lab=mp0_3}
C {devices/lab_pin.sym} 20 980 0 1 {name=l60 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1080 0 0 {name=MP0_4 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l61 lab=mp0_3}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l62 lab=pd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l63 lab=mp0_4}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l64 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1180 0 0 {name=MP0_5 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l65 lab=mp0_4}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l67 lab=mp0_5}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l68 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1280 0 0 {name=MP0_6 L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l69 lab=mp0_5}
C {devices/lab_pin.sym} -20 1280 0 0 {name=l70 lab=pd}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l71 lab=pd}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l72 lab=AVDD}
T {two units, matched to each output} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 780 0 0 {name=MP1_1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l73 lab=AVDD}
C {devices/lab_pin.sym} 280 780 0 0 {name=l74 lab=pd}
C {devices/lab_pin.sym} 320 810 0 1 {name=l75 lab=mp1_1}
C {devices/lab_pin.sym} 320 780 0 1 {name=l76 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 880 0 0 {name=MP1_2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 850 0 1 {name=l77 lab=mp1_1}
C {devices/lab_pin.sym} 280 880 0 0 {name=l78 lab=pd}
C {devices/lab_pin.sym} 320 910 0 1 {name=l79 lab=mp1_2}
C {devices/lab_pin.sym} 320 880 0 1 {name=l80 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 980 0 0 {name=MP1_3 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 950 0 1 {name=l81 lab=mp1_2}
C {devices/lab_pin.sym} 280 980 0 0 {name=l82 lab=pd}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l83 lab=mp1_3}
C {devices/lab_pin.sym} 320 980 0 1 {name=l84 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1080 0 0 {name=MP1_4 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l85 lab=mp1_3}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l86 lab=pd}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l87 lab=mp1_4}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l88 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1180 0 0 {name=MP1_5 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l89 lab=mp1_4}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 320 1210 0 1 {name=l91 lab=mp1_5}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l92 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1280 0 0 {name=MP1_6 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l93 lab=mp1_5}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l95 lab=o1}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l96 lab=AVDD}
T {separate instances: the two outputs must match} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 780 0 0 {name=MP2_1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l97 lab=AVDD}
C {devices/lab_pin.sym} 580 780 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 620 810 0 1 {name=l99 lab=mp2_1}
C {devices/lab_pin.sym} 620 780 0 1 {name=l100 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 880 0 0 {name=MP2_2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 850 0 1 {name=l101 lab=mp2_1}
C {devices/lab_pin.sym} 580 880 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 620 910 0 1 {name=l103 lab=mp2_2}
C {devices/lab_pin.sym} 620 880 0 1 {name=l104 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 980 0 0 {name=MP2_3 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 1 {name=l105 lab=mp2_2}
C {devices/lab_pin.sym} 580 980 0 0 {name=l106 lab=pd}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l107 lab=mp2_3}
C {devices/lab_pin.sym} 620 980 0 1 {name=l108 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1080 0 0 {name=MP2_4 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l109 lab=mp2_3}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l111 lab=mp2_4}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l112 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1180 0 0 {name=MP2_5 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l113 lab=mp2_4}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 620 1210 0 1 {name=l115 lab=mp2_5}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l116 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1280 0 0 {name=MP2_6 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l117 lab=mp2_5}
C {devices/lab_pin.sym} 580 1280 0 0 {name=l118 lab=pd}
C {devices/lab_pin.sym} 620 1310 0 1 {name=l119 lab=o2}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l120 lab=AVDD}
T {steer each output to its WE pin or to the dump} -300 1440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1520 0 0 {name=MS1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 1 {name=l121 lab=o1}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l122 lab=S1B}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l123 lab=WE1}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l124 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1520 0 0 {name=MD1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1490 0 1 {name=l125 lab=o1}
C {devices/lab_pin.sym} 180 1520 0 0 {name=l126 lab=S1}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l127 lab=dump}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l128 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1520 0 0 {name=MS2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1490 0 1 {name=l129 lab=o2}
C {devices/lab_pin.sym} 380 1520 0 0 {name=l130 lab=S2B}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l131 lab=WE2}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l132 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1520 0 0 {name=MD2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l133 lab=o2}
C {devices/lab_pin.sym} 580 1520 0 0 {name=l134 lab=S2}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l135 lab=dump}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l136 lab=AVDD}
T {dump: NMOS diode holds it near 0.8 V} -300 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1700 0 0 {name=MDUMP L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l137 lab=dump}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l138 lab=dump}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 200 1700 0 0 {name=Cw_o1 m=1 value=3f}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l141 lab=o1}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l142 lab=VSS}
C {devices/capa.sym} 300 1700 0 0 {name=Cw_o2 m=1 value=3f}
C {devices/lab_pin.sym} 300 1670 0 1 {name=l143 lab=o2}
C {devices/lab_pin.sym} 300 1730 0 1 {name=l144 lab=VSS}
C {devices/capa.sym} 400 1700 0 0 {name=Cw_pd m=1 value=5f}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l145 lab=pd}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l146 lab=VSS}
T {wire load estimate} 430 1690 0 0 0.2 0.2 {}
