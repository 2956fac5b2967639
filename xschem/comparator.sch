v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=INM}
C {devices/opin.sym} -200 40 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l1 lab=T}
C {devices/lab_pin.sym} 440 400 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 480 430 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l4 lab=VSS}
T {small devices: decision needs only mV} 510 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l5 lab=P}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l7 lab=T}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VSS}
T {short pair: low kickback} 250 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M2 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=Q}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=INM}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=T}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=ON}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=OP}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=P}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l17 lab=OP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l18 lab=ON}
C {devices/lab_pin.sym} 740 30 0 1 {name=l19 lab=Q}
C {devices/lab_pin.sym} 740 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l21 lab=DVDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l22 lab=OP}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l23 lab=ON}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l24 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l25 lab=DVDD}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l26 lab=ON}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l27 lab=OP}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l28 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l29 lab=DVDD}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l31 lab=ON}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l32 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l33 lab=DVDD}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l35 lab=OP}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l36 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} -60 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -30 0 1 {name=l37 lab=DVDD}
C {devices/lab_pin.sym} -80 0 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} -40 30 0 1 {name=l39 lab=P}
C {devices/lab_pin.sym} -40 0 0 1 {name=l40 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l41 lab=DVDD}
C {devices/lab_pin.sym} 960 0 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l43 lab=Q}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l44 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -400 0 0 {name=MB1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -430 0 1 {name=l45 lab=DVDD}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l46 lab=ON}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=l47 lab=SB}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l48 lab=DVDD}
T {buffers: same load on ON and OP in any latch state} 1290 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -200 0 0 {name=MB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l49 lab=SB}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l50 lab=ON}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MB3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l53 lab=DVDD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l54 lab=SB}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l55 lab=SN}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l56 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MB4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l57 lab=SN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l58 lab=SB}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -400 0 0 {name=MB5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -430 0 1 {name=l61 lab=DVDD}
C {devices/lab_pin.sym} 2520 -400 0 0 {name=l62 lab=OP}
C {devices/lab_pin.sym} 2560 -370 0 1 {name=l63 lab=RB}
C {devices/lab_pin.sym} 2560 -400 0 1 {name=l64 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -200 0 0 {name=MB6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -230 0 1 {name=l65 lab=RB}
C {devices/lab_pin.sym} 2520 -200 0 0 {name=l66 lab=OP}
C {devices/lab_pin.sym} 2560 -170 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2560 -200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 0 0 0 {name=MB7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 -30 0 1 {name=l69 lab=DVDD}
C {devices/lab_pin.sym} 2520 0 0 0 {name=l70 lab=RB}
C {devices/lab_pin.sym} 2560 30 0 1 {name=l71 lab=RN}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l72 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2540 200 0 0 {name=MB8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 170 0 1 {name=l73 lab=RN}
C {devices/lab_pin.sym} 2520 200 0 0 {name=l74 lab=RB}
C {devices/lab_pin.sym} 2560 230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2560 200 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=ML1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l77 lab=DVDD}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l78 lab=SN}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l79 lab=OUT}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l80 lab=DVDD}
T {NAND latch holds through reset} 1550 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l81 lab=DVDD}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l82 lab=OUTB}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l83 lab=OUT}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l84 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=ML3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l85 lab=OUT}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l86 lab=SN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l87 lab=NA}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=ML4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l89 lab=NA}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l90 lab=OUTB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -200 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -230 0 1 {name=l93 lab=DVDD}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l94 lab=RN}
C {devices/lab_pin.sym} 2040 -170 0 1 {name=l95 lab=OUTB}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l96 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -200 0 0 {name=ML6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -230 0 1 {name=l97 lab=DVDD}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l98 lab=OUT}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l99 lab=OUTB}
C {devices/lab_pin.sym} 2300 -200 0 1 {name=l100 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 0 {name=ML7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l101 lab=OUTB}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l102 lab=RN}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l103 lab=NB}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 200 0 0 {name=ML8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l105 lab=NB}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l106 lab=OUT}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cw_P value=1f m=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l109 lab=P}
C {devices/lab_pin.sym} 200 630 0 1 {name=l110 lab=VSS}
C {devices/capa.sym} 460 600 0 0 {name=Cw_Q value=1f m=1}
C {devices/lab_pin.sym} 460 570 0 1 {name=l111 lab=Q}
C {devices/lab_pin.sym} 460 630 0 1 {name=l112 lab=VSS}
C {devices/capa.sym} 720 600 0 0 {name=Cw_ON value=1f m=1}
C {devices/lab_pin.sym} 720 570 0 1 {name=l113 lab=ON}
C {devices/lab_pin.sym} 720 630 0 1 {name=l114 lab=VSS}
C {devices/capa.sym} 980 600 0 0 {name=Cw_OP value=1f m=1}
C {devices/lab_pin.sym} 980 570 0 1 {name=l115 lab=OP}
C {devices/lab_pin.sym} 980 630 0 1 {name=l116 lab=VSS}
T {wire load estimate} 140 660 0 0 0.2 0.2 {}
