v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 80 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 120 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 160 0 0 {name=p4 lab=out}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e_p}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {follower, 100 ua} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RSp w=1.0e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=e_p}
C {lab_pin.sym} 360 30 0 0 {name=l6 lab=x_p}
T {6k x 100 ua drops to a 0.9 v gate level} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MSp l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l7 lab=x_p}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l10 lab=vss}
T {100 ua sink, two units} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=vddh}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=in_n}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=e_n}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=vss}
T {follower, 100 ua} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RSn w=1.0e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l15 lab=e_n}
C {lab_pin.sym} 1440 30 0 0 {name=l16 lab=x_n}
T {6k x 100 ua drops to a 0.9 v gate level} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MSn l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=x_n}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {100 ua sink, two units} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 2140 0 0 0 {name=l22 lab=x_p}
C {lab_pin.sym} 2180 30 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 2180 0 0 0 {name=l24 lab=vss}
T {input pair, short for speed} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=d2}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=x_n}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=tn}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=vss}
T {input pair} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MPT l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=tn}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=vss}
T {100 ua tail} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 200 0 0 {name=ML1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 340 200 0 0 {name=l34 lab=d1}
C {lab_pin.sym} 380 230 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=vdd}
T {mirror load, diode side} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=d1}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=d2}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vdd}
T {mirror load, output side} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 200 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=d2}
C {lab_pin.sym} 1100 230 0 0 {name=l43 lab=o1}
C {lab_pin.sym} 1100 200 0 0 {name=l44 lab=vdd}
T {first inverter, small load on d2} 1020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 200 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 170 0 0 {name=l45 lab=o1}
C {lab_pin.sym} 1420 200 0 0 {name=l46 lab=d2}
C {lab_pin.sym} 1460 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1460 200 0 0 {name=l48 lab=vss}
T {first inverter} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MI2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l50 lab=o1}
C {lab_pin.sym} 1820 230 0 0 {name=l51 lab=out}
C {lab_pin.sym} 1820 200 0 0 {name=l52 lab=vdd}
T {output inverter drives the flip-flops} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 200 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 170 0 0 {name=l53 lab=out}
C {lab_pin.sym} 2140 200 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 2180 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l56 lab=vss}
T {output inverter} 2100 250 0 0 0.2 0.2 {}
