v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=up}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=up_b}
C {ipin.sym} -800 -520 0 0 {name=p3 lab=dn}
C {ipin.sym} -800 -480 0 0 {name=p4 lab=dn_b}
C {ipin.sym} -800 -440 0 0 {name=p5 lab=icp0}
C {ipin.sym} -800 -400 0 0 {name=p6 lab=icp1}
C {ipin.sym} -800 -360 0 0 {name=p7 lab=icp2}
C {ipin.sym} -800 -320 0 0 {name=p8 lab=icp3}
C {ipin.sym} -800 -280 0 0 {name=p9 lab=preset}
C {ipin.sym} -800 -240 0 0 {name=p10 lab=iref}
C {iopin.sym} -800 -200 0 0 {name=p11 lab=out}
C {iopin.sym} -800 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p13 lab=vss}
T {reference and leg enables} -600 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -600 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -630 0 0 {name=l14 lab=iref}
C {lab_pin.sym} -620 -600 0 0 {name=l15 lab=iref}
C {lab_pin.sym} -580 -570 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -580 -600 0 0 {name=l17 lab=vss}
T {diode, 100 uA at about 0.45 V} -540 -560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -600 -450 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -640 -450 0 0 {name=l18 lab=preset}
C {lab_pin.sym} -560 -450 0 0 {name=l19 lab=preset_b}
T {legs off in preset} -540 -410 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -600 -350 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -370 0 0 {name=l20 lab=preset}
C {lab_pin.sym} -660 -330 0 0 {name=l21 lab=icp0}
C {lab_pin.sym} -540 -350 0 0 {name=l22 lab=enable0}
T {bit and not preset} -540 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -350 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -350 0 0 {name=l23 lab=enable0}
C {lab_pin.sym} -360 -350 0 0 {name=l24 lab=enable0_b}
T {pulls the leg gate down} -340 -310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -600 -200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -220 0 0 {name=l25 lab=preset}
C {lab_pin.sym} -660 -180 0 0 {name=l26 lab=icp1}
C {lab_pin.sym} -540 -200 0 0 {name=l27 lab=enable1}
T {bit and not preset} -540 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -200 0 0 {name=l28 lab=enable1}
C {lab_pin.sym} -360 -200 0 0 {name=l29 lab=enable1_b}
T {pulls the leg gate down} -340 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -600 -50 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 -70 0 0 {name=l30 lab=preset}
C {lab_pin.sym} -660 -30 0 0 {name=l31 lab=icp2}
C {lab_pin.sym} -540 -50 0 0 {name=l32 lab=enable2}
T {bit and not preset} -540 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 -50 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -50 0 0 {name=l33 lab=enable2}
C {lab_pin.sym} -360 -50 0 0 {name=l34 lab=enable2_b}
T {pulls the leg gate down} -340 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} -600 100 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -660 80 0 0 {name=l35 lab=preset}
C {lab_pin.sym} -660 120 0 0 {name=l36 lab=icp3}
C {lab_pin.sym} -540 100 0 0 {name=l37 lab=enable3}
T {bit and not preset} -540 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -400 100 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 100 0 0 {name=l38 lab=enable3}
C {lab_pin.sym} -360 100 0 0 {name=l39 lab=enable3_b}
T {pulls the leg gate down} -340 140 0 0 0.2 0.2 {}
T {binary legs, gates switched so no switch sits in the output path} -200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 0 {name=l40 lab=iref}
C {lab_pin.sym} -220 -600 0 0 {name=l41 lab=preset_b}
C {lab_pin.sym} -180 -570 0 0 {name=l42 lab=gate_on}
C {lab_pin.sym} -180 -600 0 0 {name=l43 lab=vss}
T {gate pass switch} -140 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -480 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -510 0 0 {name=l44 lab=gate_on}
C {lab_pin.sym} -220 -480 0 0 {name=l45 lab=preset}
C {lab_pin.sym} -180 -450 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -180 -480 0 0 {name=l47 lab=vss}
T {gate pull-down} -140 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -360 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -390 0 0 {name=l48 lab=sink}
C {lab_pin.sym} -220 -360 0 0 {name=l49 lab=gate_on}
C {lab_pin.sym} -180 -330 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -180 -360 0 0 {name=l51 lab=vss}
T {down leg, 1 x 100 uA} -140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -240 0 0 {name=M5 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -270 0 0 {name=l52 lab=sink_replica}
C {lab_pin.sym} -220 -240 0 0 {name=l53 lab=gate_on}
C {lab_pin.sym} -180 -210 0 0 {name=l54 lab=vss}
C {lab_pin.sym} -180 -240 0 0 {name=l55 lab=vss}
T {replica leg, 1 x 100 uA} -140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -600 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -630 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 30 -600 0 0 {name=l57 lab=enable0}
C {lab_pin.sym} 70 -570 0 0 {name=l58 lab=gate_b0}
C {lab_pin.sym} 70 -600 0 0 {name=l59 lab=vss}
T {gate pass switch} 110 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -480 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -510 0 0 {name=l60 lab=gate_b0}
C {lab_pin.sym} 30 -480 0 0 {name=l61 lab=enable0_b}
C {lab_pin.sym} 70 -450 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 70 -480 0 0 {name=l63 lab=vss}
T {gate pull-down} 110 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -360 0 0 {name=M8 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -390 0 0 {name=l64 lab=sink}
C {lab_pin.sym} 30 -360 0 0 {name=l65 lab=gate_b0}
C {lab_pin.sym} 70 -330 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 70 -360 0 0 {name=l67 lab=vss}
T {down leg, 1 x 100 uA} 110 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -240 0 0 {name=M9 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -270 0 0 {name=l68 lab=sink_replica}
C {lab_pin.sym} 30 -240 0 0 {name=l69 lab=gate_b0}
C {lab_pin.sym} 70 -210 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 70 -240 0 0 {name=l71 lab=vss}
T {replica leg, 1 x 100 uA} 110 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l72 lab=iref}
C {lab_pin.sym} 280 -600 0 0 {name=l73 lab=enable1}
C {lab_pin.sym} 320 -570 0 0 {name=l74 lab=gate_b1}
C {lab_pin.sym} 320 -600 0 0 {name=l75 lab=vss}
T {gate pass switch} 360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -510 0 0 {name=l76 lab=gate_b1}
C {lab_pin.sym} 280 -480 0 0 {name=l77 lab=enable1_b}
C {lab_pin.sym} 320 -450 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 320 -480 0 0 {name=l79 lab=vss}
T {gate pull-down} 360 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -360 0 0 {name=M12 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -390 0 0 {name=l80 lab=sink}
C {lab_pin.sym} 280 -360 0 0 {name=l81 lab=gate_b1}
C {lab_pin.sym} 320 -330 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 320 -360 0 0 {name=l83 lab=vss}
T {down leg, 2 x 100 uA} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -240 0 0 {name=M13 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 0 {name=l84 lab=sink_replica}
C {lab_pin.sym} 280 -240 0 0 {name=l85 lab=gate_b1}
C {lab_pin.sym} 320 -210 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 320 -240 0 0 {name=l87 lab=vss}
T {replica leg, 2 x 100 uA} 360 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -600 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -630 0 0 {name=l88 lab=iref}
C {lab_pin.sym} 530 -600 0 0 {name=l89 lab=enable2}
C {lab_pin.sym} 570 -570 0 0 {name=l90 lab=gate_b2}
C {lab_pin.sym} 570 -600 0 0 {name=l91 lab=vss}
T {gate pass switch} 610 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -480 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -510 0 0 {name=l92 lab=gate_b2}
C {lab_pin.sym} 530 -480 0 0 {name=l93 lab=enable2_b}
C {lab_pin.sym} 570 -450 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 570 -480 0 0 {name=l95 lab=vss}
T {gate pull-down} 610 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -360 0 0 {name=M16 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -390 0 0 {name=l96 lab=sink}
C {lab_pin.sym} 530 -360 0 0 {name=l97 lab=gate_b2}
C {lab_pin.sym} 570 -330 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 570 -360 0 0 {name=l99 lab=vss}
T {down leg, 4 x 100 uA} 610 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -240 0 0 {name=M17 l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -270 0 0 {name=l100 lab=sink_replica}
C {lab_pin.sym} 530 -240 0 0 {name=l101 lab=gate_b2}
C {lab_pin.sym} 570 -210 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 570 -240 0 0 {name=l103 lab=vss}
T {replica leg, 4 x 100 uA} 610 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l104 lab=iref}
C {lab_pin.sym} 780 -600 0 0 {name=l105 lab=enable3}
C {lab_pin.sym} 820 -570 0 0 {name=l106 lab=gate_b3}
C {lab_pin.sym} 820 -600 0 0 {name=l107 lab=vss}
T {gate pass switch} 860 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -510 0 0 {name=l108 lab=gate_b3}
C {lab_pin.sym} 780 -480 0 0 {name=l109 lab=enable3_b}
C {lab_pin.sym} 820 -450 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 820 -480 0 0 {name=l111 lab=vss}
T {gate pull-down} 860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=M20 l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -390 0 0 {name=l112 lab=sink}
C {lab_pin.sym} 780 -360 0 0 {name=l113 lab=gate_b3}
C {lab_pin.sym} 820 -330 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 820 -360 0 0 {name=l115 lab=vss}
T {down leg, 8 x 100 uA} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M21 l=2u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 0 {name=l116 lab=sink_replica}
C {lab_pin.sym} 780 -240 0 0 {name=l117 lab=gate_b3}
C {lab_pin.sym} 820 -210 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 820 -240 0 0 {name=l119 lab=vss}
T {replica leg, 8 x 100 uA} 860 -200 0 0 0.2 0.2 {}
T {steering pairs and replica branch} -200 -100 0 0 0.3 0.3 {}
T {the replica amplifier sets pbias so that the replica balances at the output voltage, because the n legs alone drift 15% over the range} -200 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M22 l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l120 lab=source}
C {lab_pin.sym} -220 0 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} -180 -30 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l123 lab=vdd}
T {up source, low vov for headroom at 0.95 V} -140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 0 0 0 {name=M23 l=1u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 30 0 0 {name=l124 lab=source_replica}
C {lab_pin.sym} 30 0 0 0 {name=l125 lab=pbias}
C {lab_pin.sym} 70 -30 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 70 0 0 0 {name=l127 lab=vdd}
T {replica of the up source} 110 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 150 0 0 {name=M24 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 180 0 0 {name=l128 lab=out}
C {lab_pin.sym} -220 150 0 0 {name=l129 lab=up_b}
C {lab_pin.sym} -180 120 0 0 {name=l130 lab=source}
C {lab_pin.sym} -180 150 0 0 {name=l131 lab=vdd}
T {up steering, about 40 mV drop} -140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 150 0 0 {name=M25 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 180 0 0 {name=l132 lab=dummy}
C {lab_pin.sym} 30 150 0 0 {name=l133 lab=up}
C {lab_pin.sym} 70 120 0 0 {name=l134 lab=source}
C {lab_pin.sym} 70 150 0 0 {name=l135 lab=vdd}
T {up steering to dummy} 110 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 150 0 0 {name=M26 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 180 0 0 {name=l136 lab=replica}
C {lab_pin.sym} 280 150 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l138 lab=source_replica}
C {lab_pin.sym} 320 150 0 0 {name=l139 lab=vdd}
T {always on, copies the steering drop} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M27 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l140 lab=out}
C {lab_pin.sym} -220 300 0 0 {name=l141 lab=dn}
C {lab_pin.sym} -180 330 0 0 {name=l142 lab=sink}
C {lab_pin.sym} -180 300 0 0 {name=l143 lab=vss}
T {down steering, about 60 mV drop} -140 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 300 0 0 {name=M28 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 270 0 0 {name=l144 lab=dummy}
C {lab_pin.sym} 30 300 0 0 {name=l145 lab=dn_b}
C {lab_pin.sym} 70 330 0 0 {name=l146 lab=sink}
C {lab_pin.sym} 70 300 0 0 {name=l147 lab=vss}
T {down steering to dummy} 110 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M29 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l148 lab=replica}
C {lab_pin.sym} 280 300 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 320 330 0 0 {name=l150 lab=sink_replica}
C {lab_pin.sym} 320 300 0 0 {name=l151 lab=vss}
T {always on, copies the steering drop} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 150 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 550 120 0 0 {name=l152 lab=dummy}
C {lab_pin.sym} 550 180 0 0 {name=l153 lab=vss}
T {2 pF holds dummy during a pulse} 610 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C2 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 700 120 0 0 {name=l154 lab=pbias}
C {lab_pin.sym} 700 180 0 0 {name=l155 lab=replica}
T {1 pF miller, replica loop} 760 190 0 0 0.2 0.2 {}
T {amplifier bias} 900 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M30 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l156 lab=amp_pbias}
C {lab_pin.sym} 880 -600 0 0 {name=l157 lab=iref}
C {lab_pin.sym} 920 -570 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 920 -600 0 0 {name=l159 lab=vss}
T {100 uA for the p tails} 960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -450 0 0 {name=M31 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -420 0 0 {name=l160 lab=amp_pbias}
C {lab_pin.sym} 880 -450 0 0 {name=l161 lab=amp_pbias}
C {lab_pin.sym} 920 -480 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 920 -450 0 0 {name=l163 lab=vdd}
T {diode for the p tails} 960 -410 0 0 0.2 0.2 {}
T {rail to rail amplifiers, both pairs drive one output} 900 -300 0 0 0.3 0.3 {}
T {follower holds dummy at out, replica amplifier drives pbias} 900 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M32 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l164 lab=follow_ntail}
C {lab_pin.sym} 880 100 0 0 {name=l165 lab=iref}
C {lab_pin.sym} 920 130 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l167 lab=vss}
T {n tail 200 uA} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=M33 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -80 0 0 {name=l168 lab=follow_nload}
C {lab_pin.sym} 880 -50 0 0 {name=l169 lab=out}
C {lab_pin.sym} 920 -20 0 0 {name=l170 lab=follow_ntail}
C {lab_pin.sym} 920 -50 0 0 {name=l171 lab=vss}
T {n pair, low vgs keeps the output range} 960 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M34 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -80 0 0 {name=l172 lab=dummy}
C {lab_pin.sym} 1080 -50 0 0 {name=l173 lab=dummy}
C {lab_pin.sym} 1120 -20 0 0 {name=l174 lab=follow_ntail}
C {lab_pin.sym} 1120 -50 0 0 {name=l175 lab=vss}
T {n pair} 1160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M35 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l176 lab=follow_nload}
C {lab_pin.sym} 880 -200 0 0 {name=l177 lab=follow_nload}
C {lab_pin.sym} 920 -230 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 920 -200 0 0 {name=l179 lab=vdd}
T {n pair load, low vsg} 960 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M36 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -170 0 0 {name=l180 lab=dummy}
C {lab_pin.sym} 1080 -200 0 0 {name=l181 lab=follow_nload}
C {lab_pin.sym} 1120 -230 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1120 -200 0 0 {name=l183 lab=vdd}
T {n pair load, low vsg} 1160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -200 0 0 {name=M37 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -170 0 0 {name=l184 lab=follow_ptail}
C {lab_pin.sym} 1330 -200 0 0 {name=l185 lab=amp_pbias}
C {lab_pin.sym} 1370 -230 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1370 -200 0 0 {name=l187 lab=vdd}
T {p tail 200 uA} 1410 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -50 0 0 {name=M38 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -20 0 0 {name=l188 lab=follow_pload}
C {lab_pin.sym} 1330 -50 0 0 {name=l189 lab=out}
C {lab_pin.sym} 1370 -80 0 0 {name=l190 lab=follow_ptail}
C {lab_pin.sym} 1370 -50 0 0 {name=l191 lab=vdd}
T {p pair, low common mode} 1410 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -50 0 0 {name=M39 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -20 0 0 {name=l192 lab=dummy}
C {lab_pin.sym} 1530 -50 0 0 {name=l193 lab=dummy}
C {lab_pin.sym} 1570 -80 0 0 {name=l194 lab=follow_ptail}
C {lab_pin.sym} 1570 -50 0 0 {name=l195 lab=vdd}
T {p pair} 1610 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 100 0 0 {name=M40 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 70 0 0 {name=l196 lab=follow_pload}
C {lab_pin.sym} 1330 100 0 0 {name=l197 lab=follow_pload}
C {lab_pin.sym} 1370 130 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 1370 100 0 0 {name=l199 lab=vss}
T {p pair load} 1410 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 100 0 0 {name=M41 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 70 0 0 {name=l200 lab=dummy}
C {lab_pin.sym} 1530 100 0 0 {name=l201 lab=follow_pload}
C {lab_pin.sym} 1570 130 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 1570 100 0 0 {name=l203 lab=vss}
T {p pair load} 1610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=M42 l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l204 lab=replica_ntail}
C {lab_pin.sym} 880 700 0 0 {name=l205 lab=iref}
C {lab_pin.sym} 920 730 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 920 700 0 0 {name=l207 lab=vss}
T {n tail 100 uA} 960 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=M43 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l208 lab=replica_nload}
C {lab_pin.sym} 880 550 0 0 {name=l209 lab=replica}
C {lab_pin.sym} 920 580 0 0 {name=l210 lab=replica_ntail}
C {lab_pin.sym} 920 550 0 0 {name=l211 lab=vss}
T {n pair, low vgs keeps the output range} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=M44 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l212 lab=pbias}
C {lab_pin.sym} 1080 550 0 0 {name=l213 lab=out}
C {lab_pin.sym} 1120 580 0 0 {name=l214 lab=replica_ntail}
C {lab_pin.sym} 1120 550 0 0 {name=l215 lab=vss}
T {n pair} 1160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=M45 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l216 lab=replica_nload}
C {lab_pin.sym} 880 400 0 0 {name=l217 lab=replica_nload}
C {lab_pin.sym} 920 370 0 0 {name=l218 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l219 lab=vdd}
T {n pair load, low vsg} 960 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M46 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l220 lab=pbias}
C {lab_pin.sym} 1080 400 0 0 {name=l221 lab=replica_nload}
C {lab_pin.sym} 1120 370 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l223 lab=vdd}
T {n pair load, low vsg} 1160 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 400 0 0 {name=M47 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 430 0 0 {name=l224 lab=replica_ptail}
C {lab_pin.sym} 1330 400 0 0 {name=l225 lab=amp_pbias}
C {lab_pin.sym} 1370 370 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1370 400 0 0 {name=l227 lab=vdd}
T {p tail 100 uA} 1410 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 550 0 0 {name=M48 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 580 0 0 {name=l228 lab=replica_pload}
C {lab_pin.sym} 1330 550 0 0 {name=l229 lab=replica}
C {lab_pin.sym} 1370 520 0 0 {name=l230 lab=replica_ptail}
C {lab_pin.sym} 1370 550 0 0 {name=l231 lab=vdd}
T {p pair, low common mode} 1410 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 550 0 0 {name=M49 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 580 0 0 {name=l232 lab=pbias}
C {lab_pin.sym} 1530 550 0 0 {name=l233 lab=out}
C {lab_pin.sym} 1570 520 0 0 {name=l234 lab=replica_ptail}
C {lab_pin.sym} 1570 550 0 0 {name=l235 lab=vdd}
T {p pair} 1610 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 700 0 0 {name=M50 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 670 0 0 {name=l236 lab=replica_pload}
C {lab_pin.sym} 1330 700 0 0 {name=l237 lab=replica_pload}
C {lab_pin.sym} 1370 730 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 1370 700 0 0 {name=l239 lab=vss}
T {p pair load} 1410 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 700 0 0 {name=M51 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 670 0 0 {name=l240 lab=pbias}
C {lab_pin.sym} 1530 700 0 0 {name=l241 lab=replica_pload}
C {lab_pin.sym} 1570 730 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 1570 700 0 0 {name=l243 lab=vss}
T {p pair load} 1610 740 0 0 0.2 0.2 {}
T {preset to the search point} -200 500 0 0 0.3 0.3 {}
T {the search point is a copy of the reference current in rppd, so it holds 0.52 V over supply and process where vdd / 2 would not} -200 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 650 0 0 {name=M54 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -430 620 0 0 {name=l256 lab=search_bias}
C {lab_pin.sym} -470 650 0 0 {name=l257 lab=iref}
C {lab_pin.sym} -430 680 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -430 650 0 0 {name=l259 lab=vss}
T {two fingers of m1, 50 uA} -390 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 800 0 0 {name=M55 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -430 830 0 0 {name=l260 lab=search_bias}
C {lab_pin.sym} -470 800 0 0 {name=l261 lab=search_bias}
C {lab_pin.sym} -430 770 0 0 {name=l262 lab=vdd}
C {lab_pin.sym} -430 800 0 0 {name=l263 lab=vdd}
T {diode} -390 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=M56 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 830 0 0 {name=l264 lab=search}
C {lab_pin.sym} -220 800 0 0 {name=l265 lab=search_bias}
C {lab_pin.sym} -180 770 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} -180 800 0 0 {name=l267 lab=vdd}
T {50 uA into r1} -140 840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 650 0 0 {name=R1 w=1u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 620 0 0 {name=l245 lab=search}
C {lab_pin.sym} -200 680 0 0 {name=l244 lab=vss}
T {10.4 k, 0.52 V} -140 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 650 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 620 0 0 {name=l248 lab=out}
C {lab_pin.sym} 30 650 0 0 {name=l249 lab=preset}
C {lab_pin.sym} 70 680 0 0 {name=l250 lab=search}
C {lab_pin.sym} 70 650 0 0 {name=l251 lab=vss}
T {preset switch} 110 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 650 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 680 0 0 {name=l252 lab=search}
C {lab_pin.sym} 230 650 0 0 {name=l253 lab=preset_b}
C {lab_pin.sym} 270 620 0 0 {name=l254 lab=out}
C {lab_pin.sym} 270 650 0 0 {name=l255 lab=vdd}
T {preset switch} 310 690 0 0 0.2 0.2 {}
