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
C {lab_pin.sym} 20 30 0 0 {name=l102 lab=peak_e}
C {lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {peak detector on the tank, one emitter each side} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l104 lab=vddh}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 280 30 0 0 {name=l106 lab=peak_e}
C {lab_pin.sym} 280 0 0 0 {name=l107 lab=vss}
T {peak detector on the tank, one emitter each side} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l108 lab=vddh}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=ct}
C {lab_pin.sym} 540 30 0 0 {name=l110 lab=ref_e}
C {lab_pin.sym} 540 0 0 0 {name=l111 lab=vss}
T {replica of the detector on ct, same devices so that Vbe cancels} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l112 lab=vddh}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=ct}
C {lab_pin.sym} 800 30 0 0 {name=l114 lab=ref_e}
C {lab_pin.sym} 800 0 0 0 {name=l115 lab=vss}
T {replica of the detector on ct, same devices so that Vbe cancels} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RS1 w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=l116 lab=peak_e}
C {lab_pin.sym} 1040 30 0 0 {name=l117 lab=peak}
T {2 k, matches rs2 so that both sides carry the same drop} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RS2 w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l118 lab=ref_e}
C {lab_pin.sym} 1300 30 0 0 {name=l119 lab=ref}
T {2 k into c2 gives the 1.9 ns start ramp of ref} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=5.0e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l120 lab=peak}
C {lab_pin.sym} 0 290 0 0 {name=l121 lab=vss}
T {37 fF, small so that the peak falls with the envelope (1.7 ns with r1 and r2)} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 260 0 0 {name=C2 model=cap_cmim w=25.0e-6 l=25.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 230 0 0 {name=l122 lab=ref}
C {lab_pin.sym} 260 290 0 0 {name=l123 lab=vss}
T {0.94 pF, slow start of ref, the loop starts at full pull} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R1 w=0.5e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l124 lab=peak}
C {lab_pin.sym} 520 290 0 0 {name=l125 lab=sense}
T {0.73 k, sets the held tank swing near 1.4 Vpp for the Vce limit at slow} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R2 w=0.5e-6 l=16.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l126 lab=sense}
C {lab_pin.sym} 780 290 0 0 {name=l127 lab=vss}
T {8.5 k, about 0.15 mA of detector current, fast fall of the peak} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R3 w=0.5e-6 l=1.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 230 0 0 {name=l128 lab=ref}
C {lab_pin.sym} 1040 290 0 0 {name=l129 lab=ref_tap}
T {matches r1, equal current in the replica} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R4 w=0.5e-6 l=16.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 230 0 0 {name=l130 lab=ref_tap}
C {lab_pin.sym} 1300 290 0 0 {name=l131 lab=vss}
T {matches r2} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M1 l=1u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l132 lab=vddh}
C {lab_pin.sym} -20 520 0 0 {name=l133 lab=pbias}
C {lab_pin.sym} 20 550 0 0 {name=l134 lab=pair}
C {lab_pin.sym} 20 520 0 0 {name=l135 lab=vddh}
T {30 uA tail, 1.5 times m4} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l136 lab=pair}
C {lab_pin.sym} 240 520 0 0 {name=l137 lab=ref}
C {lab_pin.sym} 280 550 0 0 {name=l138 lab=steer}
C {lab_pin.sym} 280 520 0 0 {name=l139 lab=pair}
T {error pair in weak inversion, full switch in about 0.15 V} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=M3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l140 lab=pair}
C {lab_pin.sym} 500 520 0 0 {name=l141 lab=sense}
C {lab_pin.sym} 540 550 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 540 520 0 0 {name=l143 lab=pair}
T {error pair in weak inversion, full switch in about 0.15 V} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l144 lab=vddh}
C {lab_pin.sym} 760 520 0 0 {name=l145 lab=pbias}
C {lab_pin.sym} 800 550 0 0 {name=l146 lab=pbias}
C {lab_pin.sym} 800 520 0 0 {name=l147 lab=vddh}
T {tail mirror diode} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 520 0 0 {name=R5 w=0.5e-6 l=146.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 490 0 0 {name=l148 lab=pbias}
C {lab_pin.sym} 1040 550 0 0 {name=l149 lab=vss}
T {75 k, 20 uA into the diode} 1080 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=M5 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l150 lab=steer}
C {lab_pin.sym} 1280 520 0 0 {name=l151 lab=steer}
C {lab_pin.sym} 1320 550 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1320 520 0 0 {name=l153 lab=vss}
T {mirror diode, short for a pole above 1 GHz} 1340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l154 lab=trim}
C {lab_pin.sym} -20 780 0 0 {name=l155 lab=steer}
C {lab_pin.sym} 20 810 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l157 lab=vss}
T {a third of m5, at most 10 uA from the tail gate, which keeps the tail above the critical current} 40 710 0 0 0.2 0.2 {}
