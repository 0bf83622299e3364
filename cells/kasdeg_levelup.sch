v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=in}
C {ipin.sym} -400 80 0 0 {name=p2 lab=nbias}
C {opin.sym} -400 120 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 160 0 0 {name=p4 lab=out_n}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vddh}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {complement, sized for a 25 ps edge} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {complement} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=e_n}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=tl}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {steering pair, full switch at 1.2 v} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=e_p}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=tl}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {steering pair} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MST l=0.5u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=tl}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {300 ua tail for a fast reset release} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=out_n}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=e_n}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {cascode holds the mos drains near 1.2 v} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=out_p}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=e_p}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {cascode} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RL1 w=1.0e-6 l=10.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 -30 0 0 {name=l29 lab=vddh}
C {lab_pin.sym} 2520 30 0 0 {name=l30 lab=out_p}
T {2.83k x 300 ua = 0.85 v swing, wide margin on vref} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RL2 w=1.0e-6 l=10.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l31 lab=vddh}
C {lab_pin.sym} 0 230 0 0 {name=l32 lab=out_n}
T {load, same as its twin} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RC1 w=0.5e-6 l=42.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l33 lab=vddh}
C {lab_pin.sym} 360 230 0 0 {name=l34 lab=vcas}
T {divider puts vcas at 0.78 vddh} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RC2 w=0.5e-6 l=151.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l35 lab=vcas}
C {lab_pin.sym} 720 230 0 0 {name=l36 lab=vss}
T {divider, 25 ua} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 200 0 0 {name=RB1 w=0.5e-6 l=583.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 170 0 0 {name=l37 lab=e_n}
C {lab_pin.sym} 1080 230 0 0 {name=l38 lab=vss}
T {4 ua bleed holds an off emitter under 1.32 v} 1020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RB2 w=0.5e-6 l=583.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l39 lab=e_p}
C {lab_pin.sym} 1440 230 0 0 {name=l40 lab=vss}
T {bleed} 1380 250 0 0 0.2 0.2 {}
C {capa.sym} 1800 200 0 0 {name=CLP m=1 value=10f}
C {lab_pin.sym} 1800 170 0 0 {name=l41 lab=out_p}
C {lab_pin.sym} 1800 230 0 0 {name=l42 lab=vss}
T {estimated wire load} 1740 250 0 0 0.2 0.2 {}
C {capa.sym} 2160 200 0 0 {name=CLN m=1 value=10f}
C {lab_pin.sym} 2160 170 0 0 {name=l43 lab=out_n}
C {lab_pin.sym} 2160 230 0 0 {name=l44 lab=vss}
T {estimated wire load} 2100 250 0 0 0.2 0.2 {}
