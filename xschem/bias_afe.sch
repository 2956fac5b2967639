v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_afe} -300 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 -220 0 0 {name=p2 lab=IBA}
C {devices/opin.sym} -300 -200 0 0 {name=p3 lab=IB_CMR}
C {devices/opin.sym} -300 -180 0 0 {name=p4 lab=IB_CORE}
C {devices/opin.sym} -300 -160 0 0 {name=p5 lab=IB_AMP}
C {devices/opin.sym} -300 -140 0 0 {name=p6 lab=ncas}
T {master: IBA 1 uA into stacked diodes} -300 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=MC0 L=8 W=2 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
T {ten units of 100 nA, long L for matching} 40 -90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=IBA}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 lab=IBA}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=ncas}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M0 L=8 W=2 nf=1 mult=10 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=ncas}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {cmr: 200 nA sink} 200 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -60 0 0 {name=MC1 L=8 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=IB_CMR}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l10 lab=IBA}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l11 lab=n1}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M1 L=8 W=2 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 lab=n1}
C {devices/lab_pin.sym} 280 60 0 0 {name=l14 lab=ncas}
C {devices/lab_pin.sym} 320 90 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 60 0 1 {name=l16 lab=VSS}
T {cc_core: 100 nA sink} 500 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -60 0 0 {name=MC2 L=8 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l17 lab=IB_CORE}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l18 lab=IBA}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 60 0 0 {name=M2 L=8 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l21 lab=n2}
C {devices/lab_pin.sym} 580 60 0 0 {name=l22 lab=ncas}
C {devices/lab_pin.sym} 620 90 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 60 0 1 {name=l24 lab=VSS}
T {cc_amp: 100 nA sink} 800 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -60 0 0 {name=MC3 L=8 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l25 lab=IB_AMP}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l26 lab=IBA}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l27 lab=n3}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 60 0 0 {name=M3 L=8 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l29 lab=n3}
C {devices/lab_pin.sym} 880 60 0 0 {name=l30 lab=ncas}
C {devices/lab_pin.sym} 920 90 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 60 0 1 {name=l32 lab=VSS}
C {devices/capa.sym} 0 200 0 0 {name=Cw_ncas value=5f m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l33 lab=ncas}
C {devices/lab_pin.sym} 0 230 0 1 {name=l34 lab=VSS}
T {wire load estimate} 30 190 0 0 0.2 0.2 {}
T {ncas leaves the cell for the start-up boost's bias tap} -300 -100 0 0 0.2 0.2 {}
