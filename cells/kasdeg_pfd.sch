v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=en}
C {opin.sym} -600 -280 0 0 {name=p4 lab=up}
C {opin.sym} -600 -240 0 0 {name=p5 lab=up_b}
C {opin.sym} -600 -200 0 0 {name=p6 lab=dn}
C {opin.sym} -600 -160 0 0 {name=p7 lab=dn_b}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {flops} -400 -520 0 0 0.3 0.3 {}
C {sg13g2_tiehi.sym} -400 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ embed=true}
[
v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=primitive
format="@name @@L_HI @VDD @VSS @prefix\\\\tiehi"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"
}
V {}
S {}
E {}
L 4 -20 -10 20 -10 {}
L 4 0 -10 0 0 {}
L 4 0 0 30 0 {}
L 4 30 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=L_HI dir=out }
T {L_HI} 25 -14 0 1 0.2 0.2 {}
T {@name} -20 5 0 0 0.2 0.2 {}
T {@symname} -20 -30 0 0 0.2 0.2 {}
]
C {lab_pin.sym} -360 -300 0 0 {name=l10 lab=high}
T {ties d high} -340 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -320 0 0 {name=l11 lab=ref}
C {lab_pin.sym} -90 -300 0 0 {name=l12 lab=high}
C {lab_pin.sym} -90 -280 0 0 {name=l13 lab=clear_b}
C {lab_pin.sym} 90 -320 0 0 {name=l14 lab=up_q}
C {lab_pin.sym} 90 -300 0 0 {name=l15 lab=up_qn}
T {reference flop} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l16 lab=fb}
C {lab_pin.sym} -90 0 0 0 {name=l17 lab=high}
C {lab_pin.sym} -90 20 0 0 {name=l18 lab=clear_b}
C {lab_pin.sym} 90 -20 0 0 {name=l19 lab=dn_q}
C {lab_pin.sym} 90 0 0 0 {name=l20 lab=dn_qn}
T {divider flop} 60 40 0 0 0.2 0.2 {}
T {the outputs are gated off by kill, because the flop resets too slowly to set the pulse} 400 160 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 400 240 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 220 0 0 {name=l21 lab=up_q}
C {lab_pin.sym} 340 260 0 0 {name=l22 lab=dn_q}
C {lab_pin.sym} 460 240 0 0 {name=l23 lab=both_b}
T {both high} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=R1 w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l24 lab=both_b}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=kill_rc}
T {rc sets most of the pulse, tracks better than gates} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 300 0 0 {name=C1 model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 0 {name=l26 lab=kill_rc}
C {lab_pin.sym} 750 330 0 0 {name=l27 lab=vss}
T {rc sets most of the pulse} 810 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 240 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 240 0 0 {name=l28 lab=kill_rc}
C {lab_pin.sym} 940 240 0 0 {name=l29 lab=kill}
T {squares the rc edge} 960 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 240 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1060 240 0 0 {name=l30 lab=kill}
C {lab_pin.sym} 1140 240 0 0 {name=l31 lab=kill_b}
T {gates the outputs} 1160 280 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 400 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 400 0 0 {name=l32 lab=en}
C {lab_pin.sym} 440 400 0 0 {name=l33 lab=en_b}
T {hold in reset} 460 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 700 400 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 640 380 0 0 {name=l34 lab=kill}
C {lab_pin.sym} 640 420 0 0 {name=l35 lab=en_b}
C {lab_pin.sym} 760 400 0 0 {name=l36 lab=clear_b}
T {drives both resets} 760 440 0 0 0.2 0.2 {}
T {outputs, the pass gate matches an inverter delay} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 450 -400 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 390 -420 0 0 {name=l37 lab=up_q}
C {lab_pin.sym} 390 -380 0 0 {name=l38 lab=kill_b}
C {lab_pin.sym} 510 -400 0 0 {name=l39 lab=up_n}
T {pulse ends at kill} 510 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l40 lab=up_n}
C {lab_pin.sym} 580 -300 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 -270 0 0 {name=l42 lab=up_t}
C {lab_pin.sym} 620 -300 0 0 {name=l43 lab=vss}
T {pass gate, delay of inv_1} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -300 0 0 {name=M11 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -270 0 0 {name=l44 lab=up_t}
C {lab_pin.sym} 730 -300 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 770 -330 0 0 {name=l46 lab=up_n}
C {lab_pin.sym} 770 -300 0 0 {name=l47 lab=vdd}
T {pass gate, delay of inv_1} 810 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -400 0 0 {name=l48 lab=up_n}
C {lab_pin.sym} 640 -400 0 0 {name=l49 lab=up_b_i}
T {one stage} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 -400 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -400 0 0 {name=l50 lab=up_t}
C {lab_pin.sym} 940 -400 0 0 {name=l51 lab=up}
T {drives steering gates} 960 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 -300 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -300 0 0 {name=l52 lab=up_b_i}
C {lab_pin.sym} 940 -300 0 0 {name=l53 lab=up_b}
T {drives steering gates} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 450 -100 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 390 -120 0 0 {name=l54 lab=dn_q}
C {lab_pin.sym} 390 -80 0 0 {name=l55 lab=kill_b}
C {lab_pin.sym} 510 -100 0 0 {name=l56 lab=dn_n}
T {pulse ends at kill} 510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=dn_n}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=dn_t}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vss}
T {pass gate, delay of inv_1} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M17 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 30 0 0 {name=l61 lab=dn_t}
C {lab_pin.sym} 730 0 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 770 -30 0 0 {name=l63 lab=dn_n}
C {lab_pin.sym} 770 0 0 0 {name=l64 lab=vdd}
T {pass gate, delay of inv_1} 810 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -100 0 0 {name=x18 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 -100 0 0 {name=l65 lab=dn_n}
C {lab_pin.sym} 640 -100 0 0 {name=l66 lab=dn_b_i}
T {one stage} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 -100 0 0 {name=x19 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 -100 0 0 {name=l67 lab=dn_t}
C {lab_pin.sym} 940 -100 0 0 {name=l68 lab=dn}
T {drives steering gates} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 0 0 0 {name=x20 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 0 0 0 {name=l69 lab=dn_b_i}
C {lab_pin.sym} 940 0 0 0 {name=l70 lab=dn_b}
T {drives steering gates} 960 40 0 0 0.2 0.2 {}
