v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cc_core translinear conveyor} 20 20 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 120 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} 40 150 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} 40 210 0 0 {name=p4 lab=X1}
C {devices/iopin.sym} 40 240 0 0 {name=p5 lab=X2}
C {devices/ipin.sym} 40 270 0 0 {name=p6 lab=REG}
C {devices/opin.sym} 40 300 0 0 {name=p7 lab=SUM}
C {devices/iopin.sym} 40 330 0 0 {name=p8 lab=IB}
T {bias from IB} 200 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=MPIB L=20 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l1 lab=pib}
C {devices/lab_pin.sym} 280 500 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 320 470 0 1 {name=l3 lab=AVDD}
C {devices/lab_pin.sym} 320 500 0 1 {name=l4 lab=AVDD}
T {IB diode, 100 nA, two units} 260 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 500 0 0 {name=MPIBC L=4 W=32 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 1 {name=l5 lab=IB}
C {devices/lab_pin.sym} 620 500 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 660 470 0 1 {name=l7 lab=pib}
C {devices/lab_pin.sym} 660 500 0 1 {name=l8 lab=pib}
T {wide cascode on the same gate} 600 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 500 0 0 {name=MPA1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l9 lab=pa1}
C {devices/lab_pin.sym} 960 500 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l11 lab=AVDD}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l12 lab=AVDD}
T {long L for bias matching} 940 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 500 0 0 {name=MPA1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l13 lab=A1}
C {devices/lab_pin.sym} 1300 500 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 1340 470 0 1 {name=l15 lab=pa1}
C {devices/lab_pin.sym} 1340 500 0 1 {name=l16 lab=pa1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 500 0 0 {name=MPA2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 530 0 1 {name=l17 lab=pa2}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 1680 470 0 1 {name=l19 lab=AVDD}
C {devices/lab_pin.sym} 1680 500 0 1 {name=l20 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 500 0 0 {name=MPA2C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l21 lab=A2}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l23 lab=pa2}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l24 lab=pa2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 760 0 0 {name=MPR L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 1 {name=l25 lab=pr}
C {devices/lab_pin.sym} 280 760 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 320 730 0 1 {name=l27 lab=AVDD}
C {devices/lab_pin.sym} 320 760 0 1 {name=l28 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 760 0 0 {name=MPRC L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 790 0 1 {name=l29 lab=BN}
C {devices/lab_pin.sym} 620 760 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 660 730 0 1 {name=l31 lab=pr}
C {devices/lab_pin.sym} 660 760 0 1 {name=l32 lab=pr}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 760 0 0 {name=MNR L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l33 lab=nr}
C {devices/lab_pin.sym} 960 760 0 0 {name=l34 lab=BN}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1000 760 0 1 {name=l36 lab=VSS}
T {NMOS reference diode} 940 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 760 0 0 {name=MNRC L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l37 lab=BN}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l38 lab=BN}
C {devices/lab_pin.sym} 1340 790 0 1 {name=l39 lab=nr}
C {devices/lab_pin.sym} 1340 760 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 760 0 0 {name=MNB1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l41 lab=nb1}
C {devices/lab_pin.sym} 1640 760 0 0 {name=l42 lab=BN}
C {devices/lab_pin.sym} 1680 790 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1680 760 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 760 0 0 {name=MNB1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l45 lab=B1}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l46 lab=BN}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l47 lab=nb1}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1020 0 0 {name=MNB2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 990 0 1 {name=l49 lab=nb2}
C {devices/lab_pin.sym} 280 1020 0 0 {name=l50 lab=BN}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1020 0 0 {name=MNB2C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 990 0 1 {name=l53 lab=B2}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l54 lab=BN}
C {devices/lab_pin.sym} 660 1050 0 1 {name=l55 lab=nb2}
C {devices/lab_pin.sym} 660 1020 0 1 {name=l56 lab=VSS}
T {translinear followers} 200 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1280 0 0 {name=MN31 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l57 lab=A1}
C {devices/lab_pin.sym} 280 1280 0 0 {name=l58 lab=A1}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l59 lab=REG}
C {devices/lab_pin.sym} 320 1280 0 1 {name=l60 lab=REG}
T {p-well over deep n-well, tied to source} 260 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1280 0 0 {name=MP31 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1310 0 1 {name=l61 lab=B1}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l62 lab=B1}
C {devices/lab_pin.sym} 660 1250 0 1 {name=l63 lab=REG}
C {devices/lab_pin.sym} 660 1280 0 1 {name=l64 lab=REG}
T {own n-well, tied to source} 600 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1280 0 0 {name=MN11 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1250 0 1 {name=l65 lab=DN1}
C {devices/lab_pin.sym} 960 1280 0 0 {name=l66 lab=A1}
C {devices/lab_pin.sym} 1000 1310 0 1 {name=l67 lab=X1}
C {devices/lab_pin.sym} 1000 1280 0 1 {name=l68 lab=X1}
T {weak inversion for low Rx} 940 1325 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1280 0 0 {name=MP11 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1310 0 1 {name=l69 lab=DP1}
C {devices/lab_pin.sym} 1300 1280 0 0 {name=l70 lab=B1}
C {devices/lab_pin.sym} 1340 1250 0 1 {name=l71 lab=X1}
C {devices/lab_pin.sym} 1340 1280 0 1 {name=l72 lab=X1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 1280 0 0 {name=MN32 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1250 0 1 {name=l73 lab=A2}
C {devices/lab_pin.sym} 1640 1280 0 0 {name=l74 lab=A2}
C {devices/lab_pin.sym} 1680 1310 0 1 {name=l75 lab=VREF}
C {devices/lab_pin.sym} 1680 1280 0 1 {name=l76 lab=VREF}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1280 0 0 {name=MP32 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l77 lab=B2}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l78 lab=B2}
C {devices/lab_pin.sym} 2020 1250 0 1 {name=l79 lab=VREF}
C {devices/lab_pin.sym} 2020 1280 0 1 {name=l80 lab=VREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1540 0 0 {name=MN12 L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l81 lab=DN2}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l82 lab=A2}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l83 lab=X2}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l84 lab=X2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1540 0 0 {name=MP12 L=4 W=16 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 1 {name=l85 lab=DP2}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l86 lab=B2}
C {devices/lab_pin.sym} 660 1510 0 1 {name=l87 lab=X2}
C {devices/lab_pin.sym} 660 1540 0 1 {name=l88 lab=X2}
T {follower mirror inputs} 200 1730 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1800 0 0 {name=MPD1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l89 lab=pd1}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l90 lab=DN1}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l91 lab=AVDD}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l92 lab=AVDD}
T {strong inversion, long L for low flicker} 260 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1800 0 0 {name=MPD1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 1830 0 1 {name=l93 lab=DN1}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l94 lab=DN1}
C {devices/lab_pin.sym} 660 1770 0 1 {name=l95 lab=pd1}
C {devices/lab_pin.sym} 660 1800 0 1 {name=l96 lab=pd1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 1800 0 0 {name=MND1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l97 lab=nd1}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l98 lab=DP1}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1000 1800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1800 0 0 {name=MND1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1770 0 1 {name=l101 lab=DP1}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l102 lab=DP1}
C {devices/lab_pin.sym} 1340 1830 0 1 {name=l103 lab=nd1}
C {devices/lab_pin.sym} 1340 1800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 1800 0 0 {name=MPD2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l105 lab=pd2}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=l106 lab=DN2}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l107 lab=AVDD}
C {devices/lab_pin.sym} 1680 1800 0 1 {name=l108 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MPD2C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l109 lab=DN2}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l110 lab=DN2}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l111 lab=pd2}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l112 lab=pd2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2060 0 0 {name=MND2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l113 lab=nd2}
C {devices/lab_pin.sym} 280 2060 0 0 {name=l114 lab=DP2}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 320 2060 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2060 0 0 {name=MND2C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l117 lab=DP2}
C {devices/lab_pin.sym} 620 2060 0 0 {name=l118 lab=DP2}
C {devices/lab_pin.sym} 660 2090 0 1 {name=l119 lab=nd2}
C {devices/lab_pin.sym} 660 2060 0 1 {name=l120 lab=VSS}
T {X1 second stage} 200 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2320 0 0 {name=MPS1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l121 lab=ps1}
C {devices/lab_pin.sym} 280 2320 0 0 {name=l122 lab=DN1}
C {devices/lab_pin.sym} 320 2290 0 1 {name=l123 lab=AVDD}
C {devices/lab_pin.sym} 320 2320 0 1 {name=l124 lab=AVDD}
T {extra 1:1 stage for X1} 260 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2320 0 0 {name=MPS1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2350 0 1 {name=l125 lab=EN1}
C {devices/lab_pin.sym} 620 2320 0 0 {name=l126 lab=DN1}
C {devices/lab_pin.sym} 660 2290 0 1 {name=l127 lab=ps1}
C {devices/lab_pin.sym} 660 2320 0 1 {name=l128 lab=ps1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 2320 0 0 {name=MNE1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2290 0 1 {name=l129 lab=ne1}
C {devices/lab_pin.sym} 960 2320 0 0 {name=l130 lab=EN1}
C {devices/lab_pin.sym} 1000 2350 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1000 2320 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2320 0 0 {name=MNE1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2290 0 1 {name=l133 lab=EN1}
C {devices/lab_pin.sym} 1300 2320 0 0 {name=l134 lab=EN1}
C {devices/lab_pin.sym} 1340 2350 0 1 {name=l135 lab=ne1}
C {devices/lab_pin.sym} 1340 2320 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 2320 0 0 {name=MNS1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2290 0 1 {name=l137 lab=ns1}
C {devices/lab_pin.sym} 1640 2320 0 0 {name=l138 lab=DP1}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1680 2320 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2320 0 0 {name=MNS1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2290 0 1 {name=l141 lab=EP1}
C {devices/lab_pin.sym} 1980 2320 0 0 {name=l142 lab=DP1}
C {devices/lab_pin.sym} 2020 2350 0 1 {name=l143 lab=ns1}
C {devices/lab_pin.sym} 2020 2320 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2580 0 0 {name=MPE1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2610 0 1 {name=l145 lab=pe1}
C {devices/lab_pin.sym} 280 2580 0 0 {name=l146 lab=EP1}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l147 lab=AVDD}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l148 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2580 0 0 {name=MPE1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2610 0 1 {name=l149 lab=EP1}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l150 lab=EP1}
C {devices/lab_pin.sym} 660 2550 0 1 {name=l151 lab=pe1}
C {devices/lab_pin.sym} 660 2580 0 1 {name=l152 lab=pe1}
T {outputs to SUM} 200 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2840 0 0 {name=MPO1 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l153 lab=po1}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l154 lab=EP1}
C {devices/lab_pin.sym} 320 2810 0 1 {name=l155 lab=AVDD}
C {devices/lab_pin.sym} 320 2840 0 1 {name=l156 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2840 0 0 {name=MPO1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2870 0 1 {name=l157 lab=SUM}
C {devices/lab_pin.sym} 620 2840 0 0 {name=l158 lab=EP1}
C {devices/lab_pin.sym} 660 2810 0 1 {name=l159 lab=po1}
C {devices/lab_pin.sym} 660 2840 0 1 {name=l160 lab=po1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 2840 0 0 {name=MNO1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2810 0 1 {name=l161 lab=no1}
C {devices/lab_pin.sym} 960 2840 0 0 {name=l162 lab=EN1}
C {devices/lab_pin.sym} 1000 2870 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1000 2840 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2840 0 0 {name=MNO1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2810 0 1 {name=l165 lab=SUM}
C {devices/lab_pin.sym} 1300 2840 0 0 {name=l166 lab=EN1}
C {devices/lab_pin.sym} 1340 2870 0 1 {name=l167 lab=no1}
C {devices/lab_pin.sym} 1340 2840 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 2840 0 0 {name=MPO2 L=20 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2870 0 1 {name=l169 lab=po2}
C {devices/lab_pin.sym} 1640 2840 0 0 {name=l170 lab=DN2}
C {devices/lab_pin.sym} 1680 2810 0 1 {name=l171 lab=AVDD}
C {devices/lab_pin.sym} 1680 2840 0 1 {name=l172 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2840 0 0 {name=MPO2C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2870 0 1 {name=l173 lab=SUM}
C {devices/lab_pin.sym} 1980 2840 0 0 {name=l174 lab=DN2}
C {devices/lab_pin.sym} 2020 2810 0 1 {name=l175 lab=po2}
C {devices/lab_pin.sym} 2020 2840 0 1 {name=l176 lab=po2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 3100 0 0 {name=MNO2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 3070 0 1 {name=l177 lab=no2}
C {devices/lab_pin.sym} 280 3100 0 0 {name=l178 lab=DP2}
C {devices/lab_pin.sym} 320 3130 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 320 3100 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3100 0 0 {name=MNO2C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 3070 0 1 {name=l181 lab=SUM}
C {devices/lab_pin.sym} 620 3100 0 0 {name=l182 lab=DP2}
C {devices/lab_pin.sym} 660 3130 0 1 {name=l183 lab=no2}
C {devices/lab_pin.sym} 660 3100 0 1 {name=l184 lab=VSS}
T {wire load estimate} 200 3330 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 3400 0 0 {name=Cw_A1 value=2f}
C {devices/lab_pin.sym} 300 3370 0 1 {name=l185 lab=A1}
C {devices/lab_pin.sym} 300 3430 0 1 {name=l186 lab=VSS}
C {devices/capa.sym} 500 3400 0 0 {name=Cw_B1 value=2f}
C {devices/lab_pin.sym} 500 3370 0 1 {name=l187 lab=B1}
C {devices/lab_pin.sym} 500 3430 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 700 3400 0 0 {name=Cw_A2 value=2f}
C {devices/lab_pin.sym} 700 3370 0 1 {name=l189 lab=A2}
C {devices/lab_pin.sym} 700 3430 0 1 {name=l190 lab=VSS}
C {devices/capa.sym} 900 3400 0 0 {name=Cw_B2 value=2f}
C {devices/lab_pin.sym} 900 3370 0 1 {name=l191 lab=B2}
C {devices/lab_pin.sym} 900 3430 0 1 {name=l192 lab=VSS}
C {devices/capa.sym} 1100 3400 0 0 {name=Cw_DN1 value=2f}
C {devices/lab_pin.sym} 1100 3370 0 1 {name=l193 lab=DN1}
C {devices/lab_pin.sym} 1100 3430 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 1300 3400 0 0 {name=Cw_DP1 value=2f}
C {devices/lab_pin.sym} 1300 3370 0 1 {name=l195 lab=DP1}
C {devices/lab_pin.sym} 1300 3430 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 1500 3400 0 0 {name=Cw_DN2 value=2f}
C {devices/lab_pin.sym} 1500 3370 0 1 {name=l197 lab=DN2}
C {devices/lab_pin.sym} 1500 3430 0 1 {name=l198 lab=VSS}
C {devices/capa.sym} 1700 3400 0 0 {name=Cw_DP2 value=2f}
C {devices/lab_pin.sym} 1700 3370 0 1 {name=l199 lab=DP2}
C {devices/lab_pin.sym} 1700 3430 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 1900 3400 0 0 {name=Cw_EN1 value=2f}
C {devices/lab_pin.sym} 1900 3370 0 1 {name=l201 lab=EN1}
C {devices/lab_pin.sym} 1900 3430 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 2100 3400 0 0 {name=Cw_EP1 value=2f}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l203 lab=EP1}
C {devices/lab_pin.sym} 2100 3430 0 1 {name=l204 lab=VSS}
C {devices/capa.sym} 2300 3400 0 0 {name=Cw_REG value=5f}
C {devices/lab_pin.sym} 2300 3370 0 1 {name=l205 lab=REG}
C {devices/lab_pin.sym} 2300 3430 0 1 {name=l206 lab=VSS}
T {Each mirror device sits under a wide cascode on its own gate, so main drains match without a cascode bias line.} 200 380 0 0 0.25 0.25 {}
T {Follower 1 takes its level shift from REG and follower 2 from VREF.} 200 410 0 0 0.25 0.25 {}
