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
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPR L=20 W=20 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l200 lab=DVDD}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l201 lab=VBP}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l202 lab=XPR}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l203 lab=DVDD}
T {eight units at 200 nA: both sides follow this diode, so it has four times the area of each output} 250 -435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPCR L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l5 lab=XPR}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=DVDD}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RP W=0.35 L=750 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l9 lab=VBP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=VSS}
T {750 kohm: cascode drop at 200 nA} 250 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -400 0 0 {name=MPS L=20 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -430 0 1 {name=l204 lab=DVDD}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l205 lab=VBP}
C {devices/lab_pin.sym} 480 -370 0 1 {name=l206 lab=XPS}
C {devices/lab_pin.sym} 480 -400 0 1 {name=l207 lab=DVDD}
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
C {sky130_fd_pr/pfet_01v8.sym} 980 -400 0 0 {name=MPF L=20 W=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l208 lab=DVDD}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l209 lab=VBP}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l210 lab=XPF}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l211 lab=DVDD}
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MNR1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l212 lab=XNR}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l213 lab=VBN}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l214 lab=NR1}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MNR2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l216 lab=NR1}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l217 lab=VBN}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l218 lab=NR2}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MNR3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l220 lab=NR2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l221 lab=VBN}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l222 lab=NR3}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MNR4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l224 lab=NR3}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l225 lab=VBN}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l226 lab=NR4}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MNR5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 1 {name=l228 lab=NR4}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l229 lab=VBN}
C {devices/lab_pin.sym} 1260 1030 0 1 {name=l230 lab=NR5}
C {devices/lab_pin.sym} 1260 1000 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1200 0 0 {name=MNR6 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 1 {name=l232 lab=NR5}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l233 lab=VBN}
C {devices/lab_pin.sym} 1260 1230 0 1 {name=l234 lab=NR6}
C {devices/lab_pin.sym} 1260 1200 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1400 0 0 {name=MNR7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 1 {name=l236 lab=NR6}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l237 lab=VBN}
C {devices/lab_pin.sym} 1260 1430 0 1 {name=l238 lab=NR7}
C {devices/lab_pin.sym} 1260 1400 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1600 0 0 {name=MNR8 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l240 lab=NR7}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l241 lab=VBN}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l242 lab=NR8}
C {devices/lab_pin.sym} 1260 1600 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1800 0 0 {name=MNR9 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l244 lab=NR8}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l245 lab=VBN}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l246 lab=NR9}
C {devices/lab_pin.sym} 1260 1800 0 1 {name=l247 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2000 0 0 {name=MNR10 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1970 0 1 {name=l248 lab=NR9}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=l249 lab=VBN}
C {devices/lab_pin.sym} 1260 2030 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 1260 2000 0 1 {name=l251 lab=VSS}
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNS1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l252 lab=XNS}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l253 lab=VBN}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l254 lab=NS1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l255 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNS2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l256 lab=NS1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l257 lab=VBN}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l258 lab=NS2}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l259 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNS3 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l260 lab=NS2}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l261 lab=VBN}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l262 lab=NS3}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l263 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MNS4 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l264 lab=NS3}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l265 lab=VBN}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l266 lab=NS4}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l267 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MNS5 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 1 {name=l268 lab=NS4}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l269 lab=VBN}
C {devices/lab_pin.sym} 1520 1030 0 1 {name=l270 lab=NS5}
C {devices/lab_pin.sym} 1520 1000 0 1 {name=l271 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNS6 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l272 lab=NS5}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l273 lab=VBN}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l274 lab=NS6}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MNS7 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 1 {name=l276 lab=NS6}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l277 lab=VBN}
C {devices/lab_pin.sym} 1520 1430 0 1 {name=l278 lab=NS7}
C {devices/lab_pin.sym} 1520 1400 0 1 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=MNS8 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l280 lab=NS7}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l281 lab=VBN}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l282 lab=NS8}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l283 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNS9 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 1 {name=l284 lab=NS8}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=l285 lab=VBN}
C {devices/lab_pin.sym} 1520 1830 0 1 {name=l286 lab=NS9}
C {devices/lab_pin.sym} 1520 1800 0 1 {name=l287 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MNS10 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=l288 lab=NS9}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=l289 lab=VBN}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=l291 lab=VSS}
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
T {outputs two units of W = L = 20 (mult = 2): area for matching, wide enough that IB_DAC keeps its headroom at ss_cold} 250 -365 0 0 0.2 0.2 {}
T {ten L = 20 in series (L = 200): strong inversion for matching, separate instances so that each draws its own mismatch} 1290 235 0 0 0.2 0.2 {}
