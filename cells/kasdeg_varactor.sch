v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tank_p}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tank_n}
C {ipin.sym} -400 80 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=4.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l101 lab=tap23}
T {ladder, vdd in 24ths} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=0.5e-6 l=14.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l102 lab=tap23}
C {lab_pin.sym} 260 30 0 0 {name=l103 lab=tap20}
T {ladder, vdd in 24ths} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R3 w=0.5e-6 l=19.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l104 lab=tap20}
C {lab_pin.sym} 520 30 0 0 {name=l105 lab=tap16}
T {ladder, vdd in 24ths} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 w=0.5e-6 l=19.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l106 lab=tap16}
C {lab_pin.sym} 780 30 0 0 {name=l107 lab=tap12}
T {ladder, vdd in 24ths} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R5 w=0.5e-6 l=57.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l108 lab=tap12}
C {lab_pin.sym} 1040 30 0 0 {name=l109 lab=vss}
T {ladder, vdd in 24ths} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1300 0 0 0 {name=D1 model=isolbox l=20u w=12u spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 0 {name=l110 lab=vctrl}
C {lab_pin.sym} 1300 0 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1300 60 0 0 {name=l176 lab=vss}
T {isolated p-well on vctrl, so no gate sees more than its bias plus swing less vctrl} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C10 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l112 lab=tank_p}
C {lab_pin.sym} 0 290 0 0 {name=l113 lab=gate_p0}
T {couples about 3 x cmax} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 260 0 0 {name=M10 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l114 lab=vctrl}
C {lab_pin.sym} 240 260 0 0 {name=l115 lab=gate_p0}
C {lab_pin.sym} 280 290 0 0 {name=l116 lab=vctrl}
C {lab_pin.sym} 280 260 0 0 {name=l117 lab=vctrl}
T {slice, band width about 1.9 steps} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R10 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l118 lab=tap12}
C {lab_pin.sym} 520 290 0 0 {name=l119 lab=gate_p0}
T {gate bias, large against the slice} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 260 0 0 {name=C11 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 230 0 0 {name=l120 lab=tank_n}
C {lab_pin.sym} 780 290 0 0 {name=l121 lab=gate_n0}
T {couples about 3 x cmax} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 260 0 0 {name=M11 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l122 lab=vctrl}
C {lab_pin.sym} 1020 260 0 0 {name=l123 lab=gate_n0}
C {lab_pin.sym} 1060 290 0 0 {name=l124 lab=vctrl}
C {lab_pin.sym} 1060 260 0 0 {name=l125 lab=vctrl}
T {slice, band width about 1.9 steps} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R11 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l126 lab=tap12}
C {lab_pin.sym} 1300 290 0 0 {name=l127 lab=gate_n0}
T {gate bias, large against the slice} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C12 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l128 lab=tank_p}
C {lab_pin.sym} 0 550 0 0 {name=l129 lab=gate_p1}
T {couples about 3 x cmax} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 520 0 0 {name=M12 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l130 lab=vctrl}
C {lab_pin.sym} 240 520 0 0 {name=l131 lab=gate_p1}
C {lab_pin.sym} 280 550 0 0 {name=l132 lab=vctrl}
C {lab_pin.sym} 280 520 0 0 {name=l133 lab=vctrl}
T {slice, band width about 1.9 steps} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R12 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l134 lab=tap16}
C {lab_pin.sym} 520 550 0 0 {name=l135 lab=gate_p1}
T {gate bias, large against the slice} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 520 0 0 {name=C13 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 490 0 0 {name=l136 lab=tank_n}
C {lab_pin.sym} 780 550 0 0 {name=l137 lab=gate_n1}
T {couples about 3 x cmax} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 520 0 0 {name=M13 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l138 lab=vctrl}
C {lab_pin.sym} 1020 520 0 0 {name=l139 lab=gate_n1}
C {lab_pin.sym} 1060 550 0 0 {name=l140 lab=vctrl}
C {lab_pin.sym} 1060 520 0 0 {name=l141 lab=vctrl}
T {slice, band width about 1.9 steps} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=R13 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l142 lab=tap16}
C {lab_pin.sym} 1300 550 0 0 {name=l143 lab=gate_n1}
T {gate bias, large against the slice} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C14 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l144 lab=tank_p}
C {lab_pin.sym} 0 810 0 0 {name=l145 lab=gate_p2}
T {couples about 3 x cmax} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 780 0 0 {name=M14 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l146 lab=vctrl}
C {lab_pin.sym} 240 780 0 0 {name=l147 lab=gate_p2}
C {lab_pin.sym} 280 810 0 0 {name=l148 lab=vctrl}
C {lab_pin.sym} 280 780 0 0 {name=l149 lab=vctrl}
T {slice, band width about 1.9 steps} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=R14 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 750 0 0 {name=l150 lab=tap20}
C {lab_pin.sym} 520 810 0 0 {name=l151 lab=gate_p2}
T {gate bias, large against the slice} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=C15 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l152 lab=tank_n}
C {lab_pin.sym} 780 810 0 0 {name=l153 lab=gate_n2}
T {couples about 3 x cmax} 820 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 780 0 0 {name=M15 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l154 lab=vctrl}
C {lab_pin.sym} 1020 780 0 0 {name=l155 lab=gate_n2}
C {lab_pin.sym} 1060 810 0 0 {name=l156 lab=vctrl}
C {lab_pin.sym} 1060 780 0 0 {name=l157 lab=vctrl}
T {slice, band width about 1.9 steps} 1080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 780 0 0 {name=R15 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 750 0 0 {name=l158 lab=tap20}
C {lab_pin.sym} 1300 810 0 0 {name=l159 lab=gate_n2}
T {gate bias, large against the slice} 1340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C16 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l160 lab=tank_p}
C {lab_pin.sym} 0 1070 0 0 {name=l161 lab=gate_p3}
T {couples about 3 x cmax} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 260 1040 0 0 {name=M16 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l162 lab=vctrl}
C {lab_pin.sym} 240 1040 0 0 {name=l163 lab=gate_p3}
C {lab_pin.sym} 280 1070 0 0 {name=l164 lab=vctrl}
C {lab_pin.sym} 280 1040 0 0 {name=l165 lab=vctrl}
T {slice, band width about 1.9 steps} 300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1040 0 0 {name=R16 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1010 0 0 {name=l166 lab=tap23}
C {lab_pin.sym} 520 1070 0 0 {name=l167 lab=gate_p3}
T {top slice 1.15 V, gate less vctrl stays under 1.32 V at full swing} 560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 1040 0 0 {name=C17 model=cap_cmim w=9.9e-6 l=9.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l168 lab=tank_n}
C {lab_pin.sym} 780 1070 0 0 {name=l169 lab=gate_n3}
T {couples about 3 x cmax} 820 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1040 1040 0 0 {name=M17 l=0.5u w=7.3u ng=1 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l170 lab=vctrl}
C {lab_pin.sym} 1020 1040 0 0 {name=l171 lab=gate_n3}
C {lab_pin.sym} 1060 1070 0 0 {name=l172 lab=vctrl}
C {lab_pin.sym} 1060 1040 0 0 {name=l173 lab=vctrl}
T {slice, band width about 1.9 steps} 1080 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1040 0 0 {name=R17 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1010 0 0 {name=l174 lab=tap23}
C {lab_pin.sym} 1300 1070 0 0 {name=l175 lab=gate_n3}
T {top slice 1.15 V, gate less vctrl stays under 1.32 V at full swing} 1340 970 0 0 0.2 0.2 {}
