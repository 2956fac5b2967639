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
C {devices/ipin.sym} 40 360 0 0 {name=p9 lab=DEM}
C {devices/ipin.sym} 40 390 0 0 {name=p10 lab=DEMB}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1800 0 0 {name=MPD1 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l89 lab=pd1_low}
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
C {devices/lab_pin.sym} 1000 1770 0 1 {name=l97 lab=nd1_low}
C {devices/lab_pin.sym} 960 1800 0 0 {name=l98 lab=DP1}
C {devices/lab_pin.sym} 1000 1830 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1000 1800 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 1800 0 0 {name=MND1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1770 0 1 {name=l101 lab=DP1}
C {devices/lab_pin.sym} 1300 1800 0 0 {name=l102 lab=DP1}
C {devices/lab_pin.sym} 1340 1830 0 1 {name=l103 lab=nd1}
C {devices/lab_pin.sym} 1340 1800 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 1800 0 0 {name=MPD2 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l105 lab=pd2_low}
C {devices/lab_pin.sym} 1640 1800 0 0 {name=l106 lab=DN2}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l107 lab=AVDD}
C {devices/lab_pin.sym} 1680 1800 0 1 {name=l108 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1800 0 0 {name=MPD2C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1830 0 1 {name=l109 lab=DN2}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l110 lab=DN2}
C {devices/lab_pin.sym} 2020 1770 0 1 {name=l111 lab=pd2}
C {devices/lab_pin.sym} 2020 1800 0 1 {name=l112 lab=pd2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 2060 0 0 {name=MND2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l113 lab=nd2_low}
C {devices/lab_pin.sym} 280 2060 0 0 {name=l114 lab=DP2}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 320 2060 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2060 0 0 {name=MND2C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2030 0 1 {name=l117 lab=DP2}
C {devices/lab_pin.sym} 620 2060 0 0 {name=l118 lab=DP2}
C {devices/lab_pin.sym} 660 2090 0 1 {name=l119 lab=nd2}
C {devices/lab_pin.sym} 660 2060 0 1 {name=l120 lab=VSS}
T {X1 second stage} 200 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2320 0 0 {name=MPS1 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l121 lab=ps1_low}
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
C {devices/lab_pin.sym} 1000 2290 0 1 {name=l129 lab=ne1_low}
C {devices/lab_pin.sym} 960 2320 0 0 {name=l130 lab=EN1}
C {devices/lab_pin.sym} 1000 2350 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1000 2320 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2320 0 0 {name=MNE1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2290 0 1 {name=l133 lab=EN1}
C {devices/lab_pin.sym} 1300 2320 0 0 {name=l134 lab=EN1}
C {devices/lab_pin.sym} 1340 2350 0 1 {name=l135 lab=ne1}
C {devices/lab_pin.sym} 1340 2320 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 2320 0 0 {name=MNS1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2290 0 1 {name=l137 lab=ns1_low}
C {devices/lab_pin.sym} 1640 2320 0 0 {name=l138 lab=DP1}
C {devices/lab_pin.sym} 1680 2350 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 1680 2320 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2320 0 0 {name=MNS1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2290 0 1 {name=l141 lab=EP1}
C {devices/lab_pin.sym} 1980 2320 0 0 {name=l142 lab=DP1}
C {devices/lab_pin.sym} 2020 2350 0 1 {name=l143 lab=ns1}
C {devices/lab_pin.sym} 2020 2320 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2580 0 0 {name=MPE1 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2610 0 1 {name=l145 lab=pe1_low}
C {devices/lab_pin.sym} 280 2580 0 0 {name=l146 lab=EP1}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l147 lab=AVDD}
C {devices/lab_pin.sym} 320 2580 0 1 {name=l148 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2580 0 0 {name=MPE1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2610 0 1 {name=l149 lab=EP1}
C {devices/lab_pin.sym} 620 2580 0 0 {name=l150 lab=EP1}
C {devices/lab_pin.sym} 660 2550 0 1 {name=l151 lab=pe1}
C {devices/lab_pin.sym} 660 2580 0 1 {name=l152 lab=pe1}
T {outputs to SUM} 200 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 2840 0 0 {name=MPO1 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l153 lab=po1_low}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l154 lab=EP1}
C {devices/lab_pin.sym} 320 2810 0 1 {name=l155 lab=AVDD}
C {devices/lab_pin.sym} 320 2840 0 1 {name=l156 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 2840 0 0 {name=MPO1C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 2870 0 1 {name=l157 lab=SUM}
C {devices/lab_pin.sym} 620 2840 0 0 {name=l158 lab=EP1}
C {devices/lab_pin.sym} 660 2810 0 1 {name=l159 lab=po1}
C {devices/lab_pin.sym} 660 2840 0 1 {name=l160 lab=po1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 2840 0 0 {name=MNO1 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2810 0 1 {name=l161 lab=no1_low}
C {devices/lab_pin.sym} 960 2840 0 0 {name=l162 lab=EN1}
C {devices/lab_pin.sym} 1000 2870 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1000 2840 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2840 0 0 {name=MNO1C L=4 W=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2810 0 1 {name=l165 lab=SUM}
C {devices/lab_pin.sym} 1300 2840 0 0 {name=l166 lab=EN1}
C {devices/lab_pin.sym} 1340 2870 0 1 {name=l167 lab=no1}
C {devices/lab_pin.sym} 1340 2840 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1660 2840 0 0 {name=MPO2 L=20 W=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 2870 0 1 {name=l169 lab=po2_low}
C {devices/lab_pin.sym} 1640 2840 0 0 {name=l170 lab=DN2}
C {devices/lab_pin.sym} 1680 2810 0 1 {name=l171 lab=AVDD}
C {devices/lab_pin.sym} 1680 2840 0 1 {name=l172 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2840 0 0 {name=MPO2C L=4 W=32 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2870 0 1 {name=l173 lab=SUM}
C {devices/lab_pin.sym} 1980 2840 0 0 {name=l174 lab=DN2}
C {devices/lab_pin.sym} 2020 2810 0 1 {name=l175 lab=po2}
C {devices/lab_pin.sym} 2020 2840 0 1 {name=l176 lab=po2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 3100 0 0 {name=MNO2 L=20 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 3070 0 1 {name=l177 lab=no2_low}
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
T {DEM switches} 200 3530 0 0 0.3 0.3 {}
T {Each lower device feeds its own side's intermediate node through an S switch and the other side's through an X switch.} 200 3560 0 0 0.2 0.2 {}
T {Both intermediate nodes sit within a few mV of each other, so moving a drain between them carries almost no charge.} 200 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 3660 0 0 {name=MPD1S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 3690 0 1 {name=l207 lab=pd1_low}
C {devices/lab_pin.sym} 280 3660 0 0 {name=l208 lab=DEM}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l209 lab=pd1}
C {devices/lab_pin.sym} 320 3660 0 1 {name=l210 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 3660 0 0 {name=MPD1X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 3690 0 1 {name=l211 lab=pd1_low}
C {devices/lab_pin.sym} 620 3660 0 0 {name=l212 lab=DEMB}
C {devices/lab_pin.sym} 660 3630 0 1 {name=l213 lab=ps1}
C {devices/lab_pin.sym} 660 3660 0 1 {name=l214 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 3660 0 0 {name=MPS1S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3690 0 1 {name=l215 lab=ps1_low}
C {devices/lab_pin.sym} 960 3660 0 0 {name=l216 lab=DEM}
C {devices/lab_pin.sym} 1000 3630 0 1 {name=l217 lab=ps1}
C {devices/lab_pin.sym} 1000 3660 0 1 {name=l218 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 3660 0 0 {name=MPS1X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3690 0 1 {name=l219 lab=ps1_low}
C {devices/lab_pin.sym} 1300 3660 0 0 {name=l220 lab=DEMB}
C {devices/lab_pin.sym} 1340 3630 0 1 {name=l221 lab=pd1}
C {devices/lab_pin.sym} 1340 3660 0 1 {name=l222 lab=AVDD}
T {minimum size: 1 mV drop at 50 nA, least channel charge} 260 3705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 3860 0 0 {name=MND1S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 3890 0 1 {name=l223 lab=nd1}
C {devices/lab_pin.sym} 280 3860 0 0 {name=l224 lab=DEMB}
C {devices/lab_pin.sym} 320 3830 0 1 {name=l225 lab=nd1_low}
C {devices/lab_pin.sym} 320 3860 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 3860 0 0 {name=MND1X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 3890 0 1 {name=l227 lab=ns1}
C {devices/lab_pin.sym} 620 3860 0 0 {name=l228 lab=DEM}
C {devices/lab_pin.sym} 660 3830 0 1 {name=l229 lab=nd1_low}
C {devices/lab_pin.sym} 660 3860 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 3860 0 0 {name=MNS1S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3890 0 1 {name=l231 lab=ns1}
C {devices/lab_pin.sym} 960 3860 0 0 {name=l232 lab=DEMB}
C {devices/lab_pin.sym} 1000 3830 0 1 {name=l233 lab=ns1_low}
C {devices/lab_pin.sym} 1000 3860 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 3860 0 0 {name=MNS1X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3890 0 1 {name=l235 lab=nd1}
C {devices/lab_pin.sym} 1300 3860 0 0 {name=l236 lab=DEM}
C {devices/lab_pin.sym} 1340 3830 0 1 {name=l237 lab=ns1_low}
C {devices/lab_pin.sym} 1340 3860 0 1 {name=l238 lab=VSS}
T {L=2: at L under 1.5 the kit's model gives a fully-on switch negative thermal noise (NaN in .noise)} 260 3905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 4060 0 0 {name=MNE1S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 4090 0 1 {name=l239 lab=ne1}
C {devices/lab_pin.sym} 280 4060 0 0 {name=l240 lab=DEMB}
C {devices/lab_pin.sym} 320 4030 0 1 {name=l241 lab=ne1_low}
C {devices/lab_pin.sym} 320 4060 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 4060 0 0 {name=MNE1X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 4090 0 1 {name=l243 lab=no1}
C {devices/lab_pin.sym} 620 4060 0 0 {name=l244 lab=DEM}
C {devices/lab_pin.sym} 660 4030 0 1 {name=l245 lab=ne1_low}
C {devices/lab_pin.sym} 660 4060 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 4060 0 0 {name=MNO1S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4090 0 1 {name=l247 lab=no1}
C {devices/lab_pin.sym} 960 4060 0 0 {name=l248 lab=DEMB}
C {devices/lab_pin.sym} 1000 4030 0 1 {name=l249 lab=no1_low}
C {devices/lab_pin.sym} 1000 4060 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 4060 0 0 {name=MNO1X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4090 0 1 {name=l251 lab=ne1}
C {devices/lab_pin.sym} 1300 4060 0 0 {name=l252 lab=DEM}
C {devices/lab_pin.sym} 1340 4030 0 1 {name=l253 lab=no1_low}
C {devices/lab_pin.sym} 1340 4060 0 1 {name=l254 lab=VSS}
T {L=2: at L under 1.5 the kit's model gives a fully-on switch negative thermal noise (NaN in .noise)} 260 4105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 4260 0 0 {name=MPE1S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 4290 0 1 {name=l255 lab=pe1_low}
C {devices/lab_pin.sym} 280 4260 0 0 {name=l256 lab=DEM}
C {devices/lab_pin.sym} 320 4230 0 1 {name=l257 lab=pe1}
C {devices/lab_pin.sym} 320 4260 0 1 {name=l258 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 4260 0 0 {name=MPE1X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 4290 0 1 {name=l259 lab=pe1_low}
C {devices/lab_pin.sym} 620 4260 0 0 {name=l260 lab=DEMB}
C {devices/lab_pin.sym} 660 4230 0 1 {name=l261 lab=po1}
C {devices/lab_pin.sym} 660 4260 0 1 {name=l262 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 4260 0 0 {name=MPO1S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4290 0 1 {name=l263 lab=po1_low}
C {devices/lab_pin.sym} 960 4260 0 0 {name=l264 lab=DEM}
C {devices/lab_pin.sym} 1000 4230 0 1 {name=l265 lab=po1}
C {devices/lab_pin.sym} 1000 4260 0 1 {name=l266 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 4260 0 0 {name=MPO1X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4290 0 1 {name=l267 lab=po1_low}
C {devices/lab_pin.sym} 1300 4260 0 0 {name=l268 lab=DEMB}
C {devices/lab_pin.sym} 1340 4230 0 1 {name=l269 lab=pe1}
C {devices/lab_pin.sym} 1340 4260 0 1 {name=l270 lab=AVDD}
T {minimum size: 1 mV drop at 50 nA, least channel charge} 260 4305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 4460 0 0 {name=MPD2S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 4490 0 1 {name=l271 lab=pd2_low}
C {devices/lab_pin.sym} 280 4460 0 0 {name=l272 lab=DEM}
C {devices/lab_pin.sym} 320 4430 0 1 {name=l273 lab=pd2}
C {devices/lab_pin.sym} 320 4460 0 1 {name=l274 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 4460 0 0 {name=MPD2X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 4490 0 1 {name=l275 lab=pd2_low}
C {devices/lab_pin.sym} 620 4460 0 0 {name=l276 lab=DEMB}
C {devices/lab_pin.sym} 660 4430 0 1 {name=l277 lab=po2}
C {devices/lab_pin.sym} 660 4460 0 1 {name=l278 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 4460 0 0 {name=MPO2S L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4490 0 1 {name=l279 lab=po2_low}
C {devices/lab_pin.sym} 960 4460 0 0 {name=l280 lab=DEM}
C {devices/lab_pin.sym} 1000 4430 0 1 {name=l281 lab=po2}
C {devices/lab_pin.sym} 1000 4460 0 1 {name=l282 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 4460 0 0 {name=MPO2X L=0.5 W=0.42 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4490 0 1 {name=l283 lab=po2_low}
C {devices/lab_pin.sym} 1300 4460 0 0 {name=l284 lab=DEMB}
C {devices/lab_pin.sym} 1340 4430 0 1 {name=l285 lab=pd2}
C {devices/lab_pin.sym} 1340 4460 0 1 {name=l286 lab=AVDD}
T {minimum size: 1 mV drop at 50 nA, least channel charge} 260 4505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 4660 0 0 {name=MND2S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 4690 0 1 {name=l287 lab=nd2}
C {devices/lab_pin.sym} 280 4660 0 0 {name=l288 lab=DEMB}
C {devices/lab_pin.sym} 320 4630 0 1 {name=l289 lab=nd2_low}
C {devices/lab_pin.sym} 320 4660 0 1 {name=l290 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 4660 0 0 {name=MND2X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 4690 0 1 {name=l291 lab=no2}
C {devices/lab_pin.sym} 620 4660 0 0 {name=l292 lab=DEM}
C {devices/lab_pin.sym} 660 4630 0 1 {name=l293 lab=nd2_low}
C {devices/lab_pin.sym} 660 4660 0 1 {name=l294 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 4660 0 0 {name=MNO2S L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4690 0 1 {name=l295 lab=no2}
C {devices/lab_pin.sym} 960 4660 0 0 {name=l296 lab=DEMB}
C {devices/lab_pin.sym} 1000 4630 0 1 {name=l297 lab=no2_low}
C {devices/lab_pin.sym} 1000 4660 0 1 {name=l298 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 4660 0 0 {name=MNO2X L=2 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4690 0 1 {name=l299 lab=nd2}
C {devices/lab_pin.sym} 1300 4660 0 0 {name=l300 lab=DEM}
C {devices/lab_pin.sym} 1340 4630 0 1 {name=l301 lab=no2_low}
C {devices/lab_pin.sym} 1340 4660 0 1 {name=l302 lab=VSS}
T {L=2: at L under 1.5 the kit's model gives a fully-on switch negative thermal noise (NaN in .noise)} 260 4705 0 0 0.15 0.15 {}
T {DEM wire load estimate} 200 4850 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 4920 0 0 {name=Cw_pd1_low value=2f}
C {devices/lab_pin.sym} 300 4890 0 1 {name=l303 lab=pd1_low}
C {devices/lab_pin.sym} 300 4950 0 1 {name=l304 lab=VSS}
C {devices/capa.sym} 500 4920 0 0 {name=Cw_ps1_low value=2f}
C {devices/lab_pin.sym} 500 4890 0 1 {name=l305 lab=ps1_low}
C {devices/lab_pin.sym} 500 4950 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 700 4920 0 0 {name=Cw_nd1_low value=2f}
C {devices/lab_pin.sym} 700 4890 0 1 {name=l307 lab=nd1_low}
C {devices/lab_pin.sym} 700 4950 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 900 4920 0 0 {name=Cw_ns1_low value=2f}
C {devices/lab_pin.sym} 900 4890 0 1 {name=l309 lab=ns1_low}
C {devices/lab_pin.sym} 900 4950 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 1100 4920 0 0 {name=Cw_ne1_low value=2f}
C {devices/lab_pin.sym} 1100 4890 0 1 {name=l311 lab=ne1_low}
C {devices/lab_pin.sym} 1100 4950 0 1 {name=l312 lab=VSS}
C {devices/capa.sym} 1300 4920 0 0 {name=Cw_no1_low value=2f}
C {devices/lab_pin.sym} 1300 4890 0 1 {name=l313 lab=no1_low}
C {devices/lab_pin.sym} 1300 4950 0 1 {name=l314 lab=VSS}
C {devices/capa.sym} 1500 4920 0 0 {name=Cw_pe1_low value=2f}
C {devices/lab_pin.sym} 1500 4890 0 1 {name=l315 lab=pe1_low}
C {devices/lab_pin.sym} 1500 4950 0 1 {name=l316 lab=VSS}
C {devices/capa.sym} 300 5080 0 0 {name=Cw_po1_low value=2f}
C {devices/lab_pin.sym} 300 5050 0 1 {name=l317 lab=po1_low}
C {devices/lab_pin.sym} 300 5110 0 1 {name=l318 lab=VSS}
C {devices/capa.sym} 500 5080 0 0 {name=Cw_pd2_low value=2f}
C {devices/lab_pin.sym} 500 5050 0 1 {name=l319 lab=pd2_low}
C {devices/lab_pin.sym} 500 5110 0 1 {name=l320 lab=VSS}
C {devices/capa.sym} 700 5080 0 0 {name=Cw_po2_low value=2f}
C {devices/lab_pin.sym} 700 5050 0 1 {name=l321 lab=po2_low}
C {devices/lab_pin.sym} 700 5110 0 1 {name=l322 lab=VSS}
C {devices/capa.sym} 900 5080 0 0 {name=Cw_nd2_low value=2f}
C {devices/lab_pin.sym} 900 5050 0 1 {name=l323 lab=nd2_low}
C {devices/lab_pin.sym} 900 5110 0 1 {name=l324 lab=VSS}
C {devices/capa.sym} 1100 5080 0 0 {name=Cw_no2_low value=2f}
C {devices/lab_pin.sym} 1100 5050 0 1 {name=l325 lab=no2_low}
C {devices/lab_pin.sym} 1100 5110 0 1 {name=l326 lab=VSS}
C {devices/capa.sym} 1300 5080 0 0 {name=Cw_DEM value=10f}
C {devices/lab_pin.sym} 1300 5050 0 1 {name=l327 lab=DEM}
C {devices/lab_pin.sym} 1300 5110 0 1 {name=l328 lab=VSS}
C {devices/capa.sym} 1500 5080 0 0 {name=Cw_DEMB value=10f}
C {devices/lab_pin.sym} 1500 5050 0 1 {name=l329 lab=DEMB}
C {devices/lab_pin.sym} 1500 5110 0 1 {name=l330 lab=VSS}
T {DEM lines run past all 24 switch gates} 200 5210 0 0 0.15 0.15 {}
T {input termination} 200 5350 0 0 0.3 0.3 {}
T {Each pin is terminated in 200 kohm and 87 pF, because an open electrode leaves its pin with only the follower's 1/gm and the pad, and both loops then lose their margin. The capacitance is split between AVDD and VSS so that the network rests at mid-supply through power-up.} 200 5380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 5480 0 0 {name=RT1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 5450 0 1 {name=l331 lab=X1}
C {devices/lab_pin.sym} 300 5510 0 1 {name=l332 lab=T1}
C {devices/lab_pin.sym} 280 5480 0 0 {name=l333 lab=VSS}
T {200 kohm: resistive above 10 kHz, light beside Rs} 260 5525 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 5480 0 0 {name=CT1L model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 640 5450 0 1 {name=l334 lab=T1}
C {devices/lab_pin.sym} 640 5510 0 1 {name=l335 lab=VSS}
T {44 pF, stacked under CT1H} 600 5525 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_2.sym} 980 5480 0 0 {name=CT1H model=cap_mim_m3_2 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 980 5450 0 1 {name=l336 lab=AVDD}
C {devices/lab_pin.sym} 980 5510 0 1 {name=l337 lab=T1}
T {44 pF, shares met4 with CT1L} 940 5525 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1320 5480 0 0 {name=RT2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 5450 0 1 {name=l338 lab=X2}
C {devices/lab_pin.sym} 1320 5510 0 1 {name=l339 lab=T2}
C {devices/lab_pin.sym} 1300 5480 0 0 {name=l340 lab=VSS}
T {same as RT1} 1280 5525 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 5480 0 0 {name=CT2L model=cap_mim_m3_1 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 1660 5450 0 1 {name=l341 lab=T2}
C {devices/lab_pin.sym} 1660 5510 0 1 {name=l342 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_2.sym} 2000 5480 0 0 {name=CT2H model=cap_mim_m3_2 W=30 L=30 MF=24 spiceprefix=X}
C {devices/lab_pin.sym} 2000 5450 0 1 {name=l343 lab=AVDD}
C {devices/lab_pin.sym} 2000 5510 0 1 {name=l344 lab=T2}
C {devices/capa.sym} 300 5640 0 0 {name=Cw_T1 value=5f}
C {devices/lab_pin.sym} 300 5610 0 1 {name=l345 lab=T1}
C {devices/lab_pin.sym} 300 5670 0 1 {name=l346 lab=VSS}
C {devices/capa.sym} 500 5640 0 0 {name=Cw_T2 value=5f}
C {devices/lab_pin.sym} 500 5610 0 1 {name=l347 lab=T2}
C {devices/lab_pin.sym} 500 5670 0 1 {name=l348 lab=VSS}
T {wire load estimate} 260 5685 0 0 0.15 0.15 {}
