v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tank_p}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tank_n}
C {ipin.sym} -400 80 0 0 {name=p2 lab=band0}
C {ipin.sym} -400 120 0 0 {name=p3 lab=band1}
C {ipin.sym} -400 160 0 0 {name=p4 lab=band2}
C {ipin.sym} -400 200 0 0 {name=p5 lab=band3}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=mid}
T {halves vdd for the off drains} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=0.5e-6 l=97.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l102 lab=mid}
C {lab_pin.sym} 260 30 0 0 {name=l103 lab=vss}
T {halves vdd for the off drains} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C1 model=cap_cmim w=25.00e-6 l=25.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l104 lab=mid}
C {lab_pin.sym} 520 30 0 0 {name=l105 lab=vss}
T {quiet 0.6 V} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=C2 model=cap_cmim w=22.00e-6 l=22.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l106 lab=tank_p}
C {lab_pin.sym} 780 30 0 0 {name=l107 lab=tank_n}
T {fixed share, centres the set between the cap corners} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C10 model=cap_cmim w=5.65e-6 l=5.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 lab=tank_p}
C {lab_pin.sym} 1040 30 0 0 {name=l109 lab=bot_p0}
T {1 x 48 fF, binary weight} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C11 model=cap_cmim w=5.65e-6 l=5.65e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l110 lab=tank_n}
C {lab_pin.sym} 1300 30 0 0 {name=l111 lab=bot_n0}
T {1 x 48 fF, binary weight} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=M10 l=0.13u w=11u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l112 lab=bot_p0}
C {lab_pin.sym} 1540 0 0 0 {name=l113 lab=band0}
C {lab_pin.sym} 1580 30 0 0 {name=l114 lab=bot_n0}
C {lab_pin.sym} 1580 0 0 0 {name=l115 lab=vss}
T {1 x 11 um, q of the unit about 30} 1600 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l116 lab=bot_p0}
C {lab_pin.sym} -20 260 0 0 {name=l117 lab=band0}
C {lab_pin.sym} 20 290 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l119 lab=vss}
T {pulls the plates to ground when on} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l120 lab=bot_n0}
C {lab_pin.sym} 240 260 0 0 {name=l121 lab=band0}
C {lab_pin.sym} 280 290 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l123 lab=vss}
T {pulls the plates to ground when on} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R10 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l124 lab=mid}
C {lab_pin.sym} 520 290 0 0 {name=l125 lab=bot_p0}
T {large, keeps the plate q high} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R11 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l126 lab=mid}
C {lab_pin.sym} 780 290 0 0 {name=l127 lab=bot_n0}
T {large, keeps the plate q high} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 260 0 0 {name=C12 model=cap_cmim w=7.99e-6 l=7.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l128 lab=tank_p}
C {lab_pin.sym} 1040 290 0 0 {name=l129 lab=bot_p1}
T {2 x 48 fF, binary weight} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 260 0 0 {name=C13 model=cap_cmim w=7.99e-6 l=7.99e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l130 lab=tank_n}
C {lab_pin.sym} 1300 290 0 0 {name=l131 lab=bot_n1}
T {2 x 48 fF, binary weight} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 260 0 0 {name=M13 l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 230 0 0 {name=l132 lab=bot_p1}
C {lab_pin.sym} 1540 260 0 0 {name=l133 lab=band1}
C {lab_pin.sym} 1580 290 0 0 {name=l134 lab=bot_n1}
C {lab_pin.sym} 1580 260 0 0 {name=l135 lab=vss}
T {2 x 11 um, q of the unit about 30} 1600 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M14 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l136 lab=bot_p1}
C {lab_pin.sym} -20 520 0 0 {name=l137 lab=band1}
C {lab_pin.sym} 20 550 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l139 lab=vss}
T {pulls the plates to ground when on} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M15 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l140 lab=bot_n1}
C {lab_pin.sym} 240 520 0 0 {name=l141 lab=band1}
C {lab_pin.sym} 280 550 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l143 lab=vss}
T {pulls the plates to ground when on} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R12 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l144 lab=mid}
C {lab_pin.sym} 520 550 0 0 {name=l145 lab=bot_p1}
T {large, keeps the plate q high} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 520 0 0 {name=R13 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 490 0 0 {name=l146 lab=mid}
C {lab_pin.sym} 780 550 0 0 {name=l147 lab=bot_n1}
T {large, keeps the plate q high} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 520 0 0 {name=C14 model=cap_cmim w=11.31e-6 l=11.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 0 {name=l148 lab=tank_p}
C {lab_pin.sym} 1040 550 0 0 {name=l149 lab=bot_p2}
T {4 x 48 fF, binary weight} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 520 0 0 {name=C15 model=cap_cmim w=11.31e-6 l=11.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l150 lab=tank_n}
C {lab_pin.sym} 1300 550 0 0 {name=l151 lab=bot_n2}
T {4 x 48 fF, binary weight} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 520 0 0 {name=M16 l=0.13u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 0 {name=l152 lab=bot_p2}
C {lab_pin.sym} 1540 520 0 0 {name=l153 lab=band2}
C {lab_pin.sym} 1580 550 0 0 {name=l154 lab=bot_n2}
C {lab_pin.sym} 1580 520 0 0 {name=l155 lab=vss}
T {4 x 11 um, q of the unit about 30} 1600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M17 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l156 lab=bot_p2}
C {lab_pin.sym} -20 780 0 0 {name=l157 lab=band2}
C {lab_pin.sym} 20 810 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l159 lab=vss}
T {pulls the plates to ground when on} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 780 0 0 {name=M18 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l160 lab=bot_n2}
C {lab_pin.sym} 240 780 0 0 {name=l161 lab=band2}
C {lab_pin.sym} 280 810 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l163 lab=vss}
T {pulls the plates to ground when on} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=R14 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l164 lab=mid}
C {lab_pin.sym} 520 810 0 0 {name=l165 lab=bot_p2}
T {large, keeps the plate q high} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 780 0 0 {name=R15 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 750 0 0 {name=l166 lab=mid}
C {lab_pin.sym} 780 810 0 0 {name=l167 lab=bot_n2}
T {large, keeps the plate q high} 820 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C16 model=cap_cmim w=16.00e-6 l=16.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 0 {name=l168 lab=tank_p}
C {lab_pin.sym} 1040 810 0 0 {name=l169 lab=bot_p3}
T {8 x 48 fF, binary weight} 1080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 780 0 0 {name=C17 model=cap_cmim w=16.00e-6 l=16.00e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l170 lab=tank_n}
C {lab_pin.sym} 1300 810 0 0 {name=l171 lab=bot_n3}
T {8 x 48 fF, binary weight} 1340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 780 0 0 {name=M19 l=0.13u w=86u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l172 lab=bot_p3}
C {lab_pin.sym} 1540 780 0 0 {name=l173 lab=band3}
C {lab_pin.sym} 1580 810 0 0 {name=l174 lab=bot_n3}
C {lab_pin.sym} 1580 780 0 0 {name=l175 lab=vss}
T {8 x 11 um, q of the unit about 30} 1600 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M20 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l176 lab=bot_p3}
C {lab_pin.sym} -20 1040 0 0 {name=l177 lab=band3}
C {lab_pin.sym} 20 1070 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l179 lab=vss}
T {pulls the plates to ground when on} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=M21 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l180 lab=bot_n3}
C {lab_pin.sym} 240 1040 0 0 {name=l181 lab=band3}
C {lab_pin.sym} 280 1070 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l183 lab=vss}
T {pulls the plates to ground when on} 300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=R16 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l184 lab=mid}
C {lab_pin.sym} 520 1070 0 0 {name=l185 lab=bot_p3}
T {large, keeps the plate q high} 560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1040 0 0 {name=R17 w=0.5e-6 l=77.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 1010 0 0 {name=l186 lab=mid}
C {lab_pin.sym} 780 1070 0 0 {name=l187 lab=bot_n3}
T {large, keeps the plate q high} 820 970 0 0 0.2 0.2 {}
