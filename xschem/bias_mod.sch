v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=DVDD}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -80 0 0 {name=p3 lab=IBD}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=VCM_MOD}
C {devices/opin.sym} -200 0 0 0 {name=p5 lab=IB_OTA}
C {devices/opin.sym} -200 40 0 0 {name=p6 lab=IB_DAC}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=Rm W=0.35 L=150 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 lab=IBD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=VSS}
T {0.15 V for the low-voltage cascodes} 250 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MC0 L=1 W=2 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l4 lab=VBN}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l5 lab=IBD}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l6 lab=XM}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l7 lab=VSS}
T {wide cascode: low Vgs, bottom Vds near 0.2 V} 510 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M0 L=4 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l8 lab=XM}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 480 30 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l11 lab=VSS}
T {20 units of 50 nA} 510 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MC1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l12 lab=IB_DAC}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l13 lab=IBD}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l14 lab=X1}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l16 lab=X1}
C {devices/lab_pin.sym} 700 0 0 0 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 740 30 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 740 0 0 1 {name=l19 lab=VSS}
T {one unit: DAC reference} 770 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l21 lab=IBD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l22 lab=X2}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l24 lab=X2}
C {devices/lab_pin.sym} 960 0 0 0 {name=l25 lab=VBN}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -200 0 0 {name=MPD L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -230 0 1 {name=l28 lab=DVDD}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 1260 -170 0 1 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l31 lab=DVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MPO L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l32 lab=DVDD}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l34 lab=IB_OTA}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l35 lab=DVDD}
T {50 nA into the OTA diode} 1550 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -200 0 0 {name=Rt W=0.35 L=3000 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1760 -230 0 0 {name=l36 lab=DVDD}
C {devices/lab_pin.sym} 1760 -170 0 0 {name=l37 lab=VCM_MOD}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l38 lab=VSS}
T {3 Mohm halves: 0.3 uA} 1810 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=Rb W=0.35 L=3000 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l39 lab=VCM_MOD}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -200 0 0 {name=Cdec model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l42 lab=VCM_MOD}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l43 lab=VSS}
T {5 pF: takes the 50 nA DAC dump} 2070 -165 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 200 0 0 {name=Cw_VBN value=2f m=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l44 lab=VBN}
C {devices/lab_pin.sym} 200 230 0 1 {name=l45 lab=VSS}
C {devices/capa.sym} 460 200 0 0 {name=Cw_VBP value=2f m=1}
C {devices/lab_pin.sym} 460 170 0 1 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 460 230 0 1 {name=l47 lab=VSS}
C {devices/capa.sym} 720 200 0 0 {name=Cw_VCM_MOD value=5f m=1}
C {devices/lab_pin.sym} 720 170 0 1 {name=l48 lab=VCM_MOD}
C {devices/lab_pin.sym} 720 230 0 1 {name=l49 lab=VSS}
T {wire load estimate} 140 260 0 0 0.2 0.2 {}
