v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tank_p}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tank_n}
C {iopin.sym} -400 80 0 0 {name=p2 lab=ct}
C {opin.sym} -400 120 0 0 {name=p3 lab=ef_p}
C {opin.sym} -400 160 0 0 {name=p4 lab=ef_n}
C {ipin.sym} -400 200 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 240 0 0 {name=p6 lab=trim}
C {iopin.sym} -400 280 0 0 {name=p7 lab=tail}
C {ipin.sym} -400 320 0 0 {name=p8 lab=band0}
C {ipin.sym} -400 360 0 0 {name=p9 lab=band1}
C {ipin.sym} -400 400 0 0 {name=p10 lab=band2}
C {ipin.sym} -400 440 0 0 {name=p11 lab=band3}
C {iopin.sym} -400 480 0 0 {name=p12 lab=vddh}
C {iopin.sym} -400 520 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=tank_p}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=emit_p}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {one of two, 1 mA each before the level loop trims the tail} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l104 lab=vddh}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 280 30 0 0 {name=l106 lab=emit_n}
C {lab_pin.sym} 280 0 0 0 {name=l107 lab=vss}
T {one of two, 1 mA each before the level loop trims the tail} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R8 w=20.0e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l108 lab=emit_p}
C {lab_pin.sym} 520 30 0 0 {name=l109 lab=drain_p}
T {brings hbt gm down to the nmos gm} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R9 w=20.0e-6 l=1.27e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l110 lab=emit_n}
C {lab_pin.sym} 780 30 0 0 {name=l111 lab=drain_n}
T {brings hbt gm down to the nmos gm} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C4 model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l112 lab=tank_p}
C {lab_pin.sym} 1040 30 0 0 {name=l113 lab=drain_p}
T {0.8 pF across vbe, sets the cell's negative resistance} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C5 model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l114 lab=tank_n}
C {lab_pin.sym} 1300 30 0 0 {name=l115 lab=drain_n}
T {0.8 pF across vbe, sets the cell's negative resistance} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l116 lab=drain_p}
C {lab_pin.sym} -20 260 0 0 {name=l117 lab=drain_n}
C {lab_pin.sym} 20 290 0 0 {name=l118 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l119 lab=tail}
T {widest that keeps ceq near zero, bulk on its own source} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l120 lab=drain_n}
C {lab_pin.sym} 240 260 0 0 {name=l121 lab=drain_p}
C {lab_pin.sym} 280 290 0 0 {name=l122 lab=tail}
C {lab_pin.sym} 280 260 0 0 {name=l123 lab=tail}
T {widest that keeps ceq near zero, bulk on its own source} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R6 w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l124 lab=drain_p}
C {lab_pin.sym} 520 290 0 0 {name=l125 lab=tail}
T {bleed, no latch with an hbt cut off} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R7 w=1.0e-6 l=7.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l126 lab=drain_n}
C {lab_pin.sym} 780 290 0 0 {name=l127 lab=tail}
T {bleed, no latch with an hbt cut off} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M3 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l128 lab=ibias}
C {lab_pin.sym} 1020 260 0 0 {name=l129 lab=ibias}
C {lab_pin.sym} 1060 290 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l131 lab=vss}
T {diode, vgs under 0.7 V at 100 uA} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M4 l=0.5u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l132 lab=tail}
C {lab_pin.sym} 1280 260 0 0 {name=l133 lab=trim}
C {lab_pin.sym} 1320 290 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l135 lab=vss}
T {40 units, 4 mA tail until the level loop trims it} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q3a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l136 lab=vddh}
C {lab_pin.sym} -20 520 0 0 {name=l137 lab=tank_p}
C {lab_pin.sym} 20 550 0 0 {name=l138 lab=ef_p}
C {lab_pin.sym} 20 520 0 0 {name=l139 lab=vss}
T {one of two follower emitters, 0.75 mA each} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=Q4a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 490 0 0 {name=l140 lab=vddh}
C {lab_pin.sym} 240 520 0 0 {name=l141 lab=tank_n}
C {lab_pin.sym} 280 550 0 0 {name=l142 lab=ef_n}
C {lab_pin.sym} 280 520 0 0 {name=l143 lab=vss}
T {one of two follower emitters, 0.75 mA each} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R1 w=2.0e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l144 lab=ef_p}
C {lab_pin.sym} 520 550 0 0 {name=l145 lab=sink_p}
T {drops the sink drain to 0.6 V} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 520 0 0 {name=R2 w=2.0e-6 l=2.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 0 {name=l146 lab=ef_n}
C {lab_pin.sym} 780 550 0 0 {name=l147 lab=sink_n}
T {drops the sink drain to 0.6 V} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=C1 model=cap_cmim w=18.00e-6 l=18.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l148 lab=sink_p}
C {lab_pin.sym} 1040 550 0 0 {name=l149 lab=vss}
T {keeps rf off the sink drain} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=C2 model=cap_cmim w=18.00e-6 l=18.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l150 lab=sink_n}
C {lab_pin.sym} 1300 550 0 0 {name=l151 lab=vss}
T {keeps rf off the sink drain} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M5 l=0.5u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l152 lab=sink_p}
C {lab_pin.sym} -20 780 0 0 {name=l153 lab=ibias}
C {lab_pin.sym} 20 810 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l155 lab=vss}
T {15 units, 1.5 mA} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=M6 l=0.5u w=150u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l156 lab=sink_n}
C {lab_pin.sym} 240 780 0 0 {name=l157 lab=ibias}
C {lab_pin.sym} 280 810 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l159 lab=vss}
T {15 units, 1.5 mA} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=R3 w=1.0e-6 l=5.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l160 lab=vddh}
C {lab_pin.sym} 520 810 0 0 {name=l161 lab=bias}
T {divider, 0.88 of vddh, vcb just above the held swing} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=R4 w=1.0e-6 l=41.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 0 {name=l162 lab=bias}
C {lab_pin.sym} 780 810 0 0 {name=l163 lab=vss}
T {divider, 200 uA} 820 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C3 model=cap_cmim w=30.00e-6 l=30.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l164 lab=bias}
C {lab_pin.sym} 1040 810 0 0 {name=l165 lab=vss}
T {decouples the divider} 1080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 780 0 0 {name=R5 w=1.0e-6 l=11.34e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 750 0 0 {name=l166 lab=bias}
C {lab_pin.sym} 1300 810 0 0 {name=l167 lab=ct}
T {high common-mode bias impedance} 1340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R18 w=0.5e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=lb100 lab=vdd}
C {lab_pin.sym} 0 1130 0 0 {name=lb101 lab=mid}
T {halves vdd for the off drains} 40 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1100 0 0 {name=R19 w=0.5e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1070 0 0 {name=lb102 lab=mid}
C {lab_pin.sym} 260 1130 0 0 {name=lb103 lab=vss}
T {halves vdd for the off drains} 300 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1100 0 0 {name=C18 model=cap_cmim w=25.00e-6 l=25.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=lb104 lab=mid}
C {lab_pin.sym} 520 1130 0 0 {name=lb105 lab=vss}
T {quiet 0.6 V} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=C19 model=cap_cmim w=18.97e-6 l=18.97e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=lb106 lab=tank_p}
C {lab_pin.sym} 780 1130 0 0 {name=lb107 lab=tank_n}
T {fixed share, centres the set between the cap corners} 820 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1100 0 0 {name=C10 model=cap_cmim w=5.03e-6 l=5.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1070 0 0 {name=lb108 lab=tank_p}
C {lab_pin.sym} 1040 1130 0 0 {name=lb109 lab=bot_p0}
T {1 x 38 fF, binary weight} 1080 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=C11 model=cap_cmim w=5.03e-6 l=5.03e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=lb110 lab=tank_n}
C {lab_pin.sym} 1300 1130 0 0 {name=lb111 lab=bot_n0}
T {1 x 38 fF, binary weight} 1340 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1100 0 0 {name=M10 l=0.13u w=8.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 0 {name=lb112 lab=bot_p0}
C {lab_pin.sym} 1540 1100 0 0 {name=lb113 lab=band0}
C {lab_pin.sym} 1580 1130 0 0 {name=lb114 lab=bot_n0}
C {lab_pin.sym} 1580 1100 0 0 {name=lb115 lab=vss}
T {1 x 8.8 um, q of the unit about 30} 1600 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=lb116 lab=bot_p0}
C {lab_pin.sym} -20 1360 0 0 {name=lb117 lab=band0}
C {lab_pin.sym} 20 1390 0 0 {name=lb118 lab=vss}
C {lab_pin.sym} 20 1360 0 0 {name=lb119 lab=vss}
T {pulls the plates to ground when on} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1360 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=lb120 lab=bot_n0}
C {lab_pin.sym} 240 1360 0 0 {name=lb121 lab=band0}
C {lab_pin.sym} 280 1390 0 0 {name=lb122 lab=vss}
C {lab_pin.sym} 280 1360 0 0 {name=lb123 lab=vss}
T {pulls the plates to ground when on} 300 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1360 0 0 {name=R10 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1330 0 0 {name=lb124 lab=mid}
C {lab_pin.sym} 520 1390 0 0 {name=lb125 lab=bot_p0}
T {large, keeps the plate q high} 560 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1360 0 0 {name=R11 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1330 0 0 {name=lb126 lab=mid}
C {lab_pin.sym} 780 1390 0 0 {name=lb127 lab=bot_n0}
T {large, keeps the plate q high} 820 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1360 0 0 {name=C12 model=cap_cmim w=7.12e-6 l=7.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 0 {name=lb128 lab=tank_p}
C {lab_pin.sym} 1040 1390 0 0 {name=lb129 lab=bot_p1}
T {2 x 38 fF, binary weight} 1080 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1360 0 0 {name=C13 model=cap_cmim w=7.12e-6 l=7.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=lb130 lab=tank_n}
C {lab_pin.sym} 1300 1390 0 0 {name=lb131 lab=bot_n1}
T {2 x 38 fF, binary weight} 1340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1360 0 0 {name=M13 l=0.13u w=17.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 0 {name=lb132 lab=bot_p1}
C {lab_pin.sym} 1540 1360 0 0 {name=lb133 lab=band1}
C {lab_pin.sym} 1580 1390 0 0 {name=lb134 lab=bot_n1}
C {lab_pin.sym} 1580 1360 0 0 {name=lb135 lab=vss}
T {2 x 8.8 um, q of the unit about 30} 1600 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=M14 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=lb136 lab=bot_p1}
C {lab_pin.sym} -20 1620 0 0 {name=lb137 lab=band1}
C {lab_pin.sym} 20 1650 0 0 {name=lb138 lab=vss}
C {lab_pin.sym} 20 1620 0 0 {name=lb139 lab=vss}
T {pulls the plates to ground when on} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1620 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1590 0 0 {name=lb140 lab=bot_n1}
C {lab_pin.sym} 240 1620 0 0 {name=lb141 lab=band1}
C {lab_pin.sym} 280 1650 0 0 {name=lb142 lab=vss}
C {lab_pin.sym} 280 1620 0 0 {name=lb143 lab=vss}
T {pulls the plates to ground when on} 300 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1620 0 0 {name=R12 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1590 0 0 {name=lb144 lab=mid}
C {lab_pin.sym} 520 1650 0 0 {name=lb145 lab=bot_p1}
T {large, keeps the plate q high} 560 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1620 0 0 {name=R13 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1590 0 0 {name=lb146 lab=mid}
C {lab_pin.sym} 780 1650 0 0 {name=lb147 lab=bot_n1}
T {large, keeps the plate q high} 820 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1620 0 0 {name=C14 model=cap_cmim w=10.07e-6 l=10.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1590 0 0 {name=lb148 lab=tank_p}
C {lab_pin.sym} 1040 1650 0 0 {name=lb149 lab=bot_p2}
T {4 x 38 fF, binary weight} 1080 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1620 0 0 {name=C15 model=cap_cmim w=10.07e-6 l=10.07e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=lb150 lab=tank_n}
C {lab_pin.sym} 1300 1650 0 0 {name=lb151 lab=bot_n2}
T {4 x 38 fF, binary weight} 1340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1620 0 0 {name=M16 l=0.13u w=35.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1590 0 0 {name=lb152 lab=bot_p2}
C {lab_pin.sym} 1540 1620 0 0 {name=lb153 lab=band2}
C {lab_pin.sym} 1580 1650 0 0 {name=lb154 lab=bot_n2}
C {lab_pin.sym} 1580 1620 0 0 {name=lb155 lab=vss}
T {4 x 8.8 um, q of the unit about 30} 1600 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=M17 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=lb156 lab=bot_p2}
C {lab_pin.sym} -20 1880 0 0 {name=lb157 lab=band2}
C {lab_pin.sym} 20 1910 0 0 {name=lb158 lab=vss}
C {lab_pin.sym} 20 1880 0 0 {name=lb159 lab=vss}
T {pulls the plates to ground when on} 40 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1880 0 0 {name=M18 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1850 0 0 {name=lb160 lab=bot_n2}
C {lab_pin.sym} 240 1880 0 0 {name=lb161 lab=band2}
C {lab_pin.sym} 280 1910 0 0 {name=lb162 lab=vss}
C {lab_pin.sym} 280 1880 0 0 {name=lb163 lab=vss}
T {pulls the plates to ground when on} 300 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1880 0 0 {name=R14 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1850 0 0 {name=lb164 lab=mid}
C {lab_pin.sym} 520 1910 0 0 {name=lb165 lab=bot_p2}
T {large, keeps the plate q high} 560 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1880 0 0 {name=R15 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1850 0 0 {name=lb166 lab=mid}
C {lab_pin.sym} 780 1910 0 0 {name=lb167 lab=bot_n2}
T {large, keeps the plate q high} 820 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1880 0 0 {name=C16 model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1850 0 0 {name=lb168 lab=tank_p}
C {lab_pin.sym} 1040 1910 0 0 {name=lb169 lab=bot_p3}
T {8 x 38 fF, binary weight} 1080 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 1880 0 0 {name=C17 model=cap_cmim w=14.25e-6 l=14.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 0 {name=lb170 lab=tank_n}
C {lab_pin.sym} 1300 1910 0 0 {name=lb171 lab=bot_n3}
T {8 x 38 fF, binary weight} 1340 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1880 0 0 {name=M19 l=0.13u w=70.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1850 0 0 {name=lb172 lab=bot_p3}
C {lab_pin.sym} 1540 1880 0 0 {name=lb173 lab=band3}
C {lab_pin.sym} 1580 1910 0 0 {name=lb174 lab=bot_n3}
C {lab_pin.sym} 1580 1880 0 0 {name=lb175 lab=vss}
T {8 x 8.8 um, q of the unit about 30} 1600 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=M20 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=lb176 lab=bot_p3}
C {lab_pin.sym} -20 2140 0 0 {name=lb177 lab=band3}
C {lab_pin.sym} 20 2170 0 0 {name=lb178 lab=vss}
C {lab_pin.sym} 20 2140 0 0 {name=lb179 lab=vss}
T {pulls the plates to ground when on} 40 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2140 0 0 {name=M21 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2110 0 0 {name=lb180 lab=bot_n3}
C {lab_pin.sym} 240 2140 0 0 {name=lb181 lab=band3}
C {lab_pin.sym} 280 2170 0 0 {name=lb182 lab=vss}
C {lab_pin.sym} 280 2140 0 0 {name=lb183 lab=vss}
T {pulls the plates to ground when on} 300 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2140 0 0 {name=R16 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2110 0 0 {name=lb184 lab=mid}
C {lab_pin.sym} 520 2170 0 0 {name=lb185 lab=bot_p3}
T {large, keeps the plate q high} 560 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 2140 0 0 {name=R17 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2110 0 0 {name=lb186 lab=mid}
C {lab_pin.sym} 780 2170 0 0 {name=lb187 lab=bot_n3}
T {large, keeps the plate q high} 820 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=R20 w=0.5e-6 l=19.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 490 0 0 {name=l180 lab=ibias}
C {lab_pin.sym} 1560 550 0 0 {name=l181 lab=trim}
T {10 k, the level loop pulls the tail gate through it} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l900 lab=vddh}
C {lab_pin.sym} 1800 0 0 0 {name=l901 lab=tank_p}
C {lab_pin.sym} 1840 30 0 0 {name=l902 lab=emit_p}
C {lab_pin.sym} 1840 0 0 0 {name=l903 lab=vss}
T {one of two, 1 mA each before the level loop trims the tail} 1860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 260 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 230 0 0 {name=l904 lab=vddh}
C {lab_pin.sym} 1800 260 0 0 {name=l905 lab=tank_n}
C {lab_pin.sym} 1840 290 0 0 {name=l906 lab=emit_n}
C {lab_pin.sym} 1840 260 0 0 {name=l907 lab=vss}
T {one of two, 1 mA each before the level loop trims the tail} 1860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 520 0 0 {name=Q3b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 490 0 0 {name=l908 lab=vddh}
C {lab_pin.sym} 1800 520 0 0 {name=l909 lab=tank_p}
C {lab_pin.sym} 1840 550 0 0 {name=l910 lab=ef_p}
C {lab_pin.sym} 1840 520 0 0 {name=l911 lab=vss}
T {one of two follower emitters, 0.75 mA each} 1860 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1820 780 0 0 {name=Q4b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 750 0 0 {name=l912 lab=vddh}
C {lab_pin.sym} 1800 780 0 0 {name=l913 lab=tank_n}
C {lab_pin.sym} 1840 810 0 0 {name=l914 lab=ef_n}
C {lab_pin.sym} 1840 780 0 0 {name=l915 lab=vss}
T {one of two follower emitters, 0.75 mA each} 1860 710 0 0 0.2 0.2 {}
