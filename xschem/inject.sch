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
T {ITEST master diode, never switched off} -300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MN0 L=8 W=1 nf=1 mult=5 model=nfet_g5v0d10v5 spiceprefix=X}
T {five units of 40 nA} 40 -100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=ITEST}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=ITEST}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -60 0 0 {name=MN1 L=8 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l5 lab=pd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=ITEST}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
T {PMOS stage sources the test current into WE} -300 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=MP0 L=8 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} -20 120 0 0 {name=l10 lab=pd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=pd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=MP1 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {separate instances: the two outputs must match} 240 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 90 0 1 {name=l13 lab=AVDD}
C {devices/lab_pin.sym} 180 120 0 0 {name=l14 lab=pd}
C {devices/lab_pin.sym} 220 150 0 1 {name=l15 lab=o1}
C {devices/lab_pin.sym} 220 120 0 1 {name=l16 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 120 0 0 {name=MP2 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 1 {name=l17 lab=AVDD}
C {devices/lab_pin.sym} 380 120 0 0 {name=l18 lab=pd}
C {devices/lab_pin.sym} 420 150 0 1 {name=l19 lab=o2}
C {devices/lab_pin.sym} 420 120 0 1 {name=l20 lab=AVDD}
T {steer each output to its WE pin or to the dump} -300 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MS1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l21 lab=o1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l22 lab=S1B}
C {devices/lab_pin.sym} 20 350 0 1 {name=l23 lab=WE1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l24 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 320 0 0 {name=MD1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l25 lab=o1}
C {devices/lab_pin.sym} 180 320 0 0 {name=l26 lab=S1}
C {devices/lab_pin.sym} 220 350 0 1 {name=l27 lab=dump}
C {devices/lab_pin.sym} 220 320 0 1 {name=l28 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 320 0 0 {name=MS2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l29 lab=o2}
C {devices/lab_pin.sym} 380 320 0 0 {name=l30 lab=S2B}
C {devices/lab_pin.sym} 420 350 0 1 {name=l31 lab=WE2}
C {devices/lab_pin.sym} 420 320 0 1 {name=l32 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 320 0 0 {name=MD2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l33 lab=o2}
C {devices/lab_pin.sym} 580 320 0 0 {name=l34 lab=S2}
C {devices/lab_pin.sym} 620 350 0 1 {name=l35 lab=dump}
C {devices/lab_pin.sym} 620 320 0 1 {name=l36 lab=AVDD}
T {dump: NMOS diode holds it near 0.8 V} -300 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MDUMP L=1 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=dump}
C {devices/lab_pin.sym} -20 500 0 0 {name=l38 lab=dump}
C {devices/lab_pin.sym} 20 530 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 200 500 0 0 {name=Cw_o1 value=3f m=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l41 lab=o1}
C {devices/lab_pin.sym} 200 530 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 300 500 0 0 {name=Cw_o2 value=3f m=1}
C {devices/lab_pin.sym} 300 470 0 1 {name=l43 lab=o2}
C {devices/lab_pin.sym} 300 530 0 1 {name=l44 lab=VSS}
T {wire load estimate} 330 490 0 0 0.2 0.2 {}
