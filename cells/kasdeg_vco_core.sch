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
C {iopin.sym} -400 240 0 0 {name=p6 lab=vddh}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=tank_p}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=emit_p}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {two emitters, 1.5 mA each} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 -30 0 0 {name=l104 lab=vddh}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 280 30 0 0 {name=l106 lab=emit_n}
C {lab_pin.sym} 280 0 0 0 {name=l107 lab=vss}
T {two emitters, 1.5 mA each} 300 -70 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M4 l=0.5u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l132 lab=tail}
C {lab_pin.sym} 1280 260 0 0 {name=l133 lab=ibias}
C {lab_pin.sym} 1320 290 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1320 260 0 0 {name=l135 lab=vss}
T {30 units, 3 mA tail} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 490 0 0 {name=l136 lab=vddh}
C {lab_pin.sym} -20 520 0 0 {name=l137 lab=tank_p}
C {lab_pin.sym} 20 550 0 0 {name=l138 lab=ef_p}
C {lab_pin.sym} 20 520 0 0 {name=l139 lab=vss}
T {follower, 1.5 mA} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 280 490 0 0 {name=l140 lab=vddh}
C {lab_pin.sym} 240 520 0 0 {name=l141 lab=tank_n}
C {lab_pin.sym} 280 550 0 0 {name=l142 lab=ef_n}
C {lab_pin.sym} 280 520 0 0 {name=l143 lab=vss}
T {follower, 1.5 mA} 300 450 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=R3 w=1.0e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l160 lab=vddh}
C {lab_pin.sym} 520 810 0 0 {name=l161 lab=bias}
T {divider, 0.83 of vddh, vce under 1.4 V cold} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=R4 w=1.0e-6 l=39.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/isolbox.sym} 1560 260 0 0 {name=D1 model=isolbox l=20u w=15u spiceprefix=X}
C {lab_pin.sym} 1560 200 0 0 {name=l168 lab=tail}
C {lab_pin.sym} 1560 260 0 0 {name=l169 lab=vddh}
C {lab_pin.sym} 1560 320 0 0 {name=l170 lab=vss}
T {isolated p-well for m1 and m2, so the tank swing on their drains stays off the substrate} 1600 190 0 0 0.2 0.2 {}
