v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -600 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -800 -560 0 0 {name=p2 lab=iref}
C {opin.sym} -800 -520 0 0 {name=p3 lab=vc_lo}
C {opin.sym} -800 -480 0 0 {name=p4 lab=vc_hi}
C {iopin.sym} -800 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -800 -400 0 0 {name=p6 lab=vss}
T {input filter} -400 -720 0 0 0.3 0.3 {}
T {the ripple at the reference rate is filtered off before the comparators, about 120 ns, because the hysteresis takes about 10 ns to settle on the threshold ladders} -400 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -400 -560 0 0 {name=RIN w=0.5u l=110u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -590 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} -400 -530 0 0 {name=l2 lab=vfilt}
T {300 k, rhigh for its sheet} -340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -560 0 0 {name=CIN model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -590 0 0 {name=l3 lab=vfilt}
C {lab_pin.sym} -100 -530 0 0 {name=l4 lab=vss}
T {384 fF} -40 -520 0 0 0.2 0.2 {}
C {capa.sym} 200 -560 0 0 {name=CWIN m=1 value=5f}
C {lab_pin.sym} 200 -590 0 0 {name=l5 lab=vfilt}
C {lab_pin.sym} 200 -530 0 0 {name=l6 lab=vss}
T {estimated wire load} 240 -520 0 0 0.2 0.2 {}
T {threshold currents from the pump reference} -400 -420 0 0 0.3 0.3 {}
T {each threshold is a copy of the rppd-referenced pump current into rppd, so it keeps the reference voltage and not vdd. The copy is cascoded because a bare copy has its drain 0.35 V above the diode and carries up to 10% more at fast. The pump reference times rppd still sits about 2.5% higher at slow and fast than at typ, so the ladders are centred between the corners.} -400 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -260 0 0 {name=MNREF l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -290 0 0 {name=l7 lab=ref_cas}
C {lab_pin.sym} -420 -260 0 0 {name=l8 lab=iref}
C {lab_pin.sym} -380 -230 0 0 {name=l9 lab=vss}
C {lab_pin.sym} -380 -260 0 0 {name=l10 lab=vss}
T {one finger of the pump diode, 25 uA} -340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -260 0 0 {name=MPD l=2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l11 lab=pgate}
C {lab_pin.sym} -120 -260 0 0 {name=l12 lab=pgate}
C {lab_pin.sym} -80 -290 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -80 -260 0 0 {name=l14 lab=vdd}
T {diode, weak inversion for low vsd on the copies, 25 uA at the density of the 10 um copies} -40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -260 0 0 {name=MPLO l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l15 lab=ref_lo}
C {lab_pin.sym} 180 -260 0 0 {name=l16 lab=pgate}
C {lab_pin.sym} 220 -290 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 220 -260 0 0 {name=l18 lab=vdd}
T {12.5 uA into the low ladder} 260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -260 0 0 {name=MPHI l=2u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l19 lab=ref_hi}
C {lab_pin.sym} 480 -260 0 0 {name=l20 lab=pgate}
C {lab_pin.sym} 520 -290 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 -260 0 0 {name=l22 lab=vdd}
T {12.5 uA, wide for 0.19 V of vsd at 1.14 V} 560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -260 0 0 {name=RLO w=1u l=75.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -290 0 0 {name=l23 lab=ref_lo}
C {lab_pin.sym} 800 -230 0 0 {name=l24 lab=vss}
T {19.5 k, sets at 0.245 V at typ and 0.255 V at fast} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -260 0 0 {name=RHI w=1u l=287u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -290 0 0 {name=l25 lab=ref_hi}
C {lab_pin.sym} 1100 -230 0 0 {name=l26 lab=vss}
T {74 k, sets at 0.938 V at typ and 0.964 V at fast} 1160 -220 0 0 0.2 0.2 {}
C {capa.sym} 1400 -260 0 0 {name=CWLO m=1 value=3f}
C {lab_pin.sym} 1400 -290 0 0 {name=l27 lab=ref_lo}
C {lab_pin.sym} 1400 -230 0 0 {name=l28 lab=vss}
T {estimated wire load} 1440 -220 0 0 0.2 0.2 {}
C {capa.sym} 1700 -260 0 0 {name=CWHI m=1 value=3f}
C {lab_pin.sym} 1700 -290 0 0 {name=l29 lab=ref_hi}
C {lab_pin.sym} 1700 -230 0 0 {name=l30 lab=vss}
T {estimated wire load} 1740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -260 0 0 {name=MNCAS l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -290 0 0 {name=l113 lab=pgate}
C {lab_pin.sym} 1980 -260 0 0 {name=l114 lab=vcas}
C {lab_pin.sym} 2020 -230 0 0 {name=l115 lab=ref_cas}
C {lab_pin.sym} 2020 -260 0 0 {name=l116 lab=vss}
T {cascode, wide and short for headroom at slow} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -260 0 0 {name=MPCB l=2u w=50u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 0 {name=l117 lab=vcas}
C {lab_pin.sym} 2280 -260 0 0 {name=l118 lab=pgate}
C {lab_pin.sym} 2320 -290 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2320 -260 0 0 {name=l120 lab=vdd}
T {6.25 uA cascode bias} 2360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -260 0 0 {name=MNCB l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -290 0 0 {name=l121 lab=vcas}
C {lab_pin.sym} 2580 -260 0 0 {name=l122 lab=vcas}
C {lab_pin.sym} 2620 -230 0 0 {name=l123 lab=cas_src}
C {lab_pin.sym} 2620 -260 0 0 {name=l124 lab=vss}
T {density of the cascode, so the two sources sit together} 2660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -260 0 0 {name=MNCA l=2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -290 0 0 {name=l125 lab=cas_src}
C {lab_pin.sym} 2880 -260 0 0 {name=l126 lab=cas_src}
C {lab_pin.sym} 2920 -230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2920 -260 0 0 {name=l128 lab=vss}
T {density of the pump diode, so ref_cas sits near iref} 2960 -220 0 0 0.2 0.2 {}
T {hysteresis} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MPHL l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 30 0 0 {name=l31 lab=hyst_lo}
C {lab_pin.sym} -420 0 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} -380 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l34 lab=vdd}
T {about 0.5 uA, 20 to 25 mV up while vc_lo is set} -340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=MSHL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 30 0 0 {name=l35 lab=ref_lo}
C {lab_pin.sym} -120 0 0 0 {name=l36 lab=vc_lo_b}
C {lab_pin.sym} -80 -30 0 0 {name=l37 lab=hyst_lo}
C {lab_pin.sym} -80 0 0 0 {name=l38 lab=vdd}
T {switch} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPHH l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l39 lab=hyst_hi}
C {lab_pin.sym} 180 0 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 220 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l42 lab=vdd}
T {about 0.13 uA, about 20 mV down once vc_hi is set} 260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MSHH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l43 lab=ref_hi}
C {lab_pin.sym} 480 0 0 0 {name=l44 lab=vc_hi}
C {lab_pin.sym} 520 -30 0 0 {name=l45 lab=hyst_hi}
C {lab_pin.sym} 520 0 0 0 {name=l46 lab=vdd}
T {switch, on while vc_hi is clear} 560 40 0 0 0.2 0.2 {}
T {low comparator, p pair for the 0.25 V input} -400 180 0 0 0.3 0.3 {}
T {a second stage drives the inverter, because the first stage output cannot swing past its tail} -400 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MPTL l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 330 0 0 {name=l47 lab=tail_lo}
C {lab_pin.sym} -420 300 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} -380 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -380 300 0 0 {name=l50 lab=vdd}
T {tail, 5 uA} -340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MPL1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 330 0 0 {name=l51 lab=lo_d}
C {lab_pin.sym} -120 300 0 0 {name=l52 lab=vfilt}
C {lab_pin.sym} -80 270 0 0 {name=l53 lab=tail_lo}
C {lab_pin.sym} -80 300 0 0 {name=l54 lab=vdd}
T {input pair} -40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPL2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l55 lab=lo_out}
C {lab_pin.sym} 180 300 0 0 {name=l56 lab=ref_lo}
C {lab_pin.sym} 220 270 0 0 {name=l57 lab=tail_lo}
C {lab_pin.sym} 220 300 0 0 {name=l58 lab=vdd}
T {input pair} 260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MNL1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l59 lab=lo_d}
C {lab_pin.sym} 480 300 0 0 {name=l60 lab=lo_d}
C {lab_pin.sym} 520 330 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l62 lab=vss}
T {mirror load} 560 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNL2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=lo_out}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=lo_d}
C {lab_pin.sym} 820 330 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=vss}
T {mirror load} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MNL3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l67 lab=lo_gain}
C {lab_pin.sym} 1080 300 0 0 {name=l68 lab=lo_out}
C {lab_pin.sym} 1120 330 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1120 300 0 0 {name=l70 lab=vss}
T {second stage, twice the load} 1160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPL3 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l71 lab=lo_gain}
C {lab_pin.sym} 1380 300 0 0 {name=l72 lab=pgate}
C {lab_pin.sym} 1420 270 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l74 lab=vdd}
T {matches the tail, no systematic offset} 1460 340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 300 0 0 {name=l75 lab=lo_gain}
C {lab_pin.sym} 1740 300 0 0 {name=l76 lab=vc_lo_b}
T {hysteresis drive} 1760 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1900 300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 300 0 0 {name=l77 lab=vc_lo_b}
C {lab_pin.sym} 1940 300 0 0 {name=l78 lab=vc_lo}
T {high when vctrl is below} 1960 350 0 0 0.2 0.2 {}
T {high comparator, n pair for the 0.95 V input} -400 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 600 0 0 {name=MNTH l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 570 0 0 {name=l79 lab=tail_hi}
C {lab_pin.sym} -420 600 0 0 {name=l80 lab=iref}
C {lab_pin.sym} -380 630 0 0 {name=l81 lab=vss}
C {lab_pin.sym} -380 600 0 0 {name=l82 lab=vss}
T {tail, about 5 uA} -340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=MNH1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 0 {name=l83 lab=hi_d}
C {lab_pin.sym} -120 600 0 0 {name=l84 lab=vfilt}
C {lab_pin.sym} -80 630 0 0 {name=l85 lab=tail_hi}
C {lab_pin.sym} -80 600 0 0 {name=l86 lab=vss}
T {input pair} -40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNH2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l87 lab=hi_out}
C {lab_pin.sym} 180 600 0 0 {name=l88 lab=ref_hi}
C {lab_pin.sym} 220 630 0 0 {name=l89 lab=tail_hi}
C {lab_pin.sym} 220 600 0 0 {name=l90 lab=vss}
T {input pair} 260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MPH1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l91 lab=hi_d}
C {lab_pin.sym} 480 600 0 0 {name=l92 lab=hi_d}
C {lab_pin.sym} 520 570 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l94 lab=vdd}
T {mirror load} 560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPH2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l95 lab=hi_out}
C {lab_pin.sym} 780 600 0 0 {name=l96 lab=hi_d}
C {lab_pin.sym} 820 570 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l98 lab=vdd}
T {mirror load} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=MPH3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l99 lab=hi_gain}
C {lab_pin.sym} 1080 600 0 0 {name=l100 lab=hi_out}
C {lab_pin.sym} 1120 570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1120 600 0 0 {name=l102 lab=vdd}
T {second stage, twice the load} 1160 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNH3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l103 lab=hi_gain}
C {lab_pin.sym} 1380 600 0 0 {name=l104 lab=iref}
C {lab_pin.sym} 1420 630 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l106 lab=vss}
T {matches the tail, no systematic offset} 1460 640 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1700 600 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1660 600 0 0 {name=l107 lab=hi_gain}
C {lab_pin.sym} 1740 600 0 0 {name=l108 lab=vc_hi}
T {high when vctrl is above} 1760 650 0 0 0.2 0.2 {}
T {output wire loads} -400 780 0 0 0.3 0.3 {}
C {capa.sym} -400 900 0 0 {name=CWVL m=1 value=10f}
C {lab_pin.sym} -400 870 0 0 {name=l109 lab=vc_lo}
C {lab_pin.sym} -400 930 0 0 {name=l110 lab=vss}
T {route to the logic} -360 940 0 0 0.2 0.2 {}
C {capa.sym} -100 900 0 0 {name=CWVH m=1 value=10f}
C {lab_pin.sym} -100 870 0 0 {name=l111 lab=vc_hi}
C {lab_pin.sym} -100 930 0 0 {name=l112 lab=vss}
T {route to the logic} -60 940 0 0 0.2 0.2 {}
C {capa.sym} 3200 -260 0 0 {name=CWCAS m=1 value=2f}
C {lab_pin.sym} 3200 -290 0 0 {name=l140 lab=ref_cas}
C {lab_pin.sym} 3200 -230 0 0 {name=l141 lab=vss}
T {estimated wire load} 3240 -220 0 0 0.2 0.2 {}
C {capa.sym} 3500 -260 0 0 {name=CWVCAS m=1 value=2f}
C {lab_pin.sym} 3500 -290 0 0 {name=l142 lab=vcas}
C {lab_pin.sym} 3500 -230 0 0 {name=l143 lab=vss}
T {estimated wire load} 3540 -220 0 0 0.2 0.2 {}
C {capa.sym} 3800 -260 0 0 {name=CWCSRC m=1 value=2f}
C {lab_pin.sym} 3800 -290 0 0 {name=l144 lab=cas_src}
C {lab_pin.sym} 3800 -230 0 0 {name=l145 lab=vss}
T {estimated wire load} 3840 -220 0 0 0.2 0.2 {}
