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
T {peak detector, base on the tank} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 0 {name=l104 lab=vddh}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=tank_n}
C {lab_pin.sym} 280 30 0 0 {name=l106 lab=peak}
C {lab_pin.sym} 280 0 0 0 {name=l107 lab=vss}
T {peak detector, base on the tank} 300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 0 {name=l108 lab=vddh}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=ct}
C {lab_pin.sym} 540 30 0 0 {name=l110 lab=ref}
C {lab_pin.sym} 540 0 0 0 {name=l111 lab=vss}
T {reference, half the current each like the detector at rest} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 0 {name=l112 lab=vddh}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=ct}
C {lab_pin.sym} 800 30 0 0 {name=l114 lab=ref}
C {lab_pin.sym} 800 0 0 0 {name=l115 lab=vss}
T {reference, half the current each like the detector at rest} 820 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C1 model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l116 lab=peak}
C {lab_pin.sym} 1040 30 0 0 {name=l117 lab=vss}
T {holds the peak, 0.5 pF against 20 uA} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C2 model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l118 lab=ref}
C {lab_pin.sym} 1300 30 0 0 {name=l119 lab=vss}
T {matches the detector} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l120 lab=peak}
C {lab_pin.sym} 0 290 0 0 {name=l121 lab=sense}
T {15 k, sets the held swing at 0.22 of ref, enough for the divider at the top band} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=R2 w=0.5e-6 l=128.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 230 0 0 {name=l122 lab=sense}
C {lab_pin.sym} 260 290 0 0 {name=l123 lab=vss}
T {66 k, 20 uA of detector current} 300 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=R3 w=0.5e-6 l=29.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 0 {name=l124 lab=ref}
C {lab_pin.sym} 520 290 0 0 {name=l125 lab=ref_tap}
T {matches r1} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R4 w=0.5e-6 l=128.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 230 0 0 {name=l126 lab=ref_tap}
C {lab_pin.sym} 780 290 0 0 {name=l127 lab=vss}
T {matches r2} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l128 lab=vddh}
C {lab_pin.sym} 1020 260 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} 1060 290 0 0 {name=l130 lab=pair}
C {lab_pin.sym} 1060 260 0 0 {name=l131 lab=vddh}
T {20 uA tail} 1080 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 260 0 0 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l132 lab=pair}
C {lab_pin.sym} 1280 260 0 0 {name=l133 lab=ref}
C {lab_pin.sym} 1320 290 0 0 {name=l134 lab=steer}
C {lab_pin.sym} 1320 260 0 0 {name=l135 lab=pair}
T {error pair, weak inversion for gain, well on its source} 1340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M3 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l136 lab=pair}
C {lab_pin.sym} -20 520 0 0 {name=l137 lab=sense}
C {lab_pin.sym} 20 550 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l139 lab=pair}
T {error pair, weak inversion for gain, well on its source} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M4 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l140 lab=vddh}
C {lab_pin.sym} 240 520 0 0 {name=l141 lab=pbias}
C {lab_pin.sym} 280 550 0 0 {name=l142 lab=pbias}
C {lab_pin.sym} 280 520 0 0 {name=l143 lab=vddh}
T {tail mirror diode} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R5 w=0.5e-6 l=146.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 490 0 0 {name=l144 lab=pbias}
C {lab_pin.sym} 520 550 0 0 {name=l145 lab=vss}
T {75 k, 20 uA into the diode} 560 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l146 lab=steer}
C {lab_pin.sym} 760 520 0 0 {name=l147 lab=steer}
C {lab_pin.sym} 800 550 0 0 {name=l148 lab=vss}
C {lab_pin.sym} 800 520 0 0 {name=l149 lab=vss}
T {mirror diode} 820 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l150 lab=trim}
C {lab_pin.sym} 1020 520 0 0 {name=l151 lab=steer}
C {lab_pin.sym} 1060 550 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1060 520 0 0 {name=l153 lab=vss}
T {the steered current, at most 20 uA from the tail gate} 1080 450 0 0 0.2 0.2 {}
