v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=tank_p}
C {iopin.sym} -400 40 0 0 {name=p1 lab=tank_n}
C {ipin.sym} -400 80 0 0 {name=p2 lab=ct}
C {iopin.sym} -400 120 0 0 {name=p3 lab=trim}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vddh}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l100 lab=vddh}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=tank_p}
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=peak}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {peak detector on the tank, one emitter a side} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l104 lab=vddh}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 280 30 0 0 {name=l106 lab=peak}
C {lab_pin.sym} 280 0 0 0 {name=l107 lab=vss}
T {peak detector on the tank, one emitter a side} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l108 lab=vddh}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=ct}
C {lab_pin.sym} 540 30 0 0 {name=l110 lab=ref_e}
C {lab_pin.sym} 540 0 0 0 {name=l111 lab=vss}
T {replica of the detector on ct, so that Vbe cancels} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l112 lab=vddh}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=ct}
C {lab_pin.sym} 800 30 0 0 {name=l114 lab=ref_e}
C {lab_pin.sym} 800 0 0 0 {name=l115 lab=vss}
T {replica of the detector on ct, so that Vbe cancels} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C1 model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l116 lab=peak}
C {lab_pin.sym} 1040 30 0 0 {name=l117 lab=vss}
T {54 fF, 1.4 ns with r1 and r2, so that the peak falls with the envelope} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R1 w=0.5e-6 l=8.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l118 lab=peak}
C {lab_pin.sym} 1300 30 0 0 {name=l119 lab=sense}
T {4.4 k, sets the held swing, about 1.4 Vpp at the top band, so that Vce stays under 1.6 V} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R2 w=0.5e-6 l=41.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l120 lab=sense}
C {lab_pin.sym} 0 290 0 0 {name=l121 lab=vss}
T {21.6 k, about 60 uA of detector current} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=RS2 w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l122 lab=ref_e}
C {lab_pin.sym} 260 290 0 0 {name=l123 lab=ref}
T {2 k, with r3 and r4 the same current as r1 and r2} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 260 0 0 {name=C2 model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 230 0 0 {name=l124 lab=ref}
C {lab_pin.sym} 520 290 0 0 {name=l125 lab=vss}
T {2.4 pF, ref rises over about 5 ns after the enable, so the held swing is approached from below} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R3 w=0.5e-6 l=8.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l126 lab=ref}
C {lab_pin.sym} 780 290 0 0 {name=l127 lab=ref_tap}
T {r1 plus r2 less rs2, split like r1 and r2} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R4 w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l128 lab=ref_tap}
C {lab_pin.sym} 1040 290 0 0 {name=l129 lab=vss}
T {r1 plus r2 less rs2, split like r1 and r2} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 260 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l130 lab=vddh}
C {lab_pin.sym} 1280 260 0 0 {name=l131 lab=pbias}
C {lab_pin.sym} 1320 290 0 0 {name=l132 lab=pbias}
C {lab_pin.sym} 1320 260 0 0 {name=l133 lab=vddh}
T {bias diode} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R5 w=0.5e-6 l=146.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l134 lab=pbias}
C {lab_pin.sym} 0 550 0 0 {name=l135 lab=vss}
T {75 k, 20 uA into the diode} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l136 lab=vddh}
C {lab_pin.sym} 240 520 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 280 550 0 0 {name=l138 lab=pair}
C {lab_pin.sym} 280 520 0 0 {name=l139 lab=vddh}
T {20 uA, equal to m4} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=M2 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l140 lab=pair}
C {lab_pin.sym} 500 520 0 0 {name=l141 lab=ref}
C {lab_pin.sym} 540 550 0 0 {name=l142 lab=steer}
C {lab_pin.sym} 540 520 0 0 {name=l143 lab=pair}
T {first pair, small so that the pole at steer stays near 1 GHz} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=M3 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l144 lab=pair}
C {lab_pin.sym} 760 520 0 0 {name=l145 lab=sense}
C {lab_pin.sym} 800 550 0 0 {name=l146 lab=steer_b}
C {lab_pin.sym} 800 520 0 0 {name=l147 lab=pair}
T {first pair, small so that the pole at steer stays near 1 GHz} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=RL2 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l148 lab=steer}
C {lab_pin.sym} 1040 550 0 0 {name=l149 lab=vss}
T {20 k, 0.4 V for the whole tail, so that the second pair is off at zero swing at slow} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RL3 w=0.5e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l150 lab=steer_b}
C {lab_pin.sym} 1300 550 0 0 {name=l151 lab=vss}
T {20 k, matches rl2} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M7 l=2u w=54u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l152 lab=vddh}
C {lab_pin.sym} -20 780 0 0 {name=l153 lab=pg}
C {lab_pin.sym} 20 810 0 0 {name=l154 lab=pair2}
C {lab_pin.sym} 20 780 0 0 {name=l155 lab=vddh}
T {second tail, 13.5 times the ptat current, sets the pull limit} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 780 0 0 {name=M8 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l156 lab=pair2}
C {lab_pin.sym} 240 780 0 0 {name=l157 lab=steer_b}
C {lab_pin.sym} 280 810 0 0 {name=l158 lab=mirror}
C {lab_pin.sym} 280 780 0 0 {name=l159 lab=pair2}
T {half of m9, an offset that keeps the pull off at zero swing} 300 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 780 0 0 {name=M9 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l160 lab=pair2}
C {lab_pin.sym} 500 780 0 0 {name=l161 lab=steer}
C {lab_pin.sym} 540 810 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 540 780 0 0 {name=l163 lab=pair2}
T {second pair} 560 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l164 lab=mirror}
C {lab_pin.sym} 760 780 0 0 {name=l165 lab=mirror}
C {lab_pin.sym} 800 810 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l167 lab=vss}
T {pull mirror diode} 820 710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 780 0 0 {name=RB w=0.5e-6 l=96.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 750 0 0 {name=l168 lab=mirror}
C {lab_pin.sym} 1040 810 0 0 {name=l169 lab=vss}
T {50 k, the first 6 uA of m8 bypass the mirror, a dead zone against leakage at 125 C} 1080 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l170 lab=trim}
C {lab_pin.sym} 1280 780 0 0 {name=l171 lab=mirror}
C {lab_pin.sym} 1320 810 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 1320 780 0 0 {name=l173 lab=vss}
T {a third of m5, at most 7.6 uA (fast) to 9.3 uA (slow) from the tail gate, below the critical pull} 1340 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l174 lab=vddh}
C {lab_pin.sym} -20 1040 0 0 {name=l175 lab=pg}
C {lab_pin.sym} 20 1070 0 0 {name=l176 lab=pg}
C {lab_pin.sym} 20 1040 0 0 {name=l177 lab=vddh}
T {ptat mirror, long for matching} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1040 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l178 lab=vddh}
C {lab_pin.sym} 240 1040 0 0 {name=l179 lab=pg}
C {lab_pin.sym} 280 1070 0 0 {name=l180 lab=n1}
C {lab_pin.sym} 280 1040 0 0 {name=l181 lab=vddh}
T {ptat mirror, long for matching} 300 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1040 0 0 {name=QP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 1010 0 0 {name=l182 lab=n1}
C {lab_pin.sym} 500 1040 0 0 {name=l183 lab=n1}
C {lab_pin.sym} 540 1070 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l185 lab=vss}
T {ptat diode} 560 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 1040 0 0 {name=QP2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 800 1010 0 0 {name=l186 lab=pc}
C {lab_pin.sym} 760 1040 0 0 {name=l187 lab=n1}
C {lab_pin.sym} 800 1070 0 0 {name=l188 lab=ep}
C {lab_pin.sym} 800 1040 0 0 {name=l189 lab=vss}
T {eight emitters against qp1, 54 mV across rp at 27 C} 820 970 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 1040 0 0 {name=QP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1060 1010 0 0 {name=l190 lab=pg}
C {lab_pin.sym} 1020 1040 0 0 {name=l191 lab=pg}
C {lab_pin.sym} 1060 1070 0 0 {name=l192 lab=pc}
C {lab_pin.sym} 1060 1040 0 0 {name=l193 lab=vss}
T {diode, keeps the Vce of qp2 under 1.4 V at fast} 1080 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1040 0 0 {name=RP w=0.5e-6 l=34.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1010 0 0 {name=l194 lab=ep}
C {lab_pin.sym} 1300 1070 0 0 {name=l195 lab=vss}
T {18 k, 3 uA at 27 C, so that the pull limit grows with temperature like the pull the slow corner needs} 1340 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=RSTART w=0.5e-6 l=1900.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l196 lab=vddh}
C {lab_pin.sym} 0 1330 0 0 {name=l197 lab=n1}
T {1 M, about 2 uA, so that the ptat cell never rests at zero current} 40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=MD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l198 lab=cascode}
C {lab_pin.sym} 240 1300 0 0 {name=l199 lab=trim}
C {lab_pin.sym} 280 1330 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 280 1300 0 0 {name=l201 lab=vss}
T {4 um, 1 uA of mu at 0.24 V (fast) to 0.18 V (slow), 90 to 200 mV under the held trim, so the hold lets go soon after the tail's gate is up} 300 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=MC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l202 lab=held}
C {lab_pin.sym} 500 1300 0 0 {name=l203 lab=ref_e}
C {lab_pin.sym} 540 1330 0 0 {name=l204 lab=cascode}
C {lab_pin.sym} 540 1300 0 0 {name=l205 lab=vss}
T {cascode on ref_e, keeps the drain of md near 0.7 V while held is at vddh} 560 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1300 0 0 {name=MU l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 0 {name=l206 lab=vddh}
C {lab_pin.sym} 760 1300 0 0 {name=l207 lab=pbias}
C {lab_pin.sym} 800 1330 0 0 {name=l208 lab=held}
C {lab_pin.sym} 800 1300 0 0 {name=l209 lab=vddh}
T {a twentieth of m4, 1 uA, so held follows vddh up on a slow ramp} 820 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=MLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 0 {name=l210 lab=held}
C {lab_pin.sym} 1020 1300 0 0 {name=l211 lab=delay}
C {lab_pin.sym} 1060 1330 0 0 {name=l212 lab=vss}
C {lab_pin.sym} 1060 1300 0 0 {name=l213 lab=vss}
T {latch, keeps held low once the delay has run, whatever the loop then pulls from trim} 1080 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1300 0 0 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 0 {name=l214 lab=vddh}
C {lab_pin.sym} 1280 1300 0 0 {name=l215 lab=held}
C {lab_pin.sym} 1320 1330 0 0 {name=l216 lab=delay_feed}
C {lab_pin.sym} 1320 1300 0 0 {name=l217 lab=vddh}
T {feeds the delay only once held is low, so nothing can set the latch at power-up} 1340 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MDN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l218 lab=delay}
C {lab_pin.sym} -20 1560 0 0 {name=l219 lab=held}
C {lab_pin.sym} 20 1590 0 0 {name=l220 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l221 lab=vss}
T {clears the delay while held is high} 40 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 1560 0 0 {name=RD w=0.5u l=165u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1530 0 0 {name=l222 lab=delay_feed}
C {lab_pin.sym} 260 1590 0 0 {name=l223 lab=delay}
T {0.45 M, rhigh for its sheet} 300 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1560 0 0 {name=CD model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l224 lab=delay}
C {lab_pin.sym} 520 1590 0 0 {name=l225 lab=vss}
T {54 fF, with rd and the gates about 20 ns from trim up to the release, so that the swing starts at full pull} 560 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1560 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1530 0 0 {name=l226 lab=vddh}
C {lab_pin.sym} 760 1560 0 0 {name=l227 lab=delay}
C {lab_pin.sym} 800 1590 0 0 {name=l228 lab=hold}
C {lab_pin.sym} 800 1560 0 0 {name=l229 lab=vddh}
T {inverter on the delay, small to keep its load off cd} 820 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1560 0 0 {name=MIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l230 lab=hold}
C {lab_pin.sym} 1020 1560 0 0 {name=l231 lab=delay}
C {lab_pin.sym} 1060 1590 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1060 1560 0 0 {name=l233 lab=vss}
T {inverter on the delay, small to keep its load off cd} 1080 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1560 0 0 {name=MH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1530 0 0 {name=l234 lab=ref}
C {lab_pin.sym} 1280 1560 0 0 {name=l235 lab=hold}
C {lab_pin.sym} 1320 1590 0 0 {name=l236 lab=hold_foot}
C {lab_pin.sym} 1320 1560 0 0 {name=l237 lab=vss}
T {holds ref, small to keep its drain's load off c2} 1340 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RH w=0.5e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l238 lab=hold_foot}
C {lab_pin.sym} 0 1850 0 0 {name=l239 lab=vss}
T {3 k, with mh and rs2 holds ref near 0.9 V, where the benches start it, for full pull} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1820 0 0 {name=CU model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1790 0 0 {name=l240 lab=vddh}
C {lab_pin.sym} 260 1850 0 0 {name=l241 lab=held}
T {24 fF, carries held up with vddh on a fast ramp, so mrp stays off} 300 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=MPT l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l242 lab=vddh}
C {lab_pin.sym} -20 2080 0 0 {name=l243 lab=pg}
C {lab_pin.sym} 20 2110 0 0 {name=l244 lab=running}
C {lab_pin.sym} 20 2080 0 0 {name=l245 lab=vddh}
T {copy of the ptat current, like mp1} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 2080 0 0 {name=RRUN w=0.5u l=158u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2050 0 0 {name=l246 lab=running}
C {lab_pin.sym} 260 2110 0 0 {name=l247 lab=vss}
T {430 k, about 1 V at the ptat current, twice the threshold of msd} 300 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2080 0 0 {name=MSD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 0 {name=l248 lab=start}
C {lab_pin.sym} 500 2080 0 0 {name=l249 lab=running}
C {lab_pin.sym} 540 2110 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 540 2080 0 0 {name=l251 lab=vss}
T {ends the start once the ptat cell runs} 560 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2080 0 0 {name=MSU l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l252 lab=vddh}
C {lab_pin.sym} 760 2080 0 0 {name=l253 lab=pbias}
C {lab_pin.sym} 800 2110 0 0 {name=l254 lab=start}
C {lab_pin.sym} 800 2080 0 0 {name=l255 lab=vddh}
T {1 uA, like mu} 820 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2080 0 0 {name=MS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2050 0 0 {name=l256 lab=pg}
C {lab_pin.sym} 1020 2080 0 0 {name=l257 lab=start}
C {lab_pin.sym} 1060 2110 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 1060 2080 0 0 {name=l259 lab=vss}
T {Pulls pg down until the ptat cell runs, because rstart alone takes about 100 ns to charge m7's gate and the pull limit would miss the power-up. Long, so that its pull stays near 50 uA.} 1080 2010 0 0 0.2 0.2 {}
