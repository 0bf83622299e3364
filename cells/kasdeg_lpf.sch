v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=vctrl}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss}
T {sized with the varactor load for 55 deg and 1.45 to 2.46 MHz at loop gain 0.7 to 1.3} -100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 w=1u l=44.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l4 lab=in}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=zero}
T {11.6 k, same geometry as the bias copy of r1} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=30u l=30u m=22 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=zero}
C {lab_pin.sym} 0 90 0 0 {name=l7 lab=vss}
T {30 pF, 22 plates of 1.35 pF, zero near fc/4} 60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l8 lab=in}
C {lab_pin.sym} 200 30 0 0 {name=l9 lab=vss}
T {0.3 pF, a larger c2 costs margin once r3 c3 loads it} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -60 0 0 {name=R3 w=1u l=3.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -90 0 0 {name=l10 lab=in}
C {lab_pin.sym} 400 -30 0 0 {name=l11 lab=vctrl}
T {1 k, pole with c3 and 0.55 pF of varactor near 70 MHz} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C3 model=cap_cmim w=33.6u l=33.6u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=vctrl}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=vss}
T {1.7 pF, three times the 0.56 pF varactor load at the fast corner} 660 40 0 0 0.2 0.2 {}
