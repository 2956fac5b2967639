v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_afe} -300 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 -340 0 0 {name=p1 lab=AVDD}
C {devices/iopin.sym} -300 -320 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -300 -300 0 0 {name=p3 lab=VREF}
T {upper half: four 1.3 Mohm segments, 0.32 uA at 3.3 V} -300 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=RU1 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 lab=AVDD}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 lab=u1}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 -200 0 0 {name=RU2 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l4 lab=u1}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l5 lab=u2}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=RU3 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l7 lab=u2}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l8 lab=u3}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=RU4 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l10 lab=u3}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l11 lab=VREF}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l12 lab=VSS}
T {lower half: same segments, matched to the upper} -300 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RL1 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l13 lab=VREF}
C {devices/lab_pin.sym} 0 30 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RL2 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l16 lab=d1}
C {devices/lab_pin.sym} 100 30 0 1 {name=l17 lab=d2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RL3 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l19 lab=d2}
C {devices/lab_pin.sym} 200 30 0 1 {name=l20 lab=d3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RL4 W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l22 lab=d3}
C {devices/lab_pin.sym} 300 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 lab=VSS}
T {decoupling: 18 pF, 45 us with the divider} -300 140 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CD W=30 L=30 MF=10 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 200 200 0 0 {name=Cw_vref value=5f m=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l27 lab=VREF}
C {devices/lab_pin.sym} 200 230 0 1 {name=l28 lab=VSS}
T {wire load estimate} 230 190 0 0 0.2 0.2 {}
