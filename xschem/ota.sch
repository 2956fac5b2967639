v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=IB}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=INM}
C {devices/opin.sym} -200 40 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=IB}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
T {50 nA from bias_mod} 250 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT L=2 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VSS}
T {0.4 uA tail} 510 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l9 lab=D1}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l10 lab=INM}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l12 lab=VSS}
T {weak inversion pair} 510 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l13 lab=D2}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=M3 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l17 lab=DVDD}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l18 lab=D1}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l20 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=M4 L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l21 lab=DVDD}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l22 lab=D1}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l23 lab=D2}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l24 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=M5 L=2 W=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l25 lab=DVDD}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l26 lab=D2}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l28 lab=DVDD}
T {8 x M4: no systematic offset} 1030 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M6 L=2 W=1 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 960 0 0 0 {name=l30 lab=IB}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l32 lab=VSS}
T {1.6 uA output stage} 1030 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 -200 0 0 {name=Rz W=0.35 L=40 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l33 lab=D2}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l34 lab=CZ}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l35 lab=VSS}
T {nulling resistor above 1/gm5} 1290 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -200 0 0 {name=Cc model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -230 0 1 {name=l36 lab=CZ}
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l37 lab=OUT}
T {0.5 pF Miller} 1550 -165 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=Cw_D1 value=2f m=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l38 lab=D1}
C {devices/lab_pin.sym} 200 230 0 1 {name=l39 lab=VSS}
C {devices/capa.sym} 460 200 0 0 {name=Cw_D2 value=3f m=1}
C {devices/lab_pin.sym} 460 170 0 1 {name=l40 lab=D2}
C {devices/lab_pin.sym} 460 230 0 1 {name=l41 lab=VSS}
C {devices/capa.sym} 720 200 0 0 {name=Cw_TAIL value=2f m=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 720 230 0 1 {name=l43 lab=VSS}
C {devices/capa.sym} 980 200 0 0 {name=Cw_CZ value=2f m=1}
C {devices/lab_pin.sym} 980 170 0 1 {name=l44 lab=CZ}
C {devices/lab_pin.sym} 980 230 0 1 {name=l45 lab=VSS}
C {devices/capa.sym} 1240 200 0 0 {name=Cw_OUT value=3f m=1}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l46 lab=OUT}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l47 lab=VSS}
T {wire load estimate} 140 260 0 0 0.2 0.2 {}
