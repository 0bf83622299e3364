v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -900 0 0 {name=p1 lab=dac0}
C {ipin.sym} -800 -860 0 0 {name=p2 lab=dac1}
C {ipin.sym} -800 -820 0 0 {name=p3 lab=dac2}
C {ipin.sym} -800 -780 0 0 {name=p4 lab=dac3}
C {ipin.sym} -800 -740 0 0 {name=p5 lab=dac4}
C {ipin.sym} -800 -700 0 0 {name=p6 lab=dac5}
C {ipin.sym} -800 -660 0 0 {name=p7 lab=dac6}
C {ipin.sym} -800 -620 0 0 {name=p8 lab=fdiv}
C {ipin.sym} -800 -580 0 0 {name=p9 lab=iref}
C {ipin.sym} -800 -540 0 0 {name=p10 lab=icp0}
C {ipin.sym} -800 -500 0 0 {name=p11 lab=icp1}
C {ipin.sym} -800 -460 0 0 {name=p12 lab=icp2}
C {ipin.sym} -800 -420 0 0 {name=p13 lab=icp3}
C {iopin.sym} -800 -380 0 0 {name=p14 lab=out}
C {iopin.sym} -800 -340 0 0 {name=p15 lab=vdd}
C {iopin.sym} -800 -300 0 0 {name=p16 lab=vss}
T {reference, one eighth of the pump current} -400 -1020 0 0 0.3 0.3 {}
T {the legs copy the pump legs at one finger in four, so the reference follows the icp code} -400 -980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -900 0 0 {name=MR0 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -930 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} -420 -900 0 0 {name=l2 lab=iref}
C {lab_pin.sym} -380 -870 0 0 {name=l3 lab=vss}
C {lab_pin.sym} -380 -900 0 0 {name=l4 lab=vss}
T {always on, 12.5 uA} -340 -860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 -900 0 0 {name=xr0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -140 -900 0 0 {name=l5 lab=icp0}
C {lab_pin.sym} -60 -900 0 0 {name=l6 lab=icp0_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=MRP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l7 lab=iref}
C {lab_pin.sym} -20 -700 0 0 {name=l8 lab=icp0}
C {lab_pin.sym} 20 -670 0 0 {name=l9 lab=leg0}
C {lab_pin.sym} 20 -700 0 0 {name=l10 lab=vss}
T {gate pass switch} 60 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MRD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l11 lab=leg0}
C {lab_pin.sym} 180 -700 0 0 {name=l12 lab=icp0_b}
C {lab_pin.sym} 220 -670 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 220 -700 0 0 {name=l14 lab=vss}
T {gate pull-down} 260 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MRL0 l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l15 lab=pgate}
C {lab_pin.sym} 380 -700 0 0 {name=l16 lab=leg0}
C {lab_pin.sym} 420 -670 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 -700 0 0 {name=l18 lab=vss}
T {1 x 12.5 uA} 460 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -900 0 0 {name=xr1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 760 -900 0 0 {name=l19 lab=icp1}
C {lab_pin.sym} 840 -900 0 0 {name=l20 lab=icp1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -700 0 0 {name=MRP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -730 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 880 -700 0 0 {name=l22 lab=icp1}
C {lab_pin.sym} 920 -670 0 0 {name=l23 lab=leg1}
C {lab_pin.sym} 920 -700 0 0 {name=l24 lab=vss}
T {gate pass switch} 960 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -700 0 0 {name=MRD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -730 0 0 {name=l25 lab=leg1}
C {lab_pin.sym} 1080 -700 0 0 {name=l26 lab=icp1_b}
C {lab_pin.sym} 1120 -670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1120 -700 0 0 {name=l28 lab=vss}
T {gate pull-down} 1160 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -700 0 0 {name=MRL1 l=2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 1280 -700 0 0 {name=l30 lab=leg1}
C {lab_pin.sym} 1320 -670 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1320 -700 0 0 {name=l32 lab=vss}
T {2 x 12.5 uA} 1360 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 -900 0 0 {name=xr2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 -900 0 0 {name=l33 lab=icp2}
C {lab_pin.sym} 1740 -900 0 0 {name=l34 lab=icp2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -700 0 0 {name=MRP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 0 {name=l35 lab=iref}
C {lab_pin.sym} 1780 -700 0 0 {name=l36 lab=icp2}
C {lab_pin.sym} 1820 -670 0 0 {name=l37 lab=leg2}
C {lab_pin.sym} 1820 -700 0 0 {name=l38 lab=vss}
T {gate pass switch} 1860 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MRD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l39 lab=leg2}
C {lab_pin.sym} 1980 -700 0 0 {name=l40 lab=icp2_b}
C {lab_pin.sym} 2020 -670 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2020 -700 0 0 {name=l42 lab=vss}
T {gate pull-down} 2060 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -700 0 0 {name=MRL2 l=2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} 2180 -700 0 0 {name=l44 lab=leg2}
C {lab_pin.sym} 2220 -670 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2220 -700 0 0 {name=l46 lab=vss}
T {4 x 12.5 uA} 2260 -660 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 -900 0 0 {name=xr3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2560 -900 0 0 {name=l47 lab=icp3}
C {lab_pin.sym} 2640 -900 0 0 {name=l48 lab=icp3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -700 0 0 {name=MRP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 2680 -700 0 0 {name=l50 lab=icp3}
C {lab_pin.sym} 2720 -670 0 0 {name=l51 lab=leg3}
C {lab_pin.sym} 2720 -700 0 0 {name=l52 lab=vss}
T {gate pass switch} 2760 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -700 0 0 {name=MRD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -730 0 0 {name=l53 lab=leg3}
C {lab_pin.sym} 2880 -700 0 0 {name=l54 lab=icp3_b}
C {lab_pin.sym} 2920 -670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2920 -700 0 0 {name=l56 lab=vss}
T {gate pull-down} 2960 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -700 0 0 {name=MRL3 l=2u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -730 0 0 {name=l57 lab=pgate}
C {lab_pin.sym} 3080 -700 0 0 {name=l58 lab=leg3}
C {lab_pin.sym} 3120 -670 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3120 -700 0 0 {name=l60 lab=vss}
T {8 x 12.5 uA} 3160 -660 0 0 0.2 0.2 {}
T {unit sources, icp / 112 each} -400 -520 0 0 0.3 0.3 {}
T {the window is 2 oscillator periods, so icp / 128 would give 64 units the pump charge of one period, but the switch edges take about 100 ps off the window and the units are sized up for it} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -400 0 0 {name=MPR l=0.5u w=27.6u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -370 0 0 {name=l61 lab=pgate}
C {lab_pin.sym} -420 -400 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} -380 -430 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -380 -400 0 0 {name=l64 lab=vdd}
T {diode, 13.8 units} -340 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=MPN l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -370 0 0 {name=l65 lab=ngate}
C {lab_pin.sym} -120 -400 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} -80 -430 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -80 -400 0 0 {name=l68 lab=vdd}
T {6 units for the n side} -40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=MNN l=0.5u w=7.95u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l69 lab=ngate}
C {lab_pin.sym} 180 -400 0 0 {name=l70 lab=ngate}
C {lab_pin.sym} 220 -370 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 220 -400 0 0 {name=l72 lab=vss}
T {diode, 7.95 units, the units sit at a higher vds} 260 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MPU0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -370 0 0 {name=l73 lab=up0}
C {lab_pin.sym} 480 -400 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 520 -430 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 520 -400 0 0 {name=l76 lab=vdd}
T {1 units} 560 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MNU0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l77 lab=dn0}
C {lab_pin.sym} 480 -100 0 0 {name=l78 lab=ngate}
C {lab_pin.sym} 520 -70 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l80 lab=vss}
T {1 units} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPU1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l81 lab=up1}
C {lab_pin.sym} 780 -400 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 820 -430 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 820 -400 0 0 {name=l84 lab=vdd}
T {2 units} 860 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNU1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l85 lab=dn1}
C {lab_pin.sym} 780 -100 0 0 {name=l86 lab=ngate}
C {lab_pin.sym} 820 -70 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 820 -100 0 0 {name=l88 lab=vss}
T {2 units} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MPU2 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -370 0 0 {name=l89 lab=up2}
C {lab_pin.sym} 1080 -400 0 0 {name=l90 lab=pgate}
C {lab_pin.sym} 1120 -430 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1120 -400 0 0 {name=l92 lab=vdd}
T {4 units} 1160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MNU2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l93 lab=dn2}
C {lab_pin.sym} 1080 -100 0 0 {name=l94 lab=ngate}
C {lab_pin.sym} 1120 -70 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l96 lab=vss}
T {4 units} 1160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MPU3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -370 0 0 {name=l97 lab=up3}
C {lab_pin.sym} 1380 -400 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 1420 -430 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 1420 -400 0 0 {name=l100 lab=vdd}
T {8 units} 1460 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNU3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 0 {name=l101 lab=dn3}
C {lab_pin.sym} 1380 -100 0 0 {name=l102 lab=ngate}
C {lab_pin.sym} 1420 -70 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1420 -100 0 0 {name=l104 lab=vss}
T {8 units} 1460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MPU4 l=0.5u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -370 0 0 {name=l105 lab=up4}
C {lab_pin.sym} 1680 -400 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 1720 -430 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1720 -400 0 0 {name=l108 lab=vdd}
T {16 units} 1760 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=MNU4 l=0.5u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 0 {name=l109 lab=dn4}
C {lab_pin.sym} 1680 -100 0 0 {name=l110 lab=ngate}
C {lab_pin.sym} 1720 -70 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1720 -100 0 0 {name=l112 lab=vss}
T {16 units} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MPU5 l=0.5u w=64u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l113 lab=up5}
C {lab_pin.sym} 1980 -400 0 0 {name=l114 lab=pgate}
C {lab_pin.sym} 2020 -430 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 -400 0 0 {name=l116 lab=vdd}
T {32 units} 2060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MNU5 l=0.5u w=32u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l117 lab=dn5}
C {lab_pin.sym} 1980 -100 0 0 {name=l118 lab=ngate}
C {lab_pin.sym} 2020 -70 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2020 -100 0 0 {name=l120 lab=vss}
T {32 units} 2060 -60 0 0 0.2 0.2 {}
T {steering, every unit runs all the time and goes to out only inside the window} -400 -20 0 0 0.3 0.3 {}
T {the switches are wide for a small drop, because their sources sit near out and lose vgs to the body effect} -400 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=MSPO0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 130 0 0 {name=l121 lab=out}
C {lab_pin.sym} -120 100 0 0 {name=l122 lab=up_on_b0}
C {lab_pin.sym} -80 70 0 0 {name=l123 lab=up0}
C {lab_pin.sym} -80 100 0 0 {name=l124 lab=vdd}
T {to out} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 100 0 0 {name=MSPD0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 70 130 0 0 {name=l125 lab=dump}
C {lab_pin.sym} 30 100 0 0 {name=l126 lab=up_on0}
C {lab_pin.sym} 70 70 0 0 {name=l127 lab=up0}
C {lab_pin.sym} 70 100 0 0 {name=l128 lab=vdd}
T {to dump} 110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 350 0 0 {name=MSNO0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 320 0 0 {name=l129 lab=out}
C {lab_pin.sym} -120 350 0 0 {name=l130 lab=dn_on0}
C {lab_pin.sym} -80 380 0 0 {name=l131 lab=dn0}
C {lab_pin.sym} -80 350 0 0 {name=l132 lab=vss}
T {from out} -40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 350 0 0 {name=MSND0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 320 0 0 {name=l133 lab=dump}
C {lab_pin.sym} 30 350 0 0 {name=l134 lab=dn_on_b0}
C {lab_pin.sym} 70 380 0 0 {name=l135 lab=dn0}
C {lab_pin.sym} 70 350 0 0 {name=l136 lab=vss}
T {from dump} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MSPO1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l137 lab=out}
C {lab_pin.sym} 780 100 0 0 {name=l138 lab=up_on_b1}
C {lab_pin.sym} 820 70 0 0 {name=l139 lab=up1}
C {lab_pin.sym} 820 100 0 0 {name=l140 lab=vdd}
T {to out} 860 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 100 0 0 {name=MSPD1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 130 0 0 {name=l141 lab=dump}
C {lab_pin.sym} 930 100 0 0 {name=l142 lab=up_on1}
C {lab_pin.sym} 970 70 0 0 {name=l143 lab=up1}
C {lab_pin.sym} 970 100 0 0 {name=l144 lab=vdd}
T {to dump} 1010 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 350 0 0 {name=MSNO1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l145 lab=out}
C {lab_pin.sym} 780 350 0 0 {name=l146 lab=dn_on1}
C {lab_pin.sym} 820 380 0 0 {name=l147 lab=dn1}
C {lab_pin.sym} 820 350 0 0 {name=l148 lab=vss}
T {from out} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 350 0 0 {name=MSND1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 320 0 0 {name=l149 lab=dump}
C {lab_pin.sym} 930 350 0 0 {name=l150 lab=dn_on_b1}
C {lab_pin.sym} 970 380 0 0 {name=l151 lab=dn1}
C {lab_pin.sym} 970 350 0 0 {name=l152 lab=vss}
T {from dump} 1010 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MSPO2 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l153 lab=out}
C {lab_pin.sym} 1680 100 0 0 {name=l154 lab=up_on_b2}
C {lab_pin.sym} 1720 70 0 0 {name=l155 lab=up2}
C {lab_pin.sym} 1720 100 0 0 {name=l156 lab=vdd}
T {to out} 1760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 100 0 0 {name=MSPD2 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1870 130 0 0 {name=l157 lab=dump}
C {lab_pin.sym} 1830 100 0 0 {name=l158 lab=up_on2}
C {lab_pin.sym} 1870 70 0 0 {name=l159 lab=up2}
C {lab_pin.sym} 1870 100 0 0 {name=l160 lab=vdd}
T {to dump} 1910 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=MSNO2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 320 0 0 {name=l161 lab=out}
C {lab_pin.sym} 1680 350 0 0 {name=l162 lab=dn_on2}
C {lab_pin.sym} 1720 380 0 0 {name=l163 lab=dn2}
C {lab_pin.sym} 1720 350 0 0 {name=l164 lab=vss}
T {from out} 1760 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 350 0 0 {name=MSND2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 320 0 0 {name=l165 lab=dump}
C {lab_pin.sym} 1830 350 0 0 {name=l166 lab=dn_on_b2}
C {lab_pin.sym} 1870 380 0 0 {name=l167 lab=dn2}
C {lab_pin.sym} 1870 350 0 0 {name=l168 lab=vss}
T {from dump} 1910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=MSPO3 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 130 0 0 {name=l169 lab=out}
C {lab_pin.sym} 2580 100 0 0 {name=l170 lab=up_on_b3}
C {lab_pin.sym} 2620 70 0 0 {name=l171 lab=up3}
C {lab_pin.sym} 2620 100 0 0 {name=l172 lab=vdd}
T {to out} 2660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 100 0 0 {name=MSPD3 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 130 0 0 {name=l173 lab=dump}
C {lab_pin.sym} 2730 100 0 0 {name=l174 lab=up_on3}
C {lab_pin.sym} 2770 70 0 0 {name=l175 lab=up3}
C {lab_pin.sym} 2770 100 0 0 {name=l176 lab=vdd}
T {to dump} 2810 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 350 0 0 {name=MSNO3 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 320 0 0 {name=l177 lab=out}
C {lab_pin.sym} 2580 350 0 0 {name=l178 lab=dn_on3}
C {lab_pin.sym} 2620 380 0 0 {name=l179 lab=dn3}
C {lab_pin.sym} 2620 350 0 0 {name=l180 lab=vss}
T {from out} 2660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 350 0 0 {name=MSND3 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 320 0 0 {name=l181 lab=dump}
C {lab_pin.sym} 2730 350 0 0 {name=l182 lab=dn_on_b3}
C {lab_pin.sym} 2770 380 0 0 {name=l183 lab=dn3}
C {lab_pin.sym} 2770 350 0 0 {name=l184 lab=vss}
T {from dump} 2810 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=MSPO4 l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 130 0 0 {name=l185 lab=out}
C {lab_pin.sym} 3480 100 0 0 {name=l186 lab=up_on_b4}
C {lab_pin.sym} 3520 70 0 0 {name=l187 lab=up4}
C {lab_pin.sym} 3520 100 0 0 {name=l188 lab=vdd}
T {to out} 3560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 100 0 0 {name=MSPD4 l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 130 0 0 {name=l189 lab=dump}
C {lab_pin.sym} 3630 100 0 0 {name=l190 lab=up_on4}
C {lab_pin.sym} 3670 70 0 0 {name=l191 lab=up4}
C {lab_pin.sym} 3670 100 0 0 {name=l192 lab=vdd}
T {to dump} 3710 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 350 0 0 {name=MSNO4 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 320 0 0 {name=l193 lab=out}
C {lab_pin.sym} 3480 350 0 0 {name=l194 lab=dn_on4}
C {lab_pin.sym} 3520 380 0 0 {name=l195 lab=dn4}
C {lab_pin.sym} 3520 350 0 0 {name=l196 lab=vss}
T {from out} 3560 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 350 0 0 {name=MSND4 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 320 0 0 {name=l197 lab=dump}
C {lab_pin.sym} 3630 350 0 0 {name=l198 lab=dn_on_b4}
C {lab_pin.sym} 3670 380 0 0 {name=l199 lab=dn4}
C {lab_pin.sym} 3670 350 0 0 {name=l200 lab=vss}
T {from dump} 3710 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 100 0 0 {name=MSPO5 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 130 0 0 {name=l201 lab=out}
C {lab_pin.sym} 4380 100 0 0 {name=l202 lab=up_on_b5}
C {lab_pin.sym} 4420 70 0 0 {name=l203 lab=up5}
C {lab_pin.sym} 4420 100 0 0 {name=l204 lab=vdd}
T {to out} 4460 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4550 100 0 0 {name=MSPD5 l=0.13u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4570 130 0 0 {name=l205 lab=dump}
C {lab_pin.sym} 4530 100 0 0 {name=l206 lab=up_on5}
C {lab_pin.sym} 4570 70 0 0 {name=l207 lab=up5}
C {lab_pin.sym} 4570 100 0 0 {name=l208 lab=vdd}
T {to dump} 4610 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 350 0 0 {name=MSNO5 l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 320 0 0 {name=l209 lab=out}
C {lab_pin.sym} 4380 350 0 0 {name=l210 lab=dn_on5}
C {lab_pin.sym} 4420 380 0 0 {name=l211 lab=dn5}
C {lab_pin.sym} 4420 350 0 0 {name=l212 lab=vss}
T {from out} 4460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4550 350 0 0 {name=MSND5 l=0.13u w=18u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4570 320 0 0 {name=l213 lab=dump}
C {lab_pin.sym} 4530 350 0 0 {name=l214 lab=dn_on_b5}
C {lab_pin.sym} 4570 380 0 0 {name=l215 lab=dn5}
C {lab_pin.sym} 4570 350 0 0 {name=l216 lab=vss}
T {from dump} 4610 390 0 0 0.2 0.2 {}
T {word, taken on the falling divider edge and used in the next high phase} -400 580 0 0 0.3 0.3 {}
T {the logic changes the word just after the rising edge, so it is taken half a window later and never moves inside a window} -400 620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -400 700 0 0 {name=xw0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 700 0 0 {name=l217 lab=fdiv}
C {lab_pin.sym} -360 700 0 0 {name=l218 lab=fdiv_b}
T {falling edge clock} -340 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -100 700 0 0 {name=xw1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -140 700 0 0 {name=l219 lab=fdiv_b}
C {lab_pin.sym} -60 700 0 0 {name=l220 lab=win}
T {window} -40 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 700 0 0 {name=xf0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 210 680 0 0 {name=l221 lab=fdiv_b}
C {lab_pin.sym} 210 700 0 0 {name=l222 lab=dac0}
C {lab_pin.sym} 210 720 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 390 680 0 0 {name=l224 lab=q0}
C {lab_pin.sym} 390 700 0 0 {name=l225 lab=q0_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 800 0 0 {name=xf1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 510 780 0 0 {name=l226 lab=fdiv_b}
C {lab_pin.sym} 510 800 0 0 {name=l227 lab=dac1}
C {lab_pin.sym} 510 820 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 690 780 0 0 {name=l229 lab=q1}
C {lab_pin.sym} 690 800 0 0 {name=l230 lab=q1_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 900 700 0 0 {name=xf2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 680 0 0 {name=l231 lab=fdiv_b}
C {lab_pin.sym} 810 700 0 0 {name=l232 lab=dac2}
C {lab_pin.sym} 810 720 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 990 680 0 0 {name=l234 lab=q2}
C {lab_pin.sym} 990 700 0 0 {name=l235 lab=q2_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 800 0 0 {name=xf3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 780 0 0 {name=l236 lab=fdiv_b}
C {lab_pin.sym} 1110 800 0 0 {name=l237 lab=dac3}
C {lab_pin.sym} 1110 820 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 1290 780 0 0 {name=l239 lab=q3}
C {lab_pin.sym} 1290 800 0 0 {name=l240 lab=q3_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 700 0 0 {name=xf4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 680 0 0 {name=l241 lab=fdiv_b}
C {lab_pin.sym} 1410 700 0 0 {name=l242 lab=dac4}
C {lab_pin.sym} 1410 720 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 1590 680 0 0 {name=l244 lab=q4}
C {lab_pin.sym} 1590 700 0 0 {name=l245 lab=q4_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 800 0 0 {name=xf5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1710 780 0 0 {name=l246 lab=fdiv_b}
C {lab_pin.sym} 1710 800 0 0 {name=l247 lab=dac5}
C {lab_pin.sym} 1710 820 0 0 {name=l248 lab=vdd}
C {lab_pin.sym} 1890 780 0 0 {name=l249 lab=q5}
C {lab_pin.sym} 1890 800 0 0 {name=l250 lab=q5_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 700 0 0 {name=xf6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 680 0 0 {name=l251 lab=fdiv_b}
C {lab_pin.sym} 2010 700 0 0 {name=l252 lab=dac6}
C {lab_pin.sym} 2010 720 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} 2190 680 0 0 {name=l254 lab=sign}
C {lab_pin.sym} 2190 700 0 0 {name=l255 lab=sign_b}
T {switch drivers, equal for every bit so that each bit sees the same window} -400 980 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -300 1100 0 0 {name=xpu0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -360 1060 0 0 {name=l256 lab=q0}
C {lab_pin.sym} -360 1100 0 0 {name=l257 lab=sign_b}
C {lab_pin.sym} -360 1140 0 0 {name=l258 lab=win}
C {lab_pin.sym} -240 1100 0 0 {name=l259 lab=pos_b0}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -150 1100 0 0 {name=xpa0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -190 1100 0 0 {name=l260 lab=pos_b0}
C {lab_pin.sym} -110 1100 0 0 {name=l261 lab=up_on0}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 1100 0 0 {name=xpb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1100 0 0 {name=l262 lab=up_on0}
C {lab_pin.sym} 40 1100 0 0 {name=l263 lab=up_on_b0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} -300 1300 0 0 {name=xnu0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -360 1260 0 0 {name=l264 lab=q0}
C {lab_pin.sym} -360 1300 0 0 {name=l265 lab=sign}
C {lab_pin.sym} -360 1340 0 0 {name=l266 lab=win}
C {lab_pin.sym} -240 1300 0 0 {name=l267 lab=neg_b0}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -150 1300 0 0 {name=xna0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -190 1300 0 0 {name=l268 lab=neg_b0}
C {lab_pin.sym} -110 1300 0 0 {name=l269 lab=dn_on0}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 1300 0 0 {name=xnb0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1300 0 0 {name=l270 lab=dn_on0}
C {lab_pin.sym} 40 1300 0 0 {name=l271 lab=dn_on_b0}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 1100 0 0 {name=xpu1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1060 0 0 {name=l272 lab=q1}
C {lab_pin.sym} 240 1100 0 0 {name=l273 lab=sign_b}
C {lab_pin.sym} 240 1140 0 0 {name=l274 lab=win}
C {lab_pin.sym} 360 1100 0 0 {name=l275 lab=pos_b1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 450 1100 0 0 {name=xpa1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 1100 0 0 {name=l276 lab=pos_b1}
C {lab_pin.sym} 490 1100 0 0 {name=l277 lab=up_on1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 1100 0 0 {name=xpb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 1100 0 0 {name=l278 lab=up_on1}
C {lab_pin.sym} 640 1100 0 0 {name=l279 lab=up_on_b1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 1300 0 0 {name=xnu1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 1260 0 0 {name=l280 lab=q1}
C {lab_pin.sym} 240 1300 0 0 {name=l281 lab=sign}
C {lab_pin.sym} 240 1340 0 0 {name=l282 lab=win}
C {lab_pin.sym} 360 1300 0 0 {name=l283 lab=neg_b1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 450 1300 0 0 {name=xna1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 1300 0 0 {name=l284 lab=neg_b1}
C {lab_pin.sym} 490 1300 0 0 {name=l285 lab=dn_on1}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 1300 0 0 {name=xnb1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 560 1300 0 0 {name=l286 lab=dn_on1}
C {lab_pin.sym} 640 1300 0 0 {name=l287 lab=dn_on_b1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 1100 0 0 {name=xpu2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 1060 0 0 {name=l288 lab=q2}
C {lab_pin.sym} 840 1100 0 0 {name=l289 lab=sign_b}
C {lab_pin.sym} 840 1140 0 0 {name=l290 lab=win}
C {lab_pin.sym} 960 1100 0 0 {name=l291 lab=pos_b2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1050 1100 0 0 {name=xpa2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1010 1100 0 0 {name=l292 lab=pos_b2}
C {lab_pin.sym} 1090 1100 0 0 {name=l293 lab=up_on2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 1100 0 0 {name=xpb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1100 0 0 {name=l294 lab=up_on2}
C {lab_pin.sym} 1240 1100 0 0 {name=l295 lab=up_on_b2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 900 1300 0 0 {name=xnu2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 840 1260 0 0 {name=l296 lab=q2}
C {lab_pin.sym} 840 1300 0 0 {name=l297 lab=sign}
C {lab_pin.sym} 840 1340 0 0 {name=l298 lab=win}
C {lab_pin.sym} 960 1300 0 0 {name=l299 lab=neg_b2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1050 1300 0 0 {name=xna2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1010 1300 0 0 {name=l300 lab=neg_b2}
C {lab_pin.sym} 1090 1300 0 0 {name=l301 lab=dn_on2}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 1300 0 0 {name=xnb2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 1300 0 0 {name=l302 lab=dn_on2}
C {lab_pin.sym} 1240 1300 0 0 {name=l303 lab=dn_on_b2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 1100 0 0 {name=xpu3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1060 0 0 {name=l304 lab=q3}
C {lab_pin.sym} 1440 1100 0 0 {name=l305 lab=sign_b}
C {lab_pin.sym} 1440 1140 0 0 {name=l306 lab=win}
C {lab_pin.sym} 1560 1100 0 0 {name=l307 lab=pos_b3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1650 1100 0 0 {name=xpa3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1610 1100 0 0 {name=l308 lab=pos_b3}
C {lab_pin.sym} 1690 1100 0 0 {name=l309 lab=up_on3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1800 1100 0 0 {name=xpb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 1100 0 0 {name=l310 lab=up_on3}
C {lab_pin.sym} 1840 1100 0 0 {name=l311 lab=up_on_b3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1500 1300 0 0 {name=xnu3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 1260 0 0 {name=l312 lab=q3}
C {lab_pin.sym} 1440 1300 0 0 {name=l313 lab=sign}
C {lab_pin.sym} 1440 1340 0 0 {name=l314 lab=win}
C {lab_pin.sym} 1560 1300 0 0 {name=l315 lab=neg_b3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1650 1300 0 0 {name=xna3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1610 1300 0 0 {name=l316 lab=neg_b3}
C {lab_pin.sym} 1690 1300 0 0 {name=l317 lab=dn_on3}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1800 1300 0 0 {name=xnb3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 1300 0 0 {name=l318 lab=dn_on3}
C {lab_pin.sym} 1840 1300 0 0 {name=l319 lab=dn_on_b3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2100 1100 0 0 {name=xpu4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1060 0 0 {name=l320 lab=q4}
C {lab_pin.sym} 2040 1100 0 0 {name=l321 lab=sign_b}
C {lab_pin.sym} 2040 1140 0 0 {name=l322 lab=win}
C {lab_pin.sym} 2160 1100 0 0 {name=l323 lab=pos_b4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2250 1100 0 0 {name=xpa4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2210 1100 0 0 {name=l324 lab=pos_b4}
C {lab_pin.sym} 2290 1100 0 0 {name=l325 lab=up_on4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 1100 0 0 {name=xpb4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 1100 0 0 {name=l326 lab=up_on4}
C {lab_pin.sym} 2440 1100 0 0 {name=l327 lab=up_on_b4}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2100 1300 0 0 {name=xnu4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 1260 0 0 {name=l328 lab=q4}
C {lab_pin.sym} 2040 1300 0 0 {name=l329 lab=sign}
C {lab_pin.sym} 2040 1340 0 0 {name=l330 lab=win}
C {lab_pin.sym} 2160 1300 0 0 {name=l331 lab=neg_b4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2250 1300 0 0 {name=xna4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2210 1300 0 0 {name=l332 lab=neg_b4}
C {lab_pin.sym} 2290 1300 0 0 {name=l333 lab=dn_on4}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 1300 0 0 {name=xnb4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2360 1300 0 0 {name=l334 lab=dn_on4}
C {lab_pin.sym} 2440 1300 0 0 {name=l335 lab=dn_on_b4}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2700 1100 0 0 {name=xpu5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 1060 0 0 {name=l336 lab=q5}
C {lab_pin.sym} 2640 1100 0 0 {name=l337 lab=sign_b}
C {lab_pin.sym} 2640 1140 0 0 {name=l338 lab=win}
C {lab_pin.sym} 2760 1100 0 0 {name=l339 lab=pos_b5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2850 1100 0 0 {name=xpa5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2810 1100 0 0 {name=l340 lab=pos_b5}
C {lab_pin.sym} 2890 1100 0 0 {name=l341 lab=up_on5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 1100 0 0 {name=xpb5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 1100 0 0 {name=l342 lab=up_on5}
C {lab_pin.sym} 3040 1100 0 0 {name=l343 lab=up_on_b5}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2700 1300 0 0 {name=xnu5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2640 1260 0 0 {name=l344 lab=q5}
C {lab_pin.sym} 2640 1300 0 0 {name=l345 lab=sign}
C {lab_pin.sym} 2640 1340 0 0 {name=l346 lab=win}
C {lab_pin.sym} 2760 1300 0 0 {name=l347 lab=neg_b5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2850 1300 0 0 {name=xna5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2810 1300 0 0 {name=l348 lab=neg_b5}
C {lab_pin.sym} 2890 1300 0 0 {name=l349 lab=dn_on5}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 3000 1300 0 0 {name=xnb5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2960 1300 0 0 {name=l350 lab=dn_on5}
C {lab_pin.sym} 3040 1300 0 0 {name=l351 lab=dn_on_b5}
T {dump follower} -400 1580 0 0 0.3 0.3 {}
T {dump is held at out so that a unit drain does not move when it is switched, because its charge would land on out} -400 1620 0 0 0.3 0.3 {}
T {the tails are large because the follower also takes the mismatch of the two unit arrays} -400 1660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1700 0 0 {name=MBN l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1670 0 0 {name=l352 lab=fbias}
C {lab_pin.sym} -420 1700 0 0 {name=l353 lab=iref}
C {lab_pin.sym} -380 1730 0 0 {name=l354 lab=vss}
C {lab_pin.sym} -380 1700 0 0 {name=l355 lab=vss}
T {12.5 uA} -340 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 1700 0 0 {name=MBP l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 1730 0 0 {name=l356 lab=fbias}
C {lab_pin.sym} -120 1700 0 0 {name=l357 lab=fbias}
C {lab_pin.sym} -80 1670 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} -80 1700 0 0 {name=l359 lab=vdd}
T {diode for the p tail} -40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MFNT l=2u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 0 {name=l360 lab=fn_tail}
C {lab_pin.sym} 180 1700 0 0 {name=l361 lab=iref}
C {lab_pin.sym} 220 1730 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 220 1700 0 0 {name=l363 lab=vss}
T {n tail, 100 uA} 260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MFN1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 0 {name=l364 lab=fn_load}
C {lab_pin.sym} 480 1700 0 0 {name=l365 lab=out}
C {lab_pin.sym} 520 1730 0 0 {name=l366 lab=fn_tail}
C {lab_pin.sym} 520 1700 0 0 {name=l367 lab=vss}
T {n pair} 560 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MFN2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 0 {name=l368 lab=dump}
C {lab_pin.sym} 780 1700 0 0 {name=l369 lab=dump}
C {lab_pin.sym} 820 1730 0 0 {name=l370 lab=fn_tail}
C {lab_pin.sym} 820 1700 0 0 {name=l371 lab=vss}
T {n pair} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1700 0 0 {name=MFNL1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1730 0 0 {name=l372 lab=fn_load}
C {lab_pin.sym} 1080 1700 0 0 {name=l373 lab=fn_load}
C {lab_pin.sym} 1120 1670 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 1120 1700 0 0 {name=l375 lab=vdd}
T {n pair load} 1160 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1700 0 0 {name=MFNL2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1730 0 0 {name=l376 lab=dump}
C {lab_pin.sym} 1380 1700 0 0 {name=l377 lab=fn_load}
C {lab_pin.sym} 1420 1670 0 0 {name=l378 lab=vdd}
C {lab_pin.sym} 1420 1700 0 0 {name=l379 lab=vdd}
T {n pair load} 1460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 1700 0 0 {name=MFPT l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1730 0 0 {name=l380 lab=fp_tail}
C {lab_pin.sym} 1680 1700 0 0 {name=l381 lab=fbias}
C {lab_pin.sym} 1720 1670 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 1720 1700 0 0 {name=l383 lab=vdd}
T {p tail, 100 uA} 1760 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MFP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 0 {name=l384 lab=fp_load}
C {lab_pin.sym} 1980 1700 0 0 {name=l385 lab=out}
C {lab_pin.sym} 2020 1670 0 0 {name=l386 lab=fp_tail}
C {lab_pin.sym} 2020 1700 0 0 {name=l387 lab=vdd}
T {p pair, for out near 0.25 V} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1700 0 0 {name=MFP2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1730 0 0 {name=l388 lab=dump}
C {lab_pin.sym} 2280 1700 0 0 {name=l389 lab=dump}
C {lab_pin.sym} 2320 1670 0 0 {name=l390 lab=fp_tail}
C {lab_pin.sym} 2320 1700 0 0 {name=l391 lab=vdd}
T {p pair} 2360 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1700 0 0 {name=MFPL1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1670 0 0 {name=l392 lab=fp_load}
C {lab_pin.sym} 2580 1700 0 0 {name=l393 lab=fp_load}
C {lab_pin.sym} 2620 1730 0 0 {name=l394 lab=vss}
C {lab_pin.sym} 2620 1700 0 0 {name=l395 lab=vss}
T {p pair load} 2660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1700 0 0 {name=MFPL2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1670 0 0 {name=l396 lab=dump}
C {lab_pin.sym} 2880 1700 0 0 {name=l397 lab=fp_load}
C {lab_pin.sym} 2920 1730 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 2920 1700 0 0 {name=l399 lab=vss}
T {p pair load} 2960 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1700 0 0 {name=CDUMP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1670 0 0 {name=l400 lab=dump}
C {lab_pin.sym} 3200 1730 0 0 {name=l401 lab=vss}
T {2 pF takes the window charge} 3260 1740 0 0 0.2 0.2 {}
T {wire loads} -400 1980 0 0 0.3 0.3 {}
C {capa.sym} -400 2100 0 0 {name=CWOUT m=1 value=15f}
C {lab_pin.sym} -400 2070 0 0 {name=l402 lab=out}
C {lab_pin.sym} -400 2130 0 0 {name=l403 lab=vss}
T {run to cp_out} -360 2140 0 0 0.2 0.2 {}
C {capa.sym} -100 2100 0 0 {name=CWDUMP m=1 value=15f}
C {lab_pin.sym} -100 2070 0 0 {name=l404 lab=dump}
C {lab_pin.sym} -100 2130 0 0 {name=l405 lab=vss}
T {estimated wire load} -60 2140 0 0 0.2 0.2 {}
C {capa.sym} 200 2100 0 0 {name=CWWIN m=1 value=20f}
C {lab_pin.sym} 200 2070 0 0 {name=l406 lab=win}
C {lab_pin.sym} 200 2130 0 0 {name=l407 lab=vss}
T {window to twelve gates} 240 2140 0 0 0.2 0.2 {}
C {capa.sym} 500 2100 0 0 {name=CWCLK m=1 value=10f}
C {lab_pin.sym} 500 2070 0 0 {name=l408 lab=fdiv_b}
C {lab_pin.sym} 500 2130 0 0 {name=l409 lab=vss}
T {clock to seven flops} 540 2140 0 0 0.2 0.2 {}
C {capa.sym} 800 2100 0 0 {name=CWP m=1 value=10f}
C {lab_pin.sym} 800 2070 0 0 {name=l410 lab=pgate}
C {lab_pin.sym} 800 2130 0 0 {name=l411 lab=vss}
T {estimated wire load} 840 2140 0 0 0.2 0.2 {}
C {capa.sym} 1100 2100 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 1100 2070 0 0 {name=l412 lab=ngate}
C {lab_pin.sym} 1100 2130 0 0 {name=l413 lab=vss}
T {estimated wire load} 1140 2140 0 0 0.2 0.2 {}
