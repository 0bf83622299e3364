v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {opin.sym} -400 120 0 0 {name=p4 lab=out_p}
C {opin.sym} -400 160 0 0 {name=p5 lab=out_n}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vddh}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBIAS l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {receives 100 uA near 0.55 V} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MTAIL l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {60 fingers of mbias, 6 mA} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=out_n}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {1.5 mA an emitter at full switch} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=out_p}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=in_n}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {matches q1} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RL1 w=10u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=top}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=out_n}
T {60 ohm, 360 mV a side at 6 mA} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=RL2 w=10u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 0 {name=l19 lab=top}
C {lab_pin.sym} 360 250 0 0 {name=l20 lab=out_p}
T {matches rl1} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 220 0 0 {name=QTOP model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 740 190 0 0 {name=l21 lab=vddh}
C {lab_pin.sym} 700 220 0 0 {name=l22 lab=vddh}
C {lab_pin.sym} 740 250 0 0 {name=l23 lab=top}
C {lab_pin.sym} 740 220 0 0 {name=l24 lab=vss}
T {one vbe drop so the pair's vce stays under 1.4 V and tracks its emitters} 660 270 0 0 0.2 0.2 {}
