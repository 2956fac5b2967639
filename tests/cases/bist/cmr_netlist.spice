* cmr, extracted by Magic
.subckt cmr AVDD VSS VREF IN1 IN2 OUT1 OUT2 IB OUT3 S3 S3B
X0 tail2 IB AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=8
X1 net_1 sp3 VSS sky130_fd_pr__res_high_po_1p41 l=211.6
X2 OUT2 vp sp2 AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=17.5
X3 OUT1 vn sn1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=12.5
X4 o3 vp sp3 AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=17.5
X5 o3 vn sn3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=12.5
X6 OUT2 vn sn2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=12.5
X7 OUT1 vp sp1 AVDD sky130_fd_pr__pfet_g5v0d10v5 ad=7.25 pd=50.58 as=7.25 ps=50.58 w=25 l=17.5
Cw1 AVDD sn1 3.4757e-16
.ends cmr

.subckt other A B sn1
X0 A B sn1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends other
