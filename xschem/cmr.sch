v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 80 -1700 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} 80 -1660 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 80 -1620 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 80 -1580 0 0 {name=p4 lab=IN1}
C {devices/ipin.sym} 80 -1540 0 0 {name=p5 lab=IN2}
C {devices/iopin.sym} 80 -1500 0 0 {name=p6 lab=OUT1}
C {devices/iopin.sym} 80 -1460 0 0 {name=p7 lab=OUT2}
C {devices/iopin.sym} 80 -1420 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} 80 -1380 0 0 {name=p9 lab=OUT3}
C {devices/ipin.sym} 80 -1340 0 0 {name=p10 lab=S3}
C {devices/ipin.sym} 80 -1300 0 0 {name=p11 lab=S3B}
C {devices/ipin.sym} 80 -1260 0 0 {name=p12 lab=DEM}
C {devices/ipin.sym} 80 -1220 0 0 {name=p13 lab=DEMB}
T {cmr, class-AB common-mode rejection amplifier} 300 -1900 0 0 0.6 0.6 {}
T {Bias from IB, 50 nA units} 260 -1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -1580 0 0 {name=MPB0 L=8 W=4 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1550 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 280 -1580 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 320 -1610 0 1 {name=l3 lab=AVDD}
C {devices/lab_pin.sym} 320 -1580 0 1 {name=l4 lab=AVDD}
T {IB diode: every current derives from it} 240 -1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -1580 0 0 {name=MPT1 L=8 W=4 nf=1 mult=21 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1550 0 1 {name=l5 lab=TAIL1}
C {devices/lab_pin.sym} 580 -1580 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 620 -1610 0 1 {name=l7 lab=AVDD}
C {devices/lab_pin.sym} 620 -1580 0 1 {name=l8 lab=AVDD}
T {1 uA tails: crossover above the Rs Cdl zero at 100 pF} 540 -1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -1580 0 0 {name=MPT2 L=8 W=4 nf=1 mult=21 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1550 0 1 {name=l9 lab=TAIL2}
C {devices/lab_pin.sym} 880 -1580 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 920 -1610 0 1 {name=l11 lab=AVDD}
C {devices/lab_pin.sym} 920 -1580 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -1580 0 0 {name=MPN L=8 W=4 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
T {8 units: its error reaches both folding sinks} 1140 -1535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -1550 0 1 {name=l13 lab=NBIAS}
C {devices/lab_pin.sym} 1180 -1580 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1220 -1610 0 1 {name=l15 lab=AVDD}
C {devices/lab_pin.sym} 1220 -1580 0 1 {name=l16 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -1580 0 0 {name=MPR L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -1550 0 1 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 1480 -1580 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 1520 -1610 0 1 {name=l19 lab=AVDD}
C {devices/lab_pin.sym} 1520 -1580 0 1 {name=l20 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1580 0 0 {name=MPC L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1550 0 1 {name=l21 lab=VCN}
C {devices/lab_pin.sym} 1780 -1580 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 1820 -1610 0 1 {name=l23 lab=AVDD}
C {devices/lab_pin.sym} 1820 -1580 0 1 {name=l24 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -1580 0 0 {name=MNB0 L=8 W=4 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
T {8 units, as MPN} 2040 -1535 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -1610 0 1 {name=l25 lab=NBIAS}
C {devices/lab_pin.sym} 2080 -1580 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 2120 -1550 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2120 -1580 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -1580 0 0 {name=MNB1 L=8 W=4 nf=1 mult=26 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1610 0 1 {name=l29 lab=FOLDL}
C {devices/lab_pin.sym} 2380 -1580 0 0 {name=l30 lab=NBIAS}
C {devices/lab_pin.sym} 2420 -1550 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2420 -1580 0 1 {name=l32 lab=VSS}
T {tail plus 125 nA for each folded branch} 2340 -1535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -1340 0 0 {name=MNB2 L=8 W=4 nf=1 mult=26 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -1370 0 1 {name=l33 lab=FOLDR}
C {devices/lab_pin.sym} 280 -1340 0 0 {name=l34 lab=NBIAS}
C {devices/lab_pin.sym} 320 -1310 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 -1340 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -1340 0 0 {name=MNR L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -1370 0 1 {name=l37 lab=VBP}
C {devices/lab_pin.sym} 580 -1340 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 620 -1310 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 -1340 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -1340 0 0 {name=MNC L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -1370 0 1 {name=l41 lab=VCP}
C {devices/lab_pin.sym} 880 -1340 0 0 {name=l42 lab=NBIAS}
C {devices/lab_pin.sym} 920 -1310 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 920 -1340 0 1 {name=l44 lab=VSS}
T {Cascode gate bias} 260 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -900 0 0 {name=MNCD1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l45 lab=VCN}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l47 lab=VCN1}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l48 lab=VSS}
T {narrow long stack: 0.23 V across the sinks} 240 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -900 0 0 {name=MNCD2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -930 0 1 {name=l49 lab=VCN1}
C {devices/lab_pin.sym} 580 -900 0 0 {name=l50 lab=VCN}
C {devices/lab_pin.sym} 620 -870 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 -900 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -900 0 0 {name=MPCD1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l53 lab=VCP}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l54 lab=VCP}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l55 lab=VCP1}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l56 lab=AVDD}
T {narrow long stack: 0.27 V across the sources} 840 -855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -900 0 0 {name=MPCD2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l57 lab=VCP1}
C {devices/lab_pin.sym} 1180 -900 0 0 {name=l58 lab=VCP}
C {devices/lab_pin.sym} 1220 -930 0 1 {name=l59 lab=AVDD}
C {devices/lab_pin.sym} 1220 -900 0 1 {name=l60 lab=AVDD}
T {Class-AB bias stacks} 260 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -460 0 0 {name=MN8R L=8 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l61 lab=VBN}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l63 lab=NS1}
C {devices/lab_pin.sym} 320 -460 0 1 {name=l64 lab=VSS}
T {copy of MN8} 240 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -460 0 0 {name=MNOR L=8.75 W=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -490 0 1 {name=l65 lab=NS1}
C {devices/lab_pin.sym} 580 -460 0 0 {name=l66 lab=NS1}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l67 lab=NS2}
C {devices/lab_pin.sym} 620 -460 0 1 {name=l68 lab=VSS}
T {copy of MNO1 with its resistor} 540 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -460 0 0 {name=RNR W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -490 0 1 {name=l69 lab=NS2}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 880 -460 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 -460 0 0 {name=RPR W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -490 0 1 {name=l72 lab=AVDD}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l73 lab=PS2}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l74 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -460 0 0 {name=MPOR L=12.25 W=17.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l75 lab=PS1}
C {devices/lab_pin.sym} 1480 -460 0 0 {name=l76 lab=PS1}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l77 lab=PS2}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l78 lab=AVDD}
T {copy of MPO1 with its resistor} 1440 -415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -460 0 0 {name=MP7R L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l79 lab=VBP}
C {devices/lab_pin.sym} 1780 -460 0 0 {name=l80 lab=VBP}
C {devices/lab_pin.sym} 1820 -490 0 1 {name=l81 lab=PS1}
C {devices/lab_pin.sym} 1820 -460 0 1 {name=l82 lab=AVDD}
T {copy of MP7} 1740 -415 0 0 0.2 0.2 {}
T {Input pairs, each in its own well} 260 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -20 0 0 {name=MI1 L=2 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 10 0 1 {name=l83 lab=FOLDL}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l84 lab=IN1}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l85 lab=TAIL1}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l86 lab=TAIL1}
T {wide: weak inversion for gm} 240 25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -20 0 0 {name=MR1 L=2 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 1 {name=l87 lab=FOLDR}
C {devices/lab_pin.sym} 580 -20 0 0 {name=l88 lab=VREF}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l89 lab=TAIL1}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l90 lab=TAIL1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -20 0 0 {name=MI2 L=2 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 10 0 1 {name=l91 lab=FOLDL}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l92 lab=IN2}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l93 lab=TAIL2}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l94 lab=TAIL2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -20 0 0 {name=MR2 L=2 W=40 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l95 lab=FOLDR}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l96 lab=VREF}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l97 lab=TAIL2}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l98 lab=TAIL2}
T {Folded cascode} 260 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 420 0 0 {name=MNC1 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 1 {name=l99 lab=NB}
C {devices/lab_pin.sym} 280 420 0 0 {name=l100 lab=VCN}
C {devices/lab_pin.sym} 320 450 0 1 {name=l101 lab=FOLDL}
C {devices/lab_pin.sym} 320 420 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 420 0 0 {name=MNC2 L=2 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 1 {name=l103 lab=VN}
C {devices/lab_pin.sym} 580 420 0 0 {name=l104 lab=VCN}
C {devices/lab_pin.sym} 620 450 0 1 {name=l105 lab=FOLDR}
C {devices/lab_pin.sym} 620 420 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 420 0 0 {name=MPT3 L=6 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 450 0 1 {name=l107 lab=TPL}
C {devices/lab_pin.sym} 880 420 0 0 {name=l108 lab=NA}
C {devices/lab_pin.sym} 920 390 0 1 {name=l109 lab=AVDD}
C {devices/lab_pin.sym} 920 420 0 1 {name=l110 lab=AVDD}
T {small area: keeps the mirror pole near 2 MHz} 840 465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 420 0 0 {name=MPT4 L=6 W=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l111 lab=TPR}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l112 lab=NA}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l113 lab=AVDD}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l114 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 420 0 0 {name=MPC1 L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l115 lab=NA}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l116 lab=VCP}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l117 lab=TPL}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l118 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 420 0 0 {name=MPC2 L=2 W=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l119 lab=VP}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l120 lab=VCP}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l121 lab=TPR}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l122 lab=AVDD}
T {Floating current source and class-AB control} 260 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 860 0 0 {name=MP5 L=8 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 1 {name=l123 lab=NB}
C {devices/lab_pin.sym} 280 860 0 0 {name=l124 lab=VBP}
C {devices/lab_pin.sym} 320 830 0 1 {name=l125 lab=NA}
C {devices/lab_pin.sym} 320 860 0 1 {name=l126 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 860 0 0 {name=MN6 L=8 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 1 {name=l127 lab=NA}
C {devices/lab_pin.sym} 580 860 0 0 {name=l128 lab=VBN}
C {devices/lab_pin.sym} 620 890 0 1 {name=l129 lab=NB}
C {devices/lab_pin.sym} 620 860 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 860 0 0 {name=MP7 L=8 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 890 0 1 {name=l131 lab=VN}
C {devices/lab_pin.sym} 880 860 0 0 {name=l132 lab=VBP}
C {devices/lab_pin.sym} 920 830 0 1 {name=l133 lab=VP}
C {devices/lab_pin.sym} 920 860 0 1 {name=l134 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 860 0 0 {name=MN8 L=8 W=16 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l135 lab=VP}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l136 lab=VBN}
C {devices/lab_pin.sym} 1220 890 0 1 {name=l137 lab=VN}
C {devices/lab_pin.sym} 1220 860 0 1 {name=l138 lab=VSS}
T {Push-pull outputs, branches A and B} 260 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1300 0 0 {name=MNO1 L=8.75 W=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l139 lab=OA}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l140 lab=VN}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l141 lab=SN1}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l142 lab=VSS}
T {61 um2: the exchange carries the matching, so gate area stays off VN} 240 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1300 0 0 {name=MNO2 L=8.75 W=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l143 lab=OB}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l144 lab=VN}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l145 lab=SN2}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=RN1 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l147 lab=SN1}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l149 lab=VSS}
T {1 Mohm: flat gm from rest to 300 nA} 840 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=RN2 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1270 0 1 {name=l150 lab=SN2}
C {devices/lab_pin.sym} 1200 1330 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 1300 0 0 {name=MPO1 L=12.25 W=17.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l153 lab=OA}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l154 lab=VP}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l155 lab=SP1}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l156 lab=AVDD}
T {214 um2: same area ratio to the NMOS as before} 1440 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1300 0 0 {name=MPO2 L=12.25 W=17.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l157 lab=OB}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l158 lab=VP}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l159 lab=SP2}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l160 lab=AVDD}
C {sky130_fd_pr/res_high_po.sym} 2100 1300 0 0 {name=RP1 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l161 lab=AVDD}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l162 lab=SP1}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l163 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 1300 0 0 {name=RP2 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1270 0 1 {name=l164 lab=AVDD}
C {devices/lab_pin.sym} 2400 1330 0 1 {name=l165 lab=SP2}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l166 lab=VSS}
T {Cascode compensation, bottom plates on the outputs} 260 1420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1520 0 0 {name=CC1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1490 0 1 {name=l167 lab=FOLDR}
C {devices/lab_pin.sym} 300 1550 0 1 {name=l168 lab=OUT1}
T {small on purpose: more Cc lowers the margin into Rs} 240 1565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1520 0 0 {name=CC2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1490 0 1 {name=l169 lab=FOLDR}
C {devices/lab_pin.sym} 600 1550 0 1 {name=l170 lab=OUT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1520 0 0 {name=CC3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1490 0 1 {name=l171 lab=TPR}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l172 lab=OUT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1520 0 0 {name=CC4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1490 0 1 {name=l173 lab=TPR}
C {devices/lab_pin.sym} 1200 1550 0 1 {name=l174 lab=OUT2}
T {Test branch, a copy steered to OUT3} 260 2200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2300 0 0 {name=MNO3 L=8.75 W=7 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2270 0 1 {name=lMNO3d lab=O3}
C {devices/lab_pin.sym} 280 2300 0 0 {name=lMNO3g lab=VN}
C {devices/lab_pin.sym} 320 2330 0 1 {name=lMNO3s lab=SN3}
C {devices/lab_pin.sym} 320 2300 0 1 {name=lMNO3b lab=VSS}
T {same as MNO1 and MNO2} 240 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2300 0 0 {name=RN3 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2270 0 1 {name=lRN3p lab=SN3}
C {devices/lab_pin.sym} 600 2330 0 1 {name=lRN3m lab=EN3}
C {devices/lab_pin.sym} 580 2300 0 0 {name=lRN3b lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 2300 0 0 {name=MNEN3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 2270 0 1 {name=lMNEN3d lab=EN3}
C {devices/lab_pin.sym} 880 2300 0 0 {name=lMNEN3g lab=S3}
C {devices/lab_pin.sym} 920 2330 0 1 {name=lMNEN3s lab=VSS}
C {devices/lab_pin.sym} 920 2300 0 1 {name=lMNEN3b lab=VSS}
T {cuts the branch off, Ron under 0.5% of RN3} 840 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2300 0 0 {name=MPO3 L=12.25 W=17.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2330 0 1 {name=lMPO3d lab=O3}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=lMPO3g lab=VP}
C {devices/lab_pin.sym} 1220 2270 0 1 {name=lMPO3s lab=SP3}
C {devices/lab_pin.sym} 1220 2300 0 1 {name=lMPO3b lab=AVDD}
T {same as MPO1 and MPO2} 1140 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 2300 0 0 {name=RP3 W=1.41 L=4232 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 2270 0 1 {name=lRP3p lab=EP3}
C {devices/lab_pin.sym} 1500 2330 0 1 {name=lRP3m lab=SP3}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=lRP3b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2300 0 0 {name=MPEN3 L=0.5 W=3 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2330 0 1 {name=lMPEN3d lab=EP3}
C {devices/lab_pin.sym} 1780 2300 0 0 {name=lMPEN3g lab=S3B}
C {devices/lab_pin.sym} 1820 2270 0 1 {name=lMPEN3s lab=AVDD}
C {devices/lab_pin.sym} 1820 2300 0 1 {name=lMPEN3b lab=AVDD}
T {wider for the same Ron as MNEN3} 1740 2345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2600 0 0 {name=MNSW3 L=0.5 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 1 {name=lMNSW3d lab=O3}
C {devices/lab_pin.sym} 280 2600 0 0 {name=lMNSW3g lab=S3}
C {devices/lab_pin.sym} 320 2630 0 1 {name=lMNSW3s lab=OUT3}
C {devices/lab_pin.sym} 320 2600 0 1 {name=lMNSW3b lab=VSS}
T {series switch to OUT3} 240 2645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2600 0 0 {name=MPSW3 L=0.5 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 2630 0 1 {name=lMPSW3d lab=O3}
C {devices/lab_pin.sym} 580 2600 0 0 {name=lMPSW3g lab=S3B}
C {devices/lab_pin.sym} 620 2570 0 1 {name=lMPSW3s lab=OUT3}
C {devices/lab_pin.sym} 620 2600 0 1 {name=lMPSW3b lab=AVDD}
T {Output clamp on loss of bias} 260 2800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2900 0 0 {name=MNLOSS L=8 W=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 1 {name=lLOSS1 lab=LOSSN}
C {devices/lab_pin.sym} 280 2900 0 0 {name=lLOSS2 lab=NBIAS}
C {devices/lab_pin.sym} 320 2930 0 1 {name=lLOSS3 lab=VSS}
C {devices/lab_pin.sym} 320 2900 0 1 {name=lLOSS4 lab=VSS}
T {copy of MNB0: sinks 200 nA, over four times the weak stack} 240 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2900 0 0 {name=MPWK1 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 2870 0 1 {name=lLOSS5 lab=AVDD}
C {devices/lab_pin.sym} 580 2900 0 0 {name=lLOSS6 lab=VREF}
C {devices/lab_pin.sym} 620 2930 0 1 {name=lLOSS7 lab=WK1}
C {devices/lab_pin.sym} 620 2900 0 1 {name=lLOSS8 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3000 0 0 {name=MPWK2 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 2970 0 1 {name=lLOSS9 lab=WK1}
C {devices/lab_pin.sym} 580 3000 0 0 {name=lLOSS10 lab=VREF}
C {devices/lab_pin.sym} 620 3030 0 1 {name=lLOSS11 lab=WK2}
C {devices/lab_pin.sym} 620 3000 0 1 {name=lLOSS12 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3100 0 0 {name=MPWK3 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 3070 0 1 {name=lLOSS13 lab=WK2}
C {devices/lab_pin.sym} 580 3100 0 0 {name=lLOSS14 lab=VREF}
C {devices/lab_pin.sym} 620 3130 0 1 {name=lLOSS15 lab=WK3}
C {devices/lab_pin.sym} 620 3100 0 1 {name=lLOSS16 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3200 0 0 {name=MPWK4 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 1 {name=lLOSS17 lab=WK3}
C {devices/lab_pin.sym} 580 3200 0 0 {name=lLOSS18 lab=VREF}
C {devices/lab_pin.sym} 620 3230 0 1 {name=lLOSS19 lab=WK4}
C {devices/lab_pin.sym} 620 3200 0 1 {name=lLOSS20 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3300 0 0 {name=MPWK5 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 3270 0 1 {name=lLOSS21 lab=WK4}
C {devices/lab_pin.sym} 580 3300 0 0 {name=lLOSS22 lab=VREF}
C {devices/lab_pin.sym} 620 3330 0 1 {name=lLOSS23 lab=WK5}
C {devices/lab_pin.sym} 620 3300 0 1 {name=lLOSS24 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 3400 0 0 {name=MPWK6 L=20 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 3370 0 1 {name=lLOSS25 lab=WK5}
C {devices/lab_pin.sym} 580 3400 0 0 {name=lLOSS26 lab=VREF}
C {devices/lab_pin.sym} 620 3430 0 1 {name=lLOSS27 lab=LOSSN}
C {devices/lab_pin.sym} 620 3400 0 1 {name=lLOSS28 lab=AVDD}
T {weak stack, 120 um long on VREF: 13 to 47 nA} 540 3500 0 0 0.2 0.2 {}
T {lifts LOSSN to AVDD only when NBIAS carries nothing} 540 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 2900 0 0 {name=MPLOSS L=8 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 2870 0 1 {name=lLOSS29 lab=AVDD}
C {devices/lab_pin.sym} 880 2900 0 0 {name=lLOSS30 lab=IB}
C {devices/lab_pin.sym} 920 2930 0 1 {name=lLOSS31 lab=LOSSP}
C {devices/lab_pin.sym} 920 2900 0 1 {name=lLOSS32 lab=AVDD}
T {copy of one IB unit: holds LOSSP at AVDD, no current} 840 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2900 0 0 {name=MNLOSSI L=2 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 1 {name=lLOSS33 lab=LOSSP}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=lLOSS34 lab=LOSSN}
C {devices/lab_pin.sym} 1220 2930 0 1 {name=lLOSS35 lab=VSS}
C {devices/lab_pin.sym} 1220 2900 0 1 {name=lLOSS36 lab=VSS}
T {pulls LOSSP low when LOSSN is high} 1140 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2900 0 0 {name=MNCLAMP L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2870 0 1 {name=lLOSS37 lab=VN}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=lLOSS38 lab=LOSSN}
C {devices/lab_pin.sym} 1520 2930 0 1 {name=lLOSS39 lab=VSS}
C {devices/lab_pin.sym} 1520 2900 0 1 {name=lLOSS40 lab=VSS}
T {small: adds under 1 fF to VN} 1440 2945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2900 0 0 {name=MPCLAMP L=2 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2870 0 1 {name=lLOSS41 lab=AVDD}
C {devices/lab_pin.sym} 1780 2900 0 0 {name=lLOSS42 lab=LOSSP}
C {devices/lab_pin.sym} 1820 2930 0 1 {name=lLOSS43 lab=VP}
C {devices/lab_pin.sym} 1820 2900 0 1 {name=lLOSS44 lab=AVDD}
T {small: adds under 1 fF to VP} 1740 2945 0 0 0.2 0.2 {}
T {Branch exchange at every DEM phase} 260 1700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1800 0 0 {name=MNXA1 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=lMNXA1d lab=OA}
C {devices/lab_pin.sym} 280 1800 0 0 {name=lMNXA1g lab=DEM}
C {devices/lab_pin.sym} 320 1830 0 1 {name=lMNXA1s lab=OUT1}
C {devices/lab_pin.sym} 320 1800 0 1 {name=lMNXA1b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=MPXA1 L=1 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=lMPXA1d lab=OA}
C {devices/lab_pin.sym} 580 1800 0 0 {name=lMPXA1g lab=DEMB}
C {devices/lab_pin.sym} 620 1830 0 1 {name=lMPXA1s lab=OUT1}
C {devices/lab_pin.sym} 620 1800 0 1 {name=lMPXA1b lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1800 0 0 {name=MNXB1 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 1 {name=lMNXB1d lab=OB}
C {devices/lab_pin.sym} 880 1800 0 0 {name=lMNXB1g lab=DEM}
C {devices/lab_pin.sym} 920 1830 0 1 {name=lMNXB1s lab=OUT2}
C {devices/lab_pin.sym} 920 1800 0 1 {name=lMNXB1b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1800 0 0 {name=MPXB1 L=1 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=lMPXB1d lab=OB}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lMPXB1g lab=DEMB}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=lMPXB1s lab=OUT2}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=lMPXB1b lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1800 0 0 {name=MNXA2 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=lMNXA2d lab=OA}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=lMNXA2g lab=DEMB}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=lMNXA2s lab=OUT2}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=lMNXA2b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1800 0 0 {name=MPXA2 L=1 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=lMPXA2d lab=OA}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=lMPXA2g lab=DEM}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=lMPXA2s lab=OUT2}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=lMPXA2b lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 1800 0 0 {name=MNXB2 L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=lMNXB2d lab=OB}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=lMNXB2g lab=DEMB}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=lMNXB2s lab=OUT1}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=lMNXB2b lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1800 0 0 {name=MPXB2 L=1 W=0.84 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1770 0 1 {name=lMPXB2d lab=OB}
C {devices/lab_pin.sym} 2380 1800 0 0 {name=lMPXB2g lab=DEM}
C {devices/lab_pin.sym} 2420 1830 0 1 {name=lMPXB2s lab=OUT1}
C {devices/lab_pin.sym} 2420 1800 0 1 {name=lMPXB2b lab=AVDD}
T {NMOS at L = 2 um: shorter ones give NaN thermal noise when fully on} 240 1845 0 0 0.2 0.2 {}
T {small, PMOS channel area equal to the NMOS: edge charge on a 2 pF pad} 240 1865 0 0 0.2 0.2 {}
T {both roles hold the drain at VREF, so the exchange moves no charge} 840 1845 0 0 0.2 0.2 {}
