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
T {wide cascode: low Vgs, so the stack below keeps about 0.44 V} 510 -165 0 0 0.2 0.2 {}
T {four units, as the DAC reference below. At ss_cold IB_DAC sits near 0.43 V and this cascode enters triode, which the ratio tolerates because the stack keeps 0.41 V} 770 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MC1 L=1 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l12 lab=IB_DAC}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l13 lab=IBD}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l14 lab=X1}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 -200 0 0 {name=MC2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l20 lab=VBP}
C {devices/lab_pin.sym} 960 -200 0 0 {name=l21 lab=IBD}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l22 lab=X2}
C {devices/lab_pin.sym} 1000 -200 0 1 {name=l23 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=MD1 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 1 {name=l300 lab=XM}
C {devices/lab_pin.sym} 440 500 0 0 {name=l301 lab=VBN}
C {devices/lab_pin.sym} 480 530 0 1 {name=l302 lab=ND1}
C {devices/lab_pin.sym} 480 500 0 1 {name=l303 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=MD2 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 1 {name=l304 lab=ND1}
C {devices/lab_pin.sym} 440 700 0 0 {name=l305 lab=VBN}
C {devices/lab_pin.sym} 480 730 0 1 {name=l306 lab=ND2}
C {devices/lab_pin.sym} 480 700 0 1 {name=l307 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 900 0 0 {name=MD3 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 1 {name=l308 lab=ND2}
C {devices/lab_pin.sym} 440 900 0 0 {name=l309 lab=VBN}
C {devices/lab_pin.sym} 480 930 0 1 {name=l310 lab=ND3}
C {devices/lab_pin.sym} 480 900 0 1 {name=l311 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=MD4 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l312 lab=ND3}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l313 lab=VBN}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l314 lab=ND4}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1300 0 0 {name=MD5 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l316 lab=ND4}
C {devices/lab_pin.sym} 440 1300 0 0 {name=l317 lab=VBN}
C {devices/lab_pin.sym} 480 1330 0 1 {name=l318 lab=ND5}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l319 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1500 0 0 {name=MD6 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 1 {name=l320 lab=ND5}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l321 lab=VBN}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l322 lab=ND6}
C {devices/lab_pin.sym} 480 1500 0 1 {name=l323 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1700 0 0 {name=MD7 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1670 0 1 {name=l324 lab=ND6}
C {devices/lab_pin.sym} 440 1700 0 0 {name=l325 lab=VBN}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l326 lab=ND7}
C {devices/lab_pin.sym} 480 1700 0 1 {name=l327 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 1900 0 0 {name=MD8 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1870 0 1 {name=l328 lab=ND7}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l329 lab=VBN}
C {devices/lab_pin.sym} 480 1930 0 1 {name=l330 lab=ND8}
C {devices/lab_pin.sym} 480 1900 0 1 {name=l331 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 2100 0 0 {name=MD9 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2070 0 1 {name=l332 lab=ND8}
C {devices/lab_pin.sym} 440 2100 0 0 {name=l333 lab=VBN}
C {devices/lab_pin.sym} 480 2130 0 1 {name=l334 lab=ND9}
C {devices/lab_pin.sym} 480 2100 0 1 {name=l335 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 2300 0 0 {name=MD10 L=20 W=1 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2270 0 1 {name=l336 lab=ND9}
C {devices/lab_pin.sym} 440 2300 0 0 {name=l337 lab=VBN}
C {devices/lab_pin.sym} 480 2330 0 1 {name=l338 lab=VSS}
C {devices/lab_pin.sym} 480 2300 0 1 {name=l339 lab=VSS}
T {20 units of 50 nA, each ten W = 1 L = 20 in series (L = 200) as in the DAC sink: strong inversion, so that the DAC reference ratio matches to about 0.1%} 510 2535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=MR1 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 1 {name=l400 lab=X1}
C {devices/lab_pin.sym} 960 500 0 0 {name=l401 lab=VBN}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l402 lab=NR1}
C {devices/lab_pin.sym} 1000 500 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 700 0 0 {name=MR2 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l404 lab=NR1}
C {devices/lab_pin.sym} 960 700 0 0 {name=l405 lab=VBN}
C {devices/lab_pin.sym} 1000 730 0 1 {name=l406 lab=NR2}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 900 0 0 {name=MR3 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l408 lab=NR2}
C {devices/lab_pin.sym} 960 900 0 0 {name=l409 lab=VBN}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l410 lab=NR3}
C {devices/lab_pin.sym} 1000 900 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1100 0 0 {name=MR4 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l412 lab=NR3}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l413 lab=VBN}
C {devices/lab_pin.sym} 1000 1130 0 1 {name=l414 lab=NR4}
C {devices/lab_pin.sym} 1000 1100 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1300 0 0 {name=MR5 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l416 lab=NR4}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l417 lab=VBN}
C {devices/lab_pin.sym} 1000 1330 0 1 {name=l418 lab=NR5}
C {devices/lab_pin.sym} 1000 1300 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1500 0 0 {name=MR6 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l420 lab=NR5}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l421 lab=VBN}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l422 lab=NR6}
C {devices/lab_pin.sym} 1000 1500 0 1 {name=l423 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1700 0 0 {name=MR7 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l424 lab=NR6}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l425 lab=VBN}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l426 lab=NR7}
C {devices/lab_pin.sym} 1000 1700 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1900 0 0 {name=MR8 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1870 0 1 {name=l428 lab=NR7}
C {devices/lab_pin.sym} 960 1900 0 0 {name=l429 lab=VBN}
C {devices/lab_pin.sym} 1000 1930 0 1 {name=l430 lab=NR8}
C {devices/lab_pin.sym} 1000 1900 0 1 {name=l431 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 2100 0 0 {name=MR9 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2070 0 1 {name=l432 lab=NR8}
C {devices/lab_pin.sym} 960 2100 0 0 {name=l433 lab=VBN}
C {devices/lab_pin.sym} 1000 2130 0 1 {name=l434 lab=NR9}
C {devices/lab_pin.sym} 1000 2100 0 1 {name=l435 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 2300 0 0 {name=MR10 L=20 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2270 0 1 {name=l436 lab=NR9}
C {devices/lab_pin.sym} 960 2300 0 0 {name=l437 lab=VBN}
C {devices/lab_pin.sym} 1000 2330 0 1 {name=l438 lab=VSS}
C {devices/lab_pin.sym} 1000 2300 0 1 {name=l439 lab=VSS}
T {four units: 200 nA into the DAC reference diode, which sets the full scale} 1030 2535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MO1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l500 lab=X2}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l501 lab=VBN}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l502 lab=NO1}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l503 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=MO2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l504 lab=NO1}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l505 lab=VBN}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l506 lab=NO2}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l507 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MO3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l508 lab=NO2}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l509 lab=VBN}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l510 lab=NO3}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l511 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MO4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l512 lab=NO3}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l513 lab=VBN}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l514 lab=NO4}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l515 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=MO5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l516 lab=NO4}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l517 lab=VBN}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l518 lab=NO5}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l519 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MO6 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l520 lab=NO5}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l521 lab=VBN}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l522 lab=NO6}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l523 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=MO7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1670 0 1 {name=l524 lab=NO6}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l525 lab=VBN}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l526 lab=NO7}
C {devices/lab_pin.sym} 1520 1700 0 1 {name=l527 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=MO8 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 1 {name=l528 lab=NO7}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l529 lab=VBN}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l530 lab=NO8}
C {devices/lab_pin.sym} 1520 1900 0 1 {name=l531 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MO9 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2070 0 1 {name=l532 lab=NO8}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=l533 lab=VBN}
C {devices/lab_pin.sym} 1520 2130 0 1 {name=l534 lab=NO9}
C {devices/lab_pin.sym} 1520 2100 0 1 {name=l535 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2300 0 0 {name=MO10 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2270 0 1 {name=l536 lab=NO9}
C {devices/lab_pin.sym} 1480 2300 0 0 {name=l537 lab=VBN}
C {devices/lab_pin.sym} 1520 2330 0 1 {name=l538 lab=VSS}
C {devices/lab_pin.sym} 1520 2300 0 1 {name=l539 lab=VSS}
T {one unit: OTA bias} 1550 2535 0 0 0.2 0.2 {}
