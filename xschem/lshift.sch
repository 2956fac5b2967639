v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lshift} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -300 -220 0 0 {name=p2 lab=DVDD}
C {devices/iopin.sym} -300 -200 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -300 -180 0 0 {name=p4 lab=IN}
C {devices/opin.sym} -300 -160 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -300 -140 0 0 {name=p6 lab=OUTB}
T {input inverter on DVDD} -300 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -30 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l1 lab=DVDD}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} -180 0 0 1 {name=l3 lab=INB}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l4 lab=DVDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 60 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 30 0 1 {name=l5 lab=INB}
C {devices/lab_pin.sym} -220 60 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} -180 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -180 60 0 1 {name=l8 lab=VSS}
T {cross-coupled latch on AVDD} 0 -190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 -120 0 0 {name=MP1 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
T {weak load: pull-down wins at DVDD 1.62 V} 140 -160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l11 lab=OUTB}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l12 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -120 0 0 {name=MP2 L=1 W=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l13 lab=AVDD}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l14 lab=OUTB}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l16 lab=AVDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 60 0 0 {name=MN1 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {wide: thick-oxide gate driven from 1.62 V} 140 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 30 0 1 {name=l17 lab=OUTB}
C {devices/lab_pin.sym} 80 60 0 0 {name=l18 lab=IN}
C {devices/lab_pin.sym} 120 90 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 60 0 0 {name=MN2 L=0.5 W=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 380 60 0 0 {name=l22 lab=INB}
C {devices/lab_pin.sym} 420 90 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 60 0 1 {name=l24 lab=VSS}
C {devices/capa.sym} 600 0 0 0 {name=Cw_out value=2f m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 600 30 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 700 0 0 0 {name=Cw_outb value=2f m=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l27 lab=OUTB}
C {devices/lab_pin.sym} 700 30 0 1 {name=l28 lab=VSS}
T {wire load estimate} 620 50 0 0 0.2 0.2 {}
