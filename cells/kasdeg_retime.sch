v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ck_n}
C {ipin.sym} -400 120 0 0 {name=p3 lab=m_p}
C {ipin.sym} -400 160 0 0 {name=p4 lab=m_n}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst_in}
C {ipin.sym} -400 240 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 280 0 0 {name=p7 lab=vref}
C {opin.sym} -400 320 0 0 {name=p8 lab=vlow}
C {opin.sym} -400 360 0 0 {name=p9 lab=rst_bot}
C {opin.sym} -400 400 0 0 {name=p10 lab=rst_top}
C {opin.sym} -400 440 0 0 {name=p11 lab=out_p}
C {opin.sym} -400 480 0 0 {name=p12 lab=out_n}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vddh}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode, 50 ua a unit keeps vgs near 0.6 v} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RV1 w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vddh}
C {lab_pin.sym} 360 30 0 0 {name=l6 lab=vref}
T {1.5k x 100 ua = half the latch swing} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=RV2 w=1.0e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vref}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=vlow}
T {3k puts vlow well under a low level} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=vlow}
C {lab_pin.sym} 1060 0 0 0 {name=l10 lab=vlow}
C {lab_pin.sym} 1100 30 0 0 {name=l11 lab=vthr}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=vss}
T {diode, puts the reset threshold near 1.15 v} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MV l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l13 lab=vthr}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1460 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1460 0 0 0 {name=l16 lab=vss}
T {100 ua, two units} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QAMD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=am_n}
C {lab_pin.sym} 1780 0 0 0 {name=l18 lab=m_p}
C {lab_pin.sym} 1820 30 0 0 {name=l19 lab=AM_a}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=vss}
T {retime master data, nx 1 at 200 ua} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=QAMD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l21 lab=am_p}
C {lab_pin.sym} 2140 0 0 0 {name=l22 lab=m_n}
C {lab_pin.sym} 2180 30 0 0 {name=l23 lab=AM_a}
C {lab_pin.sym} 2180 0 0 0 {name=l24 lab=vss}
T {data pair, matched} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=QAMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l25 lab=am_n}
C {lab_pin.sym} 2500 0 0 0 {name=l26 lab=am_p}
C {lab_pin.sym} 2540 30 0 0 {name=l27 lab=AM_b}
C {lab_pin.sym} 2540 0 0 0 {name=l28 lab=vss}
T {hold pair, same size as data} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QAMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 0 {name=l29 lab=am_p}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=am_n}
C {lab_pin.sym} 20 230 0 0 {name=l31 lab=AM_b}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=vss}
T {hold pair} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 200 0 0 {name=QAMK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 170 0 0 {name=l33 lab=AM_a}
C {lab_pin.sym} 340 200 0 0 {name=l34 lab=ck_n}
C {lab_pin.sym} 380 230 0 0 {name=l35 lab=AM_t}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=vss}
T {clock pair, nx 1 at 200 ua} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=QAMK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 170 0 0 {name=l37 lab=AM_b}
C {lab_pin.sym} 700 200 0 0 {name=l38 lab=ck_p}
C {lab_pin.sym} 740 230 0 0 {name=l39 lab=AM_t}
C {lab_pin.sym} 740 200 0 0 {name=l40 lab=vss}
T {clock pair} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 200 0 0 {name=MAMT l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 170 0 0 {name=l41 lab=AM_t}
C {lab_pin.sym} 1060 200 0 0 {name=l42 lab=ibias}
C {lab_pin.sym} 1100 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1100 200 0 0 {name=l44 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 1020 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=RAMP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l45 lab=vddh}
C {lab_pin.sym} 1440 230 0 0 {name=l46 lab=am_p}
T {1.5k x 200 ua = 0.3 v swing} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=RAMN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l47 lab=vddh}
C {lab_pin.sym} 1800 230 0 0 {name=l48 lab=am_n}
T {load, same as its twin} 1740 250 0 0 0.2 0.2 {}
C {capa.sym} 2160 200 0 0 {name=CAMP m=1 value=3f}
C {lab_pin.sym} 2160 170 0 0 {name=l49 lab=am_p}
C {lab_pin.sym} 2160 230 0 0 {name=l50 lab=vss}
T {estimated wire load} 2100 250 0 0 0.2 0.2 {}
C {capa.sym} 2520 200 0 0 {name=CAMN m=1 value=3f}
C {lab_pin.sym} 2520 170 0 0 {name=l51 lab=am_n}
C {lab_pin.sym} 2520 230 0 0 {name=l52 lab=vss}
T {estimated wire load} 2460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QASD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l53 lab=a_n}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=am_p}
C {lab_pin.sym} 20 430 0 0 {name=l55 lab=AS_a}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=vss}
T {retime slave data, nx 1 at 200 ua} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=QASD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 370 0 0 {name=l57 lab=a_p}
C {lab_pin.sym} 340 400 0 0 {name=l58 lab=am_n}
C {lab_pin.sym} 380 430 0 0 {name=l59 lab=AS_a}
C {lab_pin.sym} 380 400 0 0 {name=l60 lab=vss}
T {data pair, matched} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QASH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l61 lab=a_n}
C {lab_pin.sym} 700 400 0 0 {name=l62 lab=a_p}
C {lab_pin.sym} 740 430 0 0 {name=l63 lab=AS_b}
C {lab_pin.sym} 740 400 0 0 {name=l64 lab=vss}
T {hold pair, same size as data} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=QASH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 370 0 0 {name=l65 lab=a_p}
C {lab_pin.sym} 1060 400 0 0 {name=l66 lab=a_n}
C {lab_pin.sym} 1100 430 0 0 {name=l67 lab=AS_b}
C {lab_pin.sym} 1100 400 0 0 {name=l68 lab=vss}
T {hold pair} 1020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 400 0 0 {name=QASK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 370 0 0 {name=l69 lab=AS_a}
C {lab_pin.sym} 1420 400 0 0 {name=l70 lab=ck_p}
C {lab_pin.sym} 1460 430 0 0 {name=l71 lab=AS_t}
C {lab_pin.sym} 1460 400 0 0 {name=l72 lab=vss}
T {clock pair, nx 1 at 200 ua} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QASK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 370 0 0 {name=l73 lab=AS_b}
C {lab_pin.sym} 1780 400 0 0 {name=l74 lab=ck_n}
C {lab_pin.sym} 1820 430 0 0 {name=l75 lab=AS_t}
C {lab_pin.sym} 1820 400 0 0 {name=l76 lab=vss}
T {clock pair} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 400 0 0 {name=MAST l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 370 0 0 {name=l77 lab=AS_t}
C {lab_pin.sym} 2140 400 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 2180 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2180 400 0 0 {name=l80 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 2100 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 400 0 0 {name=RASP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 370 0 0 {name=l81 lab=vddh}
C {lab_pin.sym} 2520 430 0 0 {name=l82 lab=a_p}
T {1.5k x 200 ua = 0.3 v swing} 2460 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RASN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l83 lab=vddh}
C {lab_pin.sym} 0 630 0 0 {name=l84 lab=a_n}
T {load, same as its twin} -60 650 0 0 0.2 0.2 {}
C {capa.sym} 360 600 0 0 {name=CASP m=1 value=3f}
C {lab_pin.sym} 360 570 0 0 {name=l85 lab=a_p}
C {lab_pin.sym} 360 630 0 0 {name=l86 lab=vss}
T {estimated wire load} 300 650 0 0 0.2 0.2 {}
C {capa.sym} 720 600 0 0 {name=CASN m=1 value=3f}
C {lab_pin.sym} 720 570 0 0 {name=l87 lab=a_n}
C {lab_pin.sym} 720 630 0 0 {name=l88 lab=vss}
T {estimated wire load} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 600 0 0 {name=QBMI0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 570 0 0 {name=l89 lab=bm_p}
C {lab_pin.sym} 1060 600 0 0 {name=l90 lab=m_p}
C {lab_pin.sym} 1100 630 0 0 {name=l91 lab=BM_a}
C {lab_pin.sym} 1100 600 0 0 {name=l92 lab=vss}
T {stretch master or input m_p} 1020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 600 0 0 {name=QBMI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 570 0 0 {name=l93 lab=bm_p}
C {lab_pin.sym} 1420 600 0 0 {name=l94 lab=a_p}
C {lab_pin.sym} 1460 630 0 0 {name=l95 lab=BM_a}
C {lab_pin.sym} 1460 600 0 0 {name=l96 lab=vss}
T {stretch master or input a_p} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QBMREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 0 {name=l97 lab=bm_n}
C {lab_pin.sym} 1780 600 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 1820 630 0 0 {name=l99 lab=BM_a}
C {lab_pin.sym} 1820 600 0 0 {name=l100 lab=vss}
T {or reference at mid swing} 1740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 600 0 0 {name=QBMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 570 0 0 {name=l101 lab=bm_n}
C {lab_pin.sym} 2140 600 0 0 {name=l102 lab=bm_p}
C {lab_pin.sym} 2180 630 0 0 {name=l103 lab=BM_b}
C {lab_pin.sym} 2180 600 0 0 {name=l104 lab=vss}
T {hold pair, same size as data} 2100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 600 0 0 {name=QBMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 570 0 0 {name=l105 lab=bm_p}
C {lab_pin.sym} 2500 600 0 0 {name=l106 lab=bm_n}
C {lab_pin.sym} 2540 630 0 0 {name=l107 lab=BM_b}
C {lab_pin.sym} 2540 600 0 0 {name=l108 lab=vss}
T {hold pair} 2460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=QBMK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 0 {name=l109 lab=BM_a}
C {lab_pin.sym} -20 800 0 0 {name=l110 lab=ck_n}
C {lab_pin.sym} 20 830 0 0 {name=l111 lab=BM_t}
C {lab_pin.sym} 20 800 0 0 {name=l112 lab=vss}
T {clock pair, nx 1 at 200 ua} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 800 0 0 {name=QBMK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 770 0 0 {name=l113 lab=BM_b}
C {lab_pin.sym} 340 800 0 0 {name=l114 lab=ck_p}
C {lab_pin.sym} 380 830 0 0 {name=l115 lab=BM_t}
C {lab_pin.sym} 380 800 0 0 {name=l116 lab=vss}
T {clock pair} 300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=MBMT l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l117 lab=BM_t}
C {lab_pin.sym} 700 800 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 740 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 740 800 0 0 {name=l120 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 800 0 0 {name=RBMP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 770 0 0 {name=l121 lab=vddh}
C {lab_pin.sym} 1080 830 0 0 {name=l122 lab=bm_p}
T {1.5k x 200 ua = 0.3 v swing} 1020 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 800 0 0 {name=RBMN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 770 0 0 {name=l123 lab=vddh}
C {lab_pin.sym} 1440 830 0 0 {name=l124 lab=bm_n}
T {load, same as its twin} 1380 850 0 0 0.2 0.2 {}
C {capa.sym} 1800 800 0 0 {name=CBMP m=1 value=3f}
C {lab_pin.sym} 1800 770 0 0 {name=l125 lab=bm_p}
C {lab_pin.sym} 1800 830 0 0 {name=l126 lab=vss}
T {estimated wire load} 1740 850 0 0 0.2 0.2 {}
C {capa.sym} 2160 800 0 0 {name=CBMN m=1 value=3f}
C {lab_pin.sym} 2160 770 0 0 {name=l127 lab=bm_n}
C {lab_pin.sym} 2160 830 0 0 {name=l128 lab=vss}
T {estimated wire load} 2100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 800 0 0 {name=QBSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 770 0 0 {name=l129 lab=out_n}
C {lab_pin.sym} 2500 800 0 0 {name=l130 lab=bm_n}
C {lab_pin.sym} 2540 830 0 0 {name=l131 lab=BS_a}
C {lab_pin.sym} 2540 800 0 0 {name=l132 lab=vss}
T {stretch slave data, nx 1 at 200 ua} 2460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QBSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 0 {name=l133 lab=out_p}
C {lab_pin.sym} -20 1000 0 0 {name=l134 lab=bm_p}
C {lab_pin.sym} 20 1030 0 0 {name=l135 lab=BS_a}
C {lab_pin.sym} 20 1000 0 0 {name=l136 lab=vss}
T {data pair, matched} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1000 0 0 {name=QBSH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 970 0 0 {name=l137 lab=out_n}
C {lab_pin.sym} 340 1000 0 0 {name=l138 lab=out_p}
C {lab_pin.sym} 380 1030 0 0 {name=l139 lab=BS_b}
C {lab_pin.sym} 380 1000 0 0 {name=l140 lab=vss}
T {hold pair, same size as data} 300 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=QBSH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 970 0 0 {name=l141 lab=out_p}
C {lab_pin.sym} 700 1000 0 0 {name=l142 lab=out_n}
C {lab_pin.sym} 740 1030 0 0 {name=l143 lab=BS_b}
C {lab_pin.sym} 740 1000 0 0 {name=l144 lab=vss}
T {hold pair} 660 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1000 0 0 {name=QBSK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 970 0 0 {name=l145 lab=BS_a}
C {lab_pin.sym} 1060 1000 0 0 {name=l146 lab=ck_p}
C {lab_pin.sym} 1100 1030 0 0 {name=l147 lab=BS_t}
C {lab_pin.sym} 1100 1000 0 0 {name=l148 lab=vss}
T {clock pair, nx 1 at 200 ua} 1020 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1000 0 0 {name=QBSK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 970 0 0 {name=l149 lab=BS_b}
C {lab_pin.sym} 1420 1000 0 0 {name=l150 lab=ck_n}
C {lab_pin.sym} 1460 1030 0 0 {name=l151 lab=BS_t}
C {lab_pin.sym} 1460 1000 0 0 {name=l152 lab=vss}
T {clock pair} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MBST l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l153 lab=BS_t}
C {lab_pin.sym} 1780 1000 0 0 {name=l154 lab=ibias}
C {lab_pin.sym} 1820 1030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1820 1000 0 0 {name=l156 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 1740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1000 0 0 {name=RBSP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 970 0 0 {name=l157 lab=vddh}
C {lab_pin.sym} 2160 1030 0 0 {name=l158 lab=out_p}
T {1.5k x 200 ua = 0.3 v swing} 2100 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1000 0 0 {name=RBSN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 970 0 0 {name=l159 lab=vddh}
C {lab_pin.sym} 2520 1030 0 0 {name=l160 lab=out_n}
T {load, same as its twin} 2460 1050 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CBSP m=1 value=3f}
C {lab_pin.sym} 0 1170 0 0 {name=l161 lab=out_p}
C {lab_pin.sym} 0 1230 0 0 {name=l162 lab=vss}
T {estimated wire load} -60 1250 0 0 0.2 0.2 {}
C {capa.sym} 360 1200 0 0 {name=CBSN m=1 value=3f}
C {lab_pin.sym} 360 1170 0 0 {name=l163 lab=out_n}
C {lab_pin.sym} 360 1230 0 0 {name=l164 lab=vss}
T {estimated wire load} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=RRC w=1.0e-6 l=2.44e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1170 0 0 {name=l165 lab=vddh}
C {lab_pin.sym} 720 1230 0 0 {name=l166 lab=rc}
T {700 ohm keeps the follower's vce under 1.4 v} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1200 0 0 {name=QRF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l167 lab=rc}
C {lab_pin.sym} 1060 1200 0 0 {name=l168 lab=rst_in}
C {lab_pin.sym} 1100 1230 0 0 {name=l169 lab=rst_bot}
C {lab_pin.sym} 1100 1200 0 0 {name=l170 lab=vss}
T {reset follower, 500 ua for a fast release} 1020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1200 0 0 {name=RRS w=1.0e-6 l=3.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1170 0 0 {name=l171 lab=rst_bot}
C {lab_pin.sym} 1440 1230 0 0 {name=l172 lab=rsk}
T {900 ohm keeps the sink's vds under 1.3 v} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MRS l=0.5u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l173 lab=rsk}
C {lab_pin.sym} 1780 1200 0 0 {name=l174 lab=ibias}
C {lab_pin.sym} 1820 1230 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1820 1200 0 0 {name=l176 lab=vss}
T {500 ua, ten units} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 1200 0 0 {name=QBA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 1170 0 0 {name=l177 lab=ca}
C {lab_pin.sym} 2140 1200 0 0 {name=l178 lab=rst_bot}
C {lab_pin.sym} 2180 1230 0 0 {name=l179 lab=tr}
C {lab_pin.sym} 2180 1200 0 0 {name=l180 lab=vss}
T {threshold pair, nx 1 at 250 ua} 2100 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 1200 0 0 {name=QBB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 1170 0 0 {name=l181 lab=cb}
C {lab_pin.sym} 2500 1200 0 0 {name=l182 lab=vthr}
C {lab_pin.sym} 2540 1230 0 0 {name=l183 lab=tr}
C {lab_pin.sym} 2540 1200 0 0 {name=l184 lab=vss}
T {threshold pair} 2460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MBT l=0.5u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l185 lab=tr}
C {lab_pin.sym} -20 1400 0 0 {name=l186 lab=ibias}
C {lab_pin.sym} 20 1430 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l188 lab=vss}
T {250 ua tail, fast release} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1400 0 0 {name=QBCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1370 0 0 {name=l189 lab=rst_n}
C {lab_pin.sym} 340 1400 0 0 {name=l190 lab=vlow}
C {lab_pin.sym} 380 1430 0 0 {name=l191 lab=ca}
C {lab_pin.sym} 380 1400 0 0 {name=l192 lab=vss}
T {cascode on vlow keeps the pair's vce under 1.4 v} 300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1400 0 0 {name=QBCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1370 0 0 {name=l193 lab=rst_top}
C {lab_pin.sym} 700 1400 0 0 {name=l194 lab=vlow}
C {lab_pin.sym} 740 1430 0 0 {name=l195 lab=cb}
C {lab_pin.sym} 740 1400 0 0 {name=l196 lab=vss}
T {cascode} 660 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1400 0 0 {name=RBA w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l197 lab=vddh}
C {lab_pin.sym} 1080 1430 0 0 {name=l198 lab=rst_n}
T {2k x 250 ua = 0.5 v swing} 1020 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1400 0 0 {name=RBB w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1370 0 0 {name=l199 lab=vddh}
C {lab_pin.sym} 1440 1430 0 0 {name=l200 lab=rst_top}
T {load, same as its twin} 1380 1450 0 0 0.2 0.2 {}
C {capa.sym} 1800 1400 0 0 {name=CRB m=1 value=20f}
C {lab_pin.sym} 1800 1370 0 0 {name=l201 lab=rst_bot}
C {lab_pin.sym} 1800 1430 0 0 {name=l202 lab=vss}
T {estimated wire load to nine latches} 1740 1450 0 0 0.2 0.2 {}
C {capa.sym} 2160 1400 0 0 {name=CRT m=1 value=15f}
C {lab_pin.sym} 2160 1370 0 0 {name=l203 lab=rst_top}
C {lab_pin.sym} 2160 1430 0 0 {name=l204 lab=vss}
T {estimated wire load to four cells} 2100 1450 0 0 0.2 0.2 {}
