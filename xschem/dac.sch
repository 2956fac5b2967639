v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -80 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -200 -40 0 0 {name=p4 lab=BS}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=BS_N}
C {devices/iopin.sym} -200 40 0 0 {name=p6 lab=SUM}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=DUMP}
C {devices/ipin.sym} -200 120 0 0 {name=p8 lab=VCM_MOD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPR L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l1 lab=DVDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l3 lab=XPR}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l4 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPCR L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=XPR}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=DVDD}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RP W=0.35 L=3000 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
T {3 Mohm: cascode drop at 50 nA} 250 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MPS L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l12 lab=DVDD}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l14 lab=XPS}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l15 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=MPCS L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l16 lab=XPS}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l17 lab=IREF}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l18 lab=CP}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l19 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l20 lab=CP}
C {devices/lab_pin.sym} 440 0 0 0 {name=l21 lab=BS}
C {devices/lab_pin.sym} 480 30 0 1 {name=l22 lab=SUM}
C {devices/lab_pin.sym} 480 0 0 1 {name=l23 lab=DVDD}
T {minimum switches: little charge on CP} 510 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MSP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l24 lab=CP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l25 lab=BS_N}
C {devices/lab_pin.sym} 740 30 0 1 {name=l26 lab=DUMP}
C {devices/lab_pin.sym} 740 0 0 1 {name=l27 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=MPF L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l28 lab=DVDD}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l30 lab=XPF}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l31 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 -200 0 0 {name=MPCF L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l32 lab=XPF}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l34 lab=VCN}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l35 lab=DVDD}
C {sky130_fd_pr/res_high_po.sym} 1240 -200 0 0 {name=RN W=0.35 L=3000 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1240 -230 0 0 {name=l36 lab=VCN}
C {devices/lab_pin.sym} 1240 -170 0 0 {name=l37 lab=VBN}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l38 lab=VSS}
T {same drop for the sink} 1290 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MNCR L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l39 lab=VBN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 lab=VCN}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l41 lab=XNR}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNR L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l43 lab=XNR}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l44 lab=VBN}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l47 lab=SUM}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l48 lab=BS}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l49 lab=CN}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -230 0 1 {name=l51 lab=DUMP}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l52 lab=BS_N}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l53 lab=CN}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNCS L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l55 lab=CN}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l56 lab=VCN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l57 lab=XNS}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNS L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l59 lab=XNS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l60 lab=VBN}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l62 lab=VSS}
T {separate unit instances for mismatch} 1550 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -200 0 0 {name=MCL L=0.35 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -230 0 1 {name=l63 lab=SUM}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l64 lab=VCM_MOD}
C {devices/lab_pin.sym} 2040 -170 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2040 -200 0 1 {name=l66 lab=SUM}
T {SUM clamp: off at VCM_MOD, 0.9 uA near 1.65 V} 2070 -165 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=Cw_CP value=2f m=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l67 lab=CP}
C {devices/lab_pin.sym} 200 430 0 1 {name=l68 lab=VSS}
C {devices/capa.sym} 460 400 0 0 {name=Cw_CN value=2f m=1}
C {devices/lab_pin.sym} 460 370 0 1 {name=l69 lab=CN}
C {devices/lab_pin.sym} 460 430 0 1 {name=l70 lab=VSS}
C {devices/capa.sym} 720 400 0 0 {name=Cw_VBP value=1f m=1}
C {devices/lab_pin.sym} 720 370 0 1 {name=l71 lab=VBP}
C {devices/lab_pin.sym} 720 430 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 980 400 0 0 {name=Cw_VBN value=1f m=1}
C {devices/lab_pin.sym} 980 370 0 1 {name=l73 lab=VBN}
C {devices/lab_pin.sym} 980 430 0 1 {name=l74 lab=VSS}
T {wire load estimate} 140 460 0 0 0.2 0.2 {}
