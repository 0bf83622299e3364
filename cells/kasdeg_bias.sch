v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib_vco}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib_div}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib_buf}
C {opin.sym} -400 160 0 0 {name=p5 lab=ib_cp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MENP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {inverter, minimum} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MENN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {inverter, minimum} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MN1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {50 uA near 0.55 V vgs} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MN2 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {four times mn1} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RS w=1u l=7.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=src}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=vss}
T {sets 50 uA with the 4:1 pair} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=vdd}
T {50 uA, l 1u for output resistance} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MP2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=pbias}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=vdd}
T {matches mp1} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 220 0 0 {name=MPVCO l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l27 lab=ib_vco}
C {lab_pin.sym} 340 220 0 0 {name=l28 lab=pbias}
C {lab_pin.sym} 380 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 220 0 0 {name=l30 lab=vdd}
T {twice mp2, 100 uA} 300 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=MPDIV l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 0 0 {name=l31 lab=ib_div}
C {lab_pin.sym} 700 220 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 740 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 740 220 0 0 {name=l34 lab=vdd}
T {twice mp2, 100 uA} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 220 0 0 {name=MPBUF l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 250 0 0 {name=l35 lab=ib_buf}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1100 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1100 220 0 0 {name=l38 lab=vdd}
T {twice mp2, 100 uA} 1020 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 220 0 0 {name=MSU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 250 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 1420 220 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 1460 190 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1460 220 0 0 {name=l42 lab=vdd}
T {weak pull-up, under 1 uA} 1380 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MSD1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l43 lab=kick}
C {lab_pin.sym} 1780 220 0 0 {name=l44 lab=nbias}
C {lab_pin.sym} 1820 250 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1820 220 0 0 {name=l46 lab=vss}
T {clears kick once nbias is up} 1740 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSK1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} -20 440 0 0 {name=l48 lab=kick}
C {lab_pin.sym} 20 470 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l50 lab=vss}
T {pulls pbias low at start} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 440 0 0 {name=MSX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l51 lab=kick}
C {lab_pin.sym} 340 440 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 380 470 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 440 0 0 {name=l54 lab=vss}
T {holds kick low when off} 300 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=MB1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 470 0 0 {name=l55 lab=va}
C {lab_pin.sym} 700 440 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 740 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 740 440 0 0 {name=l58 lab=vdd}
T {100 uA, l 2u to track the output} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 440 0 0 {name=MB2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 470 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 1100 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1100 440 0 0 {name=l62 lab=vdd}
T {matches mb1} 1020 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 440 0 0 {name=MBCP l=2u w=55.3u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 470 0 0 {name=l63 lab=ib_cp}
C {lab_pin.sym} 1420 440 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 1460 410 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1460 440 0 0 {name=l66 lab=vdd}
T {scaled copy of mb1, 100 uA} 1380 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 440 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 410 0 0 {name=l67 lab=va}
C {lab_pin.sym} 1780 440 0 0 {name=l68 lab=va}
C {lab_pin.sym} 1820 470 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1820 440 0 0 {name=l70 lab=vss}
T {one emitter} 1740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 660 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 630 0 0 {name=l71 lab=vx}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=vx}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l74 lab=vss}
T {eight emitters, dvbe = vt ln 8} -60 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 660 0 0 {name=R0 w=1u l=22u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 630 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 360 690 0 0 {name=l76 lab=vx}
T {ptat share, set for the flattest icp x r1 over the corners and temperature, not for zero tc at typ} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 660 0 0 {name=RA1 w=1u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 630 0 0 {name=l77 lab=va}
C {lab_pin.sym} 720 690 0 0 {name=l78 lab=vss}
T {vbe share, 13 k} 660 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 660 0 0 {name=RA2 w=1u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 630 0 0 {name=l79 lab=vb}
C {lab_pin.sym} 1080 690 0 0 {name=l80 lab=vss}
T {vbe share, 13 k} 1020 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 660 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 630 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 1420 660 0 0 {name=l82 lab=nbias}
C {lab_pin.sym} 1460 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1460 660 0 0 {name=l84 lab=vss}
T {10 uA from nbias} 1380 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MI1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=l85 lab=d1}
C {lab_pin.sym} 1780 660 0 0 {name=l86 lab=vb}
C {lab_pin.sym} 1820 690 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 1820 660 0 0 {name=l88 lab=vss}
T {input pair, long for gain} 1740 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MI2 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l89 lab=pg}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=va}
C {lab_pin.sym} 20 910 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 20 880 0 0 {name=l92 lab=vss}
T {wider than mi1, so the diode-off state is not stable} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 880 0 0 {name=ML1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 910 0 0 {name=l93 lab=d1}
C {lab_pin.sym} 340 880 0 0 {name=l94 lab=d1}
C {lab_pin.sym} 380 850 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 380 880 0 0 {name=l96 lab=vdd}
T {mirror load} 300 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 880 0 0 {name=ML2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 910 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 700 880 0 0 {name=l98 lab=d1}
C {lab_pin.sym} 740 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 740 880 0 0 {name=l100 lab=vdd}
T {mirror load} 660 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 880 0 0 {name=CC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 850 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1080 910 0 0 {name=l102 lab=pg}
T {dominant pole on pg} 1020 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 880 0 0 {name=MSU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 910 0 0 {name=l103 lab=kick2}
C {lab_pin.sym} 1420 880 0 0 {name=l104 lab=en_b}
C {lab_pin.sym} 1460 850 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1460 880 0 0 {name=l106 lab=vdd}
T {weak pull-up} 1380 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MSD2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l107 lab=kick2}
C {lab_pin.sym} 1780 880 0 0 {name=l108 lab=va}
C {lab_pin.sym} 1820 910 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1820 880 0 0 {name=l110 lab=vss}
T {clears kick2 once va holds a vbe} 1740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSK2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l111 lab=pg}
C {lab_pin.sym} -20 1100 0 0 {name=l112 lab=kick2}
C {lab_pin.sym} 20 1130 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 1100 0 0 {name=l114 lab=vss}
T {pulls pg low at start} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1100 0 0 {name=MSX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l115 lab=kick2}
C {lab_pin.sym} 340 1100 0 0 {name=l116 lab=en_b}
C {lab_pin.sym} 380 1130 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 380 1100 0 0 {name=l118 lab=vss}
T {holds kick2 low when off} 300 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1130 0 0 {name=l119 lab=pbias}
C {lab_pin.sym} 700 1100 0 0 {name=l120 lab=en}
C {lab_pin.sym} 740 1070 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 740 1100 0 0 {name=l122 lab=vdd}
T {off: pbias to vdd} 660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1100 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l123 lab=nbias}
C {lab_pin.sym} 1060 1100 0 0 {name=l124 lab=en_b}
C {lab_pin.sym} 1100 1130 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1100 1100 0 0 {name=l126 lab=vss}
T {off: nbias to vss} 1020 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1100 0 0 {name=MPD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1130 0 0 {name=l127 lab=pg}
C {lab_pin.sym} 1420 1100 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1460 1070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1460 1100 0 0 {name=l130 lab=vdd}
T {off: pg to vdd} 1380 1150 0 0 0.2 0.2 {}
