v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ck_p}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ck_n}
C {ipin.sym} -400 120 0 0 {name=p3 lab=modin_n}
C {ipin.sym} -400 160 0 0 {name=p4 lab=p_n}
C {ipin.sym} -400 200 0 0 {name=p5 lab=rst_top}
C {ipin.sym} -400 240 0 0 {name=p6 lab=rst_bot}
C {ipin.sym} -400 280 0 0 {name=p7 lab=vref}
C {ipin.sym} -400 320 0 0 {name=p8 lab=nbias}
C {opin.sym} -400 360 0 0 {name=p9 lab=fo_p}
C {opin.sym} -400 400 0 0 {name=p10 lab=fo_n}
C {opin.sym} -400 440 0 0 {name=p11 lab=modout_p}
C {opin.sym} -400 480 0 0 {name=p12 lab=modout_n}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vddh}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QQMI0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=qm_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=q_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=QM_a}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {count master or input q_p} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QQMI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=qm_p}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=s_p}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=QM_a}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {count master or input s_p} 300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QQMI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=qm_p}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=rst_top}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=QM_a}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {count master or input rst_top} 660 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=QQMREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=qm_n}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=QM_a}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {or reference at mid swing} 1020 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=QQMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=qm_n}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=qm_p}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=QM_b}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {hold pair, same size as data} 1380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QQMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=qm_p}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=qm_n}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=QM_b}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {hold pair} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 0 0 0 {name=QQMK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 -30 0 0 {name=l25 lab=QM_a}
C {lab_pin.sym} 2140 0 0 0 {name=l26 lab=ck_n}
C {lab_pin.sym} 2180 30 0 0 {name=l27 lab=QM_t}
C {lab_pin.sym} 2180 0 0 0 {name=l28 lab=vss}
T {clock pair, nx 1 at 200 ua} 2100 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 0 0 0 {name=QQMK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 -30 0 0 {name=l29 lab=QM_b}
C {lab_pin.sym} 2500 0 0 0 {name=l30 lab=ck_p}
C {lab_pin.sym} 2540 30 0 0 {name=l31 lab=QM_t}
C {lab_pin.sym} 2540 0 0 0 {name=l32 lab=vss}
T {clock pair} 2460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MQMT l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=QM_t}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 200 0 0 {name=RQMP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 170 0 0 {name=l37 lab=vddh}
C {lab_pin.sym} 360 230 0 0 {name=l38 lab=qm_p}
T {1.5k x 200 ua = 0.3 v swing} 300 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=RQMN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l39 lab=vddh}
C {lab_pin.sym} 720 230 0 0 {name=l40 lab=qm_n}
T {load, same as its twin} 660 250 0 0 0.2 0.2 {}
C {capa.sym} 1080 200 0 0 {name=CQMP m=1 value=3f}
C {lab_pin.sym} 1080 170 0 0 {name=l41 lab=qm_p}
C {lab_pin.sym} 1080 230 0 0 {name=l42 lab=vss}
T {estimated wire load} 1020 250 0 0 0.2 0.2 {}
C {capa.sym} 1440 200 0 0 {name=CQMN m=1 value=3f}
C {lab_pin.sym} 1440 170 0 0 {name=l43 lab=qm_n}
C {lab_pin.sym} 1440 230 0 0 {name=l44 lab=vss}
T {estimated wire load} 1380 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QQSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 170 0 0 {name=l45 lab=q_n}
C {lab_pin.sym} 1780 200 0 0 {name=l46 lab=qm_p}
C {lab_pin.sym} 1820 230 0 0 {name=l47 lab=QS_a}
C {lab_pin.sym} 1820 200 0 0 {name=l48 lab=vss}
T {count slave data, nx 1 at 200 ua} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 200 0 0 {name=QQSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 170 0 0 {name=l49 lab=q_p}
C {lab_pin.sym} 2140 200 0 0 {name=l50 lab=qm_n}
C {lab_pin.sym} 2180 230 0 0 {name=l51 lab=QS_a}
C {lab_pin.sym} 2180 200 0 0 {name=l52 lab=vss}
T {data pair, matched} 2100 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 200 0 0 {name=QQSH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 170 0 0 {name=l53 lab=q_n}
C {lab_pin.sym} 2500 200 0 0 {name=l54 lab=q_p}
C {lab_pin.sym} 2540 230 0 0 {name=l55 lab=QS_b}
C {lab_pin.sym} 2540 200 0 0 {name=l56 lab=vss}
T {hold pair, same size as data} 2460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QQSH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 0 {name=l57 lab=q_p}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=q_n}
C {lab_pin.sym} 20 430 0 0 {name=l59 lab=QS_b}
C {lab_pin.sym} 20 400 0 0 {name=l60 lab=vss}
T {hold pair} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 400 0 0 {name=QQSK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 370 0 0 {name=l61 lab=QS_a}
C {lab_pin.sym} 340 400 0 0 {name=l62 lab=ck_p}
C {lab_pin.sym} 380 430 0 0 {name=l63 lab=QS_t}
C {lab_pin.sym} 380 400 0 0 {name=l64 lab=vss}
T {clock pair, nx 1 at 200 ua} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 400 0 0 {name=QQSK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 370 0 0 {name=l65 lab=QS_b}
C {lab_pin.sym} 700 400 0 0 {name=l66 lab=ck_n}
C {lab_pin.sym} 740 430 0 0 {name=l67 lab=QS_t}
C {lab_pin.sym} 740 400 0 0 {name=l68 lab=vss}
T {clock pair} 660 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 400 0 0 {name=QQSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 370 0 0 {name=l69 lab=QS_a}
C {lab_pin.sym} 1060 400 0 0 {name=l70 lab=rst_bot}
C {lab_pin.sym} 1100 430 0 0 {name=l71 lab=QS_t}
C {lab_pin.sym} 1100 400 0 0 {name=l72 lab=vss}
T {forces the slave to track in reset} 1020 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=MQST l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 0 {name=l73 lab=QS_t}
C {lab_pin.sym} 1420 400 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 1460 430 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1460 400 0 0 {name=l76 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 1380 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RQSP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l77 lab=vddh}
C {lab_pin.sym} 1800 430 0 0 {name=l78 lab=q_p}
T {1.5k x 200 ua = 0.3 v swing} 1740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 400 0 0 {name=RQSN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 370 0 0 {name=l79 lab=vddh}
C {lab_pin.sym} 2160 430 0 0 {name=l80 lab=q_n}
T {load, same as its twin} 2100 450 0 0 0.2 0.2 {}
C {capa.sym} 2520 400 0 0 {name=CQSP m=1 value=3f}
C {lab_pin.sym} 2520 370 0 0 {name=l81 lab=q_p}
C {lab_pin.sym} 2520 430 0 0 {name=l82 lab=vss}
T {estimated wire load} 2460 450 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=CQSN m=1 value=3f}
C {lab_pin.sym} 0 570 0 0 {name=l83 lab=q_n}
C {lab_pin.sym} 0 630 0 0 {name=l84 lab=vss}
T {estimated wire load} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 600 0 0 {name=QMMI0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 570 0 0 {name=l85 lab=mm_p}
C {lab_pin.sym} 340 600 0 0 {name=l86 lab=modin_n}
C {lab_pin.sym} 380 630 0 0 {name=l87 lab=MM_a}
C {lab_pin.sym} 380 600 0 0 {name=l88 lab=vss}
T {modout master or input modin_n} 300 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=QMMI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 570 0 0 {name=l89 lab=mm_p}
C {lab_pin.sym} 700 600 0 0 {name=l90 lab=q_n}
C {lab_pin.sym} 740 630 0 0 {name=l91 lab=MM_a}
C {lab_pin.sym} 740 600 0 0 {name=l92 lab=vss}
T {modout master or input q_n} 660 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 600 0 0 {name=QMMREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 570 0 0 {name=l93 lab=mm_n}
C {lab_pin.sym} 1060 600 0 0 {name=l94 lab=vref}
C {lab_pin.sym} 1100 630 0 0 {name=l95 lab=MM_a}
C {lab_pin.sym} 1100 600 0 0 {name=l96 lab=vss}
T {or reference at mid swing} 1020 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 600 0 0 {name=QMMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 570 0 0 {name=l97 lab=mm_n}
C {lab_pin.sym} 1420 600 0 0 {name=l98 lab=mm_p}
C {lab_pin.sym} 1460 630 0 0 {name=l99 lab=MM_b}
C {lab_pin.sym} 1460 600 0 0 {name=l100 lab=vss}
T {hold pair, same size as data} 1380 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QMMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 0 {name=l101 lab=mm_p}
C {lab_pin.sym} 1780 600 0 0 {name=l102 lab=mm_n}
C {lab_pin.sym} 1820 630 0 0 {name=l103 lab=MM_b}
C {lab_pin.sym} 1820 600 0 0 {name=l104 lab=vss}
T {hold pair} 1740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 600 0 0 {name=QMMK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 570 0 0 {name=l105 lab=MM_a}
C {lab_pin.sym} 2140 600 0 0 {name=l106 lab=ck_n}
C {lab_pin.sym} 2180 630 0 0 {name=l107 lab=MM_t}
C {lab_pin.sym} 2180 600 0 0 {name=l108 lab=vss}
T {clock pair, nx 1 at 200 ua} 2100 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 600 0 0 {name=QMMK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 570 0 0 {name=l109 lab=MM_b}
C {lab_pin.sym} 2500 600 0 0 {name=l110 lab=ck_p}
C {lab_pin.sym} 2540 630 0 0 {name=l111 lab=MM_t}
C {lab_pin.sym} 2540 600 0 0 {name=l112 lab=vss}
T {clock pair} 2460 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MMMT l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l113 lab=MM_t}
C {lab_pin.sym} -20 800 0 0 {name=l114 lab=nbias}
C {lab_pin.sym} 20 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l116 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 800 0 0 {name=RMMP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 770 0 0 {name=l117 lab=vddh}
C {lab_pin.sym} 360 830 0 0 {name=l118 lab=mm_p}
T {1.5k x 200 ua = 0.3 v swing} 300 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 800 0 0 {name=RMMN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 770 0 0 {name=l119 lab=vddh}
C {lab_pin.sym} 720 830 0 0 {name=l120 lab=mm_n}
T {load, same as its twin} 660 850 0 0 0.2 0.2 {}
C {capa.sym} 1080 800 0 0 {name=CMMP m=1 value=3f}
C {lab_pin.sym} 1080 770 0 0 {name=l121 lab=mm_p}
C {lab_pin.sym} 1080 830 0 0 {name=l122 lab=vss}
T {estimated wire load} 1020 850 0 0 0.2 0.2 {}
C {capa.sym} 1440 800 0 0 {name=CMMN m=1 value=3f}
C {lab_pin.sym} 1440 770 0 0 {name=l123 lab=mm_n}
C {lab_pin.sym} 1440 830 0 0 {name=l124 lab=vss}
T {estimated wire load} 1380 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 800 0 0 {name=QMSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 770 0 0 {name=l125 lab=modout_n}
C {lab_pin.sym} 1780 800 0 0 {name=l126 lab=mm_p}
C {lab_pin.sym} 1820 830 0 0 {name=l127 lab=MS_a}
C {lab_pin.sym} 1820 800 0 0 {name=l128 lab=vss}
T {modout slave data, nx 1 at 200 ua} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 800 0 0 {name=QMSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 770 0 0 {name=l129 lab=modout_p}
C {lab_pin.sym} 2140 800 0 0 {name=l130 lab=mm_n}
C {lab_pin.sym} 2180 830 0 0 {name=l131 lab=MS_a}
C {lab_pin.sym} 2180 800 0 0 {name=l132 lab=vss}
T {data pair, matched} 2100 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 800 0 0 {name=QMSH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 770 0 0 {name=l133 lab=modout_n}
C {lab_pin.sym} 2500 800 0 0 {name=l134 lab=modout_p}
C {lab_pin.sym} 2540 830 0 0 {name=l135 lab=MS_b}
C {lab_pin.sym} 2540 800 0 0 {name=l136 lab=vss}
T {hold pair, same size as data} 2460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QMSH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 0 {name=l137 lab=modout_p}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=modout_n}
C {lab_pin.sym} 20 1030 0 0 {name=l139 lab=MS_b}
C {lab_pin.sym} 20 1000 0 0 {name=l140 lab=vss}
T {hold pair} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1000 0 0 {name=QMSK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 970 0 0 {name=l141 lab=MS_a}
C {lab_pin.sym} 340 1000 0 0 {name=l142 lab=ck_p}
C {lab_pin.sym} 380 1030 0 0 {name=l143 lab=MS_t}
C {lab_pin.sym} 380 1000 0 0 {name=l144 lab=vss}
T {clock pair, nx 1 at 200 ua} 300 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1000 0 0 {name=QMSK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 970 0 0 {name=l145 lab=MS_b}
C {lab_pin.sym} 700 1000 0 0 {name=l146 lab=ck_n}
C {lab_pin.sym} 740 1030 0 0 {name=l147 lab=MS_t}
C {lab_pin.sym} 740 1000 0 0 {name=l148 lab=vss}
T {clock pair} 660 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1000 0 0 {name=QMSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 970 0 0 {name=l149 lab=MS_a}
C {lab_pin.sym} 1060 1000 0 0 {name=l150 lab=rst_bot}
C {lab_pin.sym} 1100 1030 0 0 {name=l151 lab=MS_t}
C {lab_pin.sym} 1100 1000 0 0 {name=l152 lab=vss}
T {forces the slave to track in reset} 1020 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MMST l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l153 lab=MS_t}
C {lab_pin.sym} 1420 1000 0 0 {name=l154 lab=nbias}
C {lab_pin.sym} 1460 1030 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1460 1000 0 0 {name=l156 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 1380 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1000 0 0 {name=RMSP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l157 lab=vddh}
C {lab_pin.sym} 1800 1030 0 0 {name=l158 lab=modout_p}
T {1.5k x 200 ua = 0.3 v swing} 1740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1000 0 0 {name=RMSN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 970 0 0 {name=l159 lab=vddh}
C {lab_pin.sym} 2160 1030 0 0 {name=l160 lab=modout_n}
T {load, same as its twin} 2100 1050 0 0 0.2 0.2 {}
C {capa.sym} 2520 1000 0 0 {name=CMSP m=1 value=3f}
C {lab_pin.sym} 2520 970 0 0 {name=l161 lab=modout_p}
C {lab_pin.sym} 2520 1030 0 0 {name=l162 lab=vss}
T {estimated wire load} 2460 1050 0 0 0.2 0.2 {}
C {capa.sym} 0 1200 0 0 {name=CMSN m=1 value=3f}
C {lab_pin.sym} 0 1170 0 0 {name=l163 lab=modout_n}
C {lab_pin.sym} 0 1230 0 0 {name=l164 lab=vss}
T {estimated wire load} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1200 0 0 {name=QSMI0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1170 0 0 {name=l165 lab=sm_p}
C {lab_pin.sym} 340 1200 0 0 {name=l166 lab=modin_n}
C {lab_pin.sym} 380 1230 0 0 {name=l167 lab=SM_a}
C {lab_pin.sym} 380 1200 0 0 {name=l168 lab=vss}
T {swallow master or input modin_n} 300 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1200 0 0 {name=QSMI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1170 0 0 {name=l169 lab=sm_p}
C {lab_pin.sym} 700 1200 0 0 {name=l170 lab=q_n}
C {lab_pin.sym} 740 1230 0 0 {name=l171 lab=SM_a}
C {lab_pin.sym} 740 1200 0 0 {name=l172 lab=vss}
T {swallow master or input q_n} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1200 0 0 {name=QSMI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1170 0 0 {name=l173 lab=sm_p}
C {lab_pin.sym} 1060 1200 0 0 {name=l174 lab=p_n}
C {lab_pin.sym} 1100 1230 0 0 {name=l175 lab=SM_a}
C {lab_pin.sym} 1100 1200 0 0 {name=l176 lab=vss}
T {swallow master or input p_n} 1020 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1200 0 0 {name=QSMREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1170 0 0 {name=l177 lab=sm_n}
C {lab_pin.sym} 1420 1200 0 0 {name=l178 lab=vref}
C {lab_pin.sym} 1460 1230 0 0 {name=l179 lab=SM_a}
C {lab_pin.sym} 1460 1200 0 0 {name=l180 lab=vss}
T {or reference at mid swing} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 1200 0 0 {name=QSMH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l181 lab=sm_n}
C {lab_pin.sym} 1780 1200 0 0 {name=l182 lab=sm_p}
C {lab_pin.sym} 1820 1230 0 0 {name=l183 lab=SM_b}
C {lab_pin.sym} 1820 1200 0 0 {name=l184 lab=vss}
T {hold pair, same size as data} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 1200 0 0 {name=QSMH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 1170 0 0 {name=l185 lab=sm_p}
C {lab_pin.sym} 2140 1200 0 0 {name=l186 lab=sm_n}
C {lab_pin.sym} 2180 1230 0 0 {name=l187 lab=SM_b}
C {lab_pin.sym} 2180 1200 0 0 {name=l188 lab=vss}
T {hold pair} 2100 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 1200 0 0 {name=QSMK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 1170 0 0 {name=l189 lab=SM_a}
C {lab_pin.sym} 2500 1200 0 0 {name=l190 lab=ck_n}
C {lab_pin.sym} 2540 1230 0 0 {name=l191 lab=SM_t}
C {lab_pin.sym} 2540 1200 0 0 {name=l192 lab=vss}
T {clock pair, nx 1 at 200 ua} 2460 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QSMK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 0 {name=l193 lab=SM_b}
C {lab_pin.sym} -20 1400 0 0 {name=l194 lab=ck_p}
C {lab_pin.sym} 20 1430 0 0 {name=l195 lab=SM_t}
C {lab_pin.sym} 20 1400 0 0 {name=l196 lab=vss}
T {clock pair} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1400 0 0 {name=MSMT l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1370 0 0 {name=l197 lab=SM_t}
C {lab_pin.sym} 340 1400 0 0 {name=l198 lab=nbias}
C {lab_pin.sym} 380 1430 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l200 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 300 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1400 0 0 {name=RSMP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1370 0 0 {name=l201 lab=vddh}
C {lab_pin.sym} 720 1430 0 0 {name=l202 lab=sm_p}
T {1.5k x 200 ua = 0.3 v swing} 660 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1400 0 0 {name=RSMN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1370 0 0 {name=l203 lab=vddh}
C {lab_pin.sym} 1080 1430 0 0 {name=l204 lab=sm_n}
T {load, same as its twin} 1020 1450 0 0 0.2 0.2 {}
C {capa.sym} 1440 1400 0 0 {name=CSMP m=1 value=3f}
C {lab_pin.sym} 1440 1370 0 0 {name=l205 lab=sm_p}
C {lab_pin.sym} 1440 1430 0 0 {name=l206 lab=vss}
T {estimated wire load} 1380 1450 0 0 0.2 0.2 {}
C {capa.sym} 1800 1400 0 0 {name=CSMN m=1 value=3f}
C {lab_pin.sym} 1800 1370 0 0 {name=l207 lab=sm_n}
C {lab_pin.sym} 1800 1430 0 0 {name=l208 lab=vss}
T {estimated wire load} 1740 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 1400 0 0 {name=QSSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 1370 0 0 {name=l209 lab=s_n}
C {lab_pin.sym} 2140 1400 0 0 {name=l210 lab=sm_p}
C {lab_pin.sym} 2180 1430 0 0 {name=l211 lab=SS_a}
C {lab_pin.sym} 2180 1400 0 0 {name=l212 lab=vss}
T {swallow slave data, nx 1 at 200 ua} 2100 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2520 1400 0 0 {name=QSSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2540 1370 0 0 {name=l213 lab=s_p}
C {lab_pin.sym} 2500 1400 0 0 {name=l214 lab=sm_n}
C {lab_pin.sym} 2540 1430 0 0 {name=l215 lab=SS_a}
C {lab_pin.sym} 2540 1400 0 0 {name=l216 lab=vss}
T {data pair, matched} 2460 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=QSSH1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1570 0 0 {name=l217 lab=s_n}
C {lab_pin.sym} -20 1600 0 0 {name=l218 lab=s_p}
C {lab_pin.sym} 20 1630 0 0 {name=l219 lab=SS_b}
C {lab_pin.sym} 20 1600 0 0 {name=l220 lab=vss}
T {hold pair, same size as data} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 360 1600 0 0 {name=QSSH2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 380 1570 0 0 {name=l221 lab=s_p}
C {lab_pin.sym} 340 1600 0 0 {name=l222 lab=s_n}
C {lab_pin.sym} 380 1630 0 0 {name=l223 lab=SS_b}
C {lab_pin.sym} 380 1600 0 0 {name=l224 lab=vss}
T {hold pair} 300 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1600 0 0 {name=QSSK1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1570 0 0 {name=l225 lab=SS_a}
C {lab_pin.sym} 700 1600 0 0 {name=l226 lab=ck_p}
C {lab_pin.sym} 740 1630 0 0 {name=l227 lab=SS_t}
C {lab_pin.sym} 740 1600 0 0 {name=l228 lab=vss}
T {clock pair, nx 1 at 200 ua} 660 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1080 1600 0 0 {name=QSSK2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1100 1570 0 0 {name=l229 lab=SS_b}
C {lab_pin.sym} 1060 1600 0 0 {name=l230 lab=ck_n}
C {lab_pin.sym} 1100 1630 0 0 {name=l231 lab=SS_t}
C {lab_pin.sym} 1100 1600 0 0 {name=l232 lab=vss}
T {clock pair} 1020 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 1600 0 0 {name=QSSR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1460 1570 0 0 {name=l233 lab=SS_a}
C {lab_pin.sym} 1420 1600 0 0 {name=l234 lab=rst_bot}
C {lab_pin.sym} 1460 1630 0 0 {name=l235 lab=SS_t}
C {lab_pin.sym} 1460 1600 0 0 {name=l236 lab=vss}
T {forces the slave to track in reset} 1380 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MSST l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l237 lab=SS_t}
C {lab_pin.sym} 1780 1600 0 0 {name=l238 lab=nbias}
C {lab_pin.sym} 1820 1630 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l240 lab=vss}
T {200 ua tail, four units of the diode's 50 ua} 1740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1600 0 0 {name=RSSP w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1570 0 0 {name=l241 lab=vddh}
C {lab_pin.sym} 2160 1630 0 0 {name=l242 lab=s_p}
T {1.5k x 200 ua = 0.3 v swing} 2100 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1600 0 0 {name=RSSN w=1.0e-6 l=5.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1570 0 0 {name=l243 lab=vddh}
C {lab_pin.sym} 2520 1630 0 0 {name=l244 lab=s_n}
T {load, same as its twin} 2460 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CSSP m=1 value=3f}
C {lab_pin.sym} 0 1770 0 0 {name=l245 lab=s_p}
C {lab_pin.sym} 0 1830 0 0 {name=l246 lab=vss}
T {estimated wire load} -60 1850 0 0 0.2 0.2 {}
C {capa.sym} 360 1800 0 0 {name=CSSN m=1 value=3f}
C {lab_pin.sym} 360 1770 0 0 {name=l247 lab=s_n}
C {lab_pin.sym} 360 1830 0 0 {name=l248 lab=vss}
T {estimated wire load} 300 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 1800 0 0 {name=QFp model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 740 1770 0 0 {name=l249 lab=vddh}
C {lab_pin.sym} 700 1800 0 0 {name=l250 lab=q_p}
C {lab_pin.sym} 740 1830 0 0 {name=l251 lab=ef_p}
C {lab_pin.sym} 740 1800 0 0 {name=l252 lab=vss}
T {follower, 150 ua} 660 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1800 0 0 {name=RFpS w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1770 0 0 {name=l253 lab=ef_p}
C {lab_pin.sym} 1080 1830 0 0 {name=l254 lab=fo_p}
T {2k drops 0.3 v to a 1.2 v clock level} 1020 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1800 0 0 {name=RFpG w=1.0e-6 l=30.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1770 0 0 {name=l255 lab=fo_p}
C {lab_pin.sym} 1440 1830 0 0 {name=l256 lab=vss}
T {8k sets 150 ua} 1380 1850 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=CFp m=1 value=10f}
C {lab_pin.sym} 1800 1770 0 0 {name=l257 lab=fo_p}
C {lab_pin.sym} 1800 1830 0 0 {name=l258 lab=vss}
T {estimated wire load to the next cell} 1740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2160 1800 0 0 {name=QFn model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2180 1770 0 0 {name=l259 lab=vddh}
C {lab_pin.sym} 2140 1800 0 0 {name=l260 lab=q_n}
C {lab_pin.sym} 2180 1830 0 0 {name=l261 lab=ef_n}
C {lab_pin.sym} 2180 1800 0 0 {name=l262 lab=vss}
T {follower, 150 ua} 2100 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2520 1800 0 0 {name=RFnS w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2520 1770 0 0 {name=l263 lab=ef_n}
C {lab_pin.sym} 2520 1830 0 0 {name=l264 lab=fo_n}
T {2k drops 0.3 v to a 1.2 v clock level} 2460 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=RFnG w=1.0e-6 l=30.68e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 0 {name=l265 lab=fo_n}
C {lab_pin.sym} 0 2030 0 0 {name=l266 lab=vss}
T {8k sets 150 ua} -60 2050 0 0 0.2 0.2 {}
C {capa.sym} 360 2000 0 0 {name=CFn m=1 value=10f}
C {lab_pin.sym} 360 1970 0 0 {name=l267 lab=fo_n}
C {lab_pin.sym} 360 2030 0 0 {name=l268 lab=vss}
T {estimated wire load to the next cell} 300 2050 0 0 0.2 0.2 {}
