v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {boost_afe} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -300 -320 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -300 0 0 {name=p3 lab=VREF}
C {devices/iopin.sym} -300 -280 0 0 {name=p4 lab=WE1}
C {devices/iopin.sym} -300 -260 0 0 {name=p5 lab=WE2}
C {devices/ipin.sym} -300 -240 0 0 {name=p6 lab=IBA}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=NCAS}
T {bias: a quarter unit of the IBA master, 25 nA} -300 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 -60 0 0 {name=MNBC L=8 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 -90 0 1 {name=l1 lab=IB}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l2 lab=IBA}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} -280 -60 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 60 0 0 {name=MNB L=8 W=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 1 {name=l5 lab=nb}
C {devices/lab_pin.sym} -320 60 0 0 {name=l6 lab=NCAS}
C {devices/lab_pin.sym} -280 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 60 0 1 {name=l8 lab=VSS}
T {same stack as bias_afe, a quarter of its W} -260 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MPB L=8 W=1 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l9 lab=AVDD}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l10 lab=IB}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=IB}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l12 lab=AVDD}
T {long L, 12.5 nA a unit} 40 -100 0 0 0.2 0.2 {}
T {WE1: compare with VREF, integrate on C1, source from AVDD} -300 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MT1 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=AVDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=IB}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 lab=T1}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=AVDD}
T {tail, one unit} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MA1 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l17 lab=T1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l18 lab=WE1}
C {devices/lab_pin.sym} 20 350 0 1 {name=l19 lab=O1}
C {devices/lab_pin.sym} 20 320 0 1 {name=l20 lab=T1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=MB1 L=4 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l21 lab=T1}
C {devices/lab_pin.sym} 280 320 0 0 {name=l22 lab=VREF}
C {devices/lab_pin.sym} 320 350 0 1 {name=l23 lab=D1}
C {devices/lab_pin.sym} 320 320 0 1 {name=l24 lab=T1}
T {own n-well, tied to source} 40 280 0 0 0.2 0.2 {}
T {twice MA: trips about 40 mV below VREF} 340 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=MND1 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 1 {name=l25 lab=D1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l26 lab=D1}
C {devices/lab_pin.sym} 320 470 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNO1 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l29 lab=O1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l30 lab=D1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 440 0 1 {name=l32 lab=VSS}
T {at rest sinks more than MA gives, so O is held at VSS} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 440 0 0 {name=C1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 410 0 1 {name=l33 lab=O1}
C {devices/lab_pin.sym} 600 470 0 1 {name=l34 lab=VSS}
T {about 0.1 pF: slows the output, so that a step across the electrode's 50 kohm cannot make it chatter} 640 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MG1 L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=P1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 lab=O1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l38 lab=VSS}
T {narrow and long: a few uA with O at its top} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 600 0 0 {name=MPD1 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l39 lab=AVDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l40 lab=P1}
C {devices/lab_pin.sym} 320 630 0 1 {name=l41 lab=P1}
C {devices/lab_pin.sym} 320 600 0 1 {name=l42 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MK1 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l43 lab=AVDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l44 lab=IB}
C {devices/lab_pin.sym} 620 630 0 1 {name=l45 lab=P1}
C {devices/lab_pin.sym} 620 600 0 1 {name=l46 lab=AVDD}
T {takes the first 12.5 nA, so P sits at AVDD at rest} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 600 0 0 {name=MO1 L=1 W=1 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l47 lab=AVDD}
C {devices/lab_pin.sym} 880 600 0 0 {name=l48 lab=P1}
C {devices/lab_pin.sym} 920 630 0 1 {name=l49 lab=WE1}
C {devices/lab_pin.sym} 920 600 0 1 {name=l50 lab=AVDD}
T {four times MPD, up to about 25 uA} 940 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=Cw_T1 value=2f}
C {devices/lab_pin.sym} 0 770 0 1 {name=l51 lab=T1}
C {devices/lab_pin.sym} 0 830 0 1 {name=l52 lab=VSS}
C {devices/capa.sym} 300 800 0 0 {name=Cw_O1 value=2f}
C {devices/lab_pin.sym} 300 770 0 1 {name=l53 lab=O1}
C {devices/lab_pin.sym} 300 830 0 1 {name=l54 lab=VSS}
C {devices/capa.sym} 600 800 0 0 {name=Cw_P1 value=2f}
C {devices/lab_pin.sym} 600 770 0 1 {name=l55 lab=P1}
C {devices/lab_pin.sym} 600 830 0 1 {name=l56 lab=VSS}
T {wire load estimate} 0 860 0 0 0.2 0.2 {}
T {WE2: compare with VREF, integrate on C2, source from AVDD} 1200 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 200 0 0 {name=MT2 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l57 lab=AVDD}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l58 lab=IB}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l59 lab=T2}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l60 lab=AVDD}
T {tail, one unit} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 320 0 0 {name=MA2 L=4 W=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l61 lab=T2}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l62 lab=WE2}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l63 lab=O2}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l64 lab=T2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 320 0 0 {name=MB2 L=4 W=2 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l65 lab=T2}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l66 lab=VREF}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l67 lab=D2}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l68 lab=T2}
T {own n-well, tied to source} 1540 280 0 0 0.2 0.2 {}
T {twice MA: trips about 40 mV below VREF} 1840 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 440 0 0 {name=MND2 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 1 {name=l69 lab=D2}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l70 lab=D2}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 440 0 0 {name=MNO2 L=4 W=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l73 lab=O2}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l74 lab=D2}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l76 lab=VSS}
T {at rest sinks more than MA gives, so O is held at VSS} 1540 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 440 0 0 {name=C2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 410 0 1 {name=l77 lab=O2}
C {devices/lab_pin.sym} 2100 470 0 1 {name=l78 lab=VSS}
T {about 0.1 pF: slows the output, so that a step across the electrode's 50 kohm cannot make it chatter} 2140 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MG2 L=8 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l79 lab=P2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l80 lab=O2}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l82 lab=VSS}
T {narrow and long: a few uA with O at its top} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 600 0 0 {name=MPD2 L=1 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l83 lab=AVDD}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l84 lab=P2}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l85 lab=P2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l86 lab=AVDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 600 0 0 {name=MK2 L=8 W=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l87 lab=AVDD}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l88 lab=IB}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l89 lab=P2}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l90 lab=AVDD}
T {takes the first 12.5 nA, so P sits at AVDD at rest} 2140 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=MO2 L=1 W=1 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l91 lab=AVDD}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l92 lab=P2}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l93 lab=WE2}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l94 lab=AVDD}
T {four times MPD, up to about 25 uA} 2440 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 800 0 0 {name=Cw_T2 value=2f}
C {devices/lab_pin.sym} 1500 770 0 1 {name=l95 lab=T2}
C {devices/lab_pin.sym} 1500 830 0 1 {name=l96 lab=VSS}
C {devices/capa.sym} 1800 800 0 0 {name=Cw_O2 value=2f}
C {devices/lab_pin.sym} 1800 770 0 1 {name=l97 lab=O2}
C {devices/lab_pin.sym} 1800 830 0 1 {name=l98 lab=VSS}
C {devices/capa.sym} 2100 800 0 0 {name=Cw_P2 value=2f}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l99 lab=P2}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l100 lab=VSS}
T {wire load estimate} 1500 860 0 0 0.2 0.2 {}
