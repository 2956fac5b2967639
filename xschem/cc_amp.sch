v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cc_amp regulation amplifier} 20 20 0 0 0.5 0.5 {}
C {devices/iopin.sym} 40 120 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} 40 150 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 40 180 0 0 {name=p3 lab=VREF}
C {devices/ipin.sym} 40 210 0 0 {name=p4 lab=X1}
C {devices/ipin.sym} 40 240 0 0 {name=p5 lab=X2}
C {devices/opin.sym} 40 270 0 0 {name=p6 lab=REG}
C {devices/iopin.sym} 40 300 0 0 {name=p7 lab=IB}
T {bias from IB} 200 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=MPIB L=20 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 280 500 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 320 470 0 1 {name=l3 lab=AVDD}
C {devices/lab_pin.sym} 320 500 0 1 {name=l4 lab=AVDD}
T {IB diode, 100 nA} 260 545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 500 0 0 {name=MPT L=20 W=2 nf=1 mult=14 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 620 500 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 660 470 0 1 {name=l7 lab=AVDD}
C {devices/lab_pin.sym} 660 500 0 1 {name=l8 lab=AVDD}
T {tail 1.4 uA, 14 units} 600 545 0 0 0.15 0.15 {}
T {input pair and load} 200 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 760 0 0 {name=MPX2 L=4 W=80 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 280 760 0 0 {name=l10 lab=X2}
C {devices/lab_pin.sym} 320 730 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 320 760 0 1 {name=l12 lab=TAIL}
T {large area for flicker and offset} 260 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 760 0 0 {name=MPX1 L=4 W=80 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 660 790 0 1 {name=l13 lab=REG}
C {devices/lab_pin.sym} 620 760 0 0 {name=l14 lab=X1}
C {devices/lab_pin.sym} 660 730 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 660 760 0 1 {name=l16 lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 760 0 0 {name=MNLA1 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l17 lab=D1}
C {devices/lab_pin.sym} 960 760 0 0 {name=l18 lab=D1}
C {devices/lab_pin.sym} 1000 790 0 1 {name=l19 lab=NL1}
C {devices/lab_pin.sym} 1000 760 0 1 {name=l20 lab=VSS}
T {L=40 as two in series for low gm} 940 805 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 760 0 0 {name=MNLB1 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l21 lab=NL1}
C {devices/lab_pin.sym} 1300 760 0 0 {name=l22 lab=D1}
C {devices/lab_pin.sym} 1340 790 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1340 760 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1660 760 0 0 {name=MNLA2 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1680 730 0 1 {name=l25 lab=REG}
C {devices/lab_pin.sym} 1640 760 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 1680 790 0 1 {name=l27 lab=NL2}
C {devices/lab_pin.sym} 1680 760 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 760 0 0 {name=MNLB2 L=20 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l29 lab=NL2}
C {devices/lab_pin.sym} 1980 760 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 2020 790 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2020 760 0 1 {name=l32 lab=VSS}
T {compensation} 200 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1020 0 0 {name=CC model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 990 0 1 {name=l33 lab=REG}
C {devices/lab_pin.sym} 300 1050 0 1 {name=l34 lab=X1}
T {to X1, not VSS, to stay stable with bare pads} 260 1065 0 0 0.15 0.15 {}
T {wire load estimate} 200 1330 0 0 0.3 0.3 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cw_D1 value=2f}
C {devices/lab_pin.sym} 300 1370 0 1 {name=l35 lab=D1}
C {devices/lab_pin.sym} 300 1430 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 500 1400 0 0 {name=Cw_TAIL value=2f}
C {devices/lab_pin.sym} 500 1370 0 1 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 500 1430 0 1 {name=l38 lab=VSS}
T {VREF is not used in this cell.} 200 380 0 0 0.25 0.25 {}
