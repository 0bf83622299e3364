v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=up}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=dn}
C {opin.sym} -600 -200 0 0 {name=p6 lab=pe_wide}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vss}
T {sampling delays} -1000 -1300 0 0 0.3 0.3 {}
T {each delay is a one-shot into an rppd and mim rc with a fast return, because kit delay gates spread about 2 to 1 over the corners and rc about 1.5 to 1} -1000 -1260 0 0 0.3 0.3 {}
T {ref to ref_late is about 1.4 ns (1.1 fast, 1.8 slow), so a phase error beyond about 0.65 ns is caught} -1000 -1220 0 0 0.3 0.3 {}
C {sg13g2_tiehi.sym} -1000 -975 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_ embed=true}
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
C {lab_pin.sym} -960 -975 0 1 {name=lhigh lab=high}
T {ties d high} -1000 -950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -700 -1100 0 0 {name=x14 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -790 -1120 0 0 {name=lref21 lab=ref}
C {lab_pin.sym} -790 -1100 0 0 {name=lref22 lab=high}
C {lab_pin.sym} -790 -1080 0 0 {name=lref23 lab=ref_sq_b}
C {lab_pin.sym} -610 -1120 0 1 {name=lref24 lab=ref_go}
C {lab_pin.sym} -610 -1100 0 1 {name=lref25 lab=ref_go_b}
T {holds the start, because fdiv can fall before the delay ends, and is cleared once it has fired} -780 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -1160 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -1130 0 1 {name=lref1 lab=ref_slow}
C {lab_pin.sym} -420 -1160 0 0 {name=lref2 lab=ref_go}
C {lab_pin.sym} -380 -1190 0 1 {name=lref3 lab=vdd}
C {lab_pin.sym} -380 -1160 0 1 {name=lref4 lab=vdd}
T {fast return, the node is back well before the next edge} -340 -1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -1040 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -1070 0 1 {name=lref5 lab=ref_r}
C {lab_pin.sym} -420 -1040 0 0 {name=lref6 lab=ref_go}
C {lab_pin.sym} -380 -1010 0 1 {name=lref7 lab=vss}
C {lab_pin.sym} -380 -1040 0 1 {name=lref8 lab=vss}
T {minimum width, a few kohm in series with R} -340 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -1100 0 0 {name=R1 w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -1130 0 0 {name=lref9 lab=ref_r}
C {lab_pin.sym} -150 -1070 0 0 {name=lref10 lab=ref_slow}
T {about 22 kohm, sets the delay with C} -110 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -1100 0 0 {name=C1 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -1130 0 0 {name=lref11 lab=ref_slow}
C {lab_pin.sym} 100 -1070 0 0 {name=lref12 lab=vss}
T {45 fF} 140 -1060 0 0 0.2 0.2 {}
C {capa.sym} 250 -1100 0 0 {name=CREFSLOW m=1 value=2f}
C {lab_pin.sym} 250 -1130 0 0 {name=lref13 lab=ref_slow}
C {lab_pin.sym} 250 -1070 0 0 {name=lref14 lab=vss}
T {estimated wire load} 290 -1060 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 -1100 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -1100 0 0 {name=lref15 lab=ref_slow}
C {lab_pin.sym} 490 -1100 0 0 {name=lref16 lab=ref_sq}
T {trips near mid supply} 450 -1070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 -1100 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -1100 0 0 {name=lref17 lab=ref_sq}
C {lab_pin.sym} 690 -1100 0 0 {name=lref18 lab=ref_sq_b}
T {squares the edge, clears the start flop} 650 -1070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 -1100 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 -1100 0 0 {name=lref19 lab=ref_sq_b}
C {lab_pin.sym} 890 -1100 0 0 {name=lref20 lab=ref_late}
T {drives the flop clock} 850 -1070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} -700 -850 0 0 {name=x15 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -790 -870 0 0 {name=lfb21 lab=fb}
C {lab_pin.sym} -790 -850 0 0 {name=lfb22 lab=high}
C {lab_pin.sym} -790 -830 0 0 {name=lfb23 lab=fb_sq_b}
C {lab_pin.sym} -610 -870 0 1 {name=lfb24 lab=fb_go}
C {lab_pin.sym} -610 -850 0 1 {name=lfb25 lab=fb_go_b}
T {holds the start, because fdiv can fall before the delay ends, and is cleared once it has fired} -780 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -910 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -880 0 1 {name=lfb1 lab=fb_slow}
C {lab_pin.sym} -420 -910 0 0 {name=lfb2 lab=fb_go}
C {lab_pin.sym} -380 -940 0 1 {name=lfb3 lab=vdd}
C {lab_pin.sym} -380 -910 0 1 {name=lfb4 lab=vdd}
T {fast return, the node is back well before the next edge} -340 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -790 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -820 0 1 {name=lfb5 lab=fb_r}
C {lab_pin.sym} -420 -790 0 0 {name=lfb6 lab=fb_go}
C {lab_pin.sym} -380 -760 0 1 {name=lfb7 lab=vss}
C {lab_pin.sym} -380 -790 0 1 {name=lfb8 lab=vss}
T {minimum width, a few kohm in series with R} -340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -850 0 0 {name=R2 w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 -880 0 0 {name=lfb9 lab=fb_r}
C {lab_pin.sym} -150 -820 0 0 {name=lfb10 lab=fb_slow}
T {about 22 kohm, sets the delay with C} -110 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -850 0 0 {name=C2 model=cap_cmim w=5.5u l=5.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -880 0 0 {name=lfb11 lab=fb_slow}
C {lab_pin.sym} 100 -820 0 0 {name=lfb12 lab=vss}
T {45 fF} 140 -810 0 0 0.2 0.2 {}
C {capa.sym} 250 -850 0 0 {name=CFBSLOW m=1 value=2f}
C {lab_pin.sym} 250 -880 0 0 {name=lfb13 lab=fb_slow}
C {lab_pin.sym} 250 -820 0 0 {name=lfb14 lab=vss}
T {estimated wire load} 290 -810 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 -850 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -850 0 0 {name=lfb15 lab=fb_slow}
C {lab_pin.sym} 490 -850 0 0 {name=lfb16 lab=fb_sq}
T {trips near mid supply} 450 -820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 650 -850 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -850 0 0 {name=lfb17 lab=fb_sq}
C {lab_pin.sym} 690 -850 0 0 {name=lfb18 lab=fb_sq_b}
T {squares the edge, clears the start flop} 650 -820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 850 -850 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 810 -850 0 0 {name=lfb19 lab=fb_sq_b}
C {lab_pin.sym} 890 -850 0 0 {name=lfb20 lab=fb_late}
T {drives the flop clock} 850 -820 0 0 0.2 0.2 {}
T {window flops} 400 -520 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -400 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -420 0 0 {name=l13 lab=ref_late}
C {lab_pin.sym} 410 -400 0 0 {name=l14 lab=up}
C {lab_pin.sym} 410 -380 0 0 {name=l15 lab=en}
C {lab_pin.sym} 590 -420 0 0 {name=l16 lab=up_wide}
C {lab_pin.sym} 590 -400 0 0 {name=l17 lab=up_wide_b}
T {up still high} 560 -360 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -250 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 410 -270 0 0 {name=l18 lab=fb_late}
C {lab_pin.sym} 410 -250 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 410 -230 0 0 {name=l20 lab=en}
C {lab_pin.sym} 590 -270 0 0 {name=l21 lab=dn_wide}
C {lab_pin.sym} 590 -250 0 0 {name=l22 lab=dn_wide_b}
T {dn still high} 560 -210 0 0 0.2 0.2 {}
T {output on the falling reference edge} 300 -120 0 0 0.3 0.3 {}
T {the divider flop can change close to a rising reference edge when fb leads, so the flag is retimed half a cycle away and then holds for a whole reference cycle} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 400 0 0 0 {name=x9 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 -20 0 0 {name=l23 lab=up_wide}
C {lab_pin.sym} 340 20 0 0 {name=l24 lab=dn_wide}
C {lab_pin.sym} 460 0 0 0 {name=l25 lab=wide}
T {either side} 460 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 150 0 0 {name=x10 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 360 150 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 440 150 0 0 {name=l27 lab=ref_b}
T {falling edge clock} 400 180 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 0 0 0 {name=x11 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 610 -20 0 0 {name=l28 lab=ref_b}
C {lab_pin.sym} 610 0 0 0 {name=l29 lab=wide}
C {lab_pin.sym} 610 20 0 0 {name=l30 lab=en}
C {lab_pin.sym} 790 -20 0 0 {name=l31 lab=pe_wide}
C {lab_pin.sym} 790 0 0 0 {name=l32 lab=pe_wide_b}
T {retimed flag} 760 40 0 0 0.2 0.2 {}
T {wire loads} 1000 -520 0 0 0.3 0.3 {}
C {capa.sym} 1000 -400 0 0 {name=CREF m=1 value=4f}
C {lab_pin.sym} 1000 -430 0 0 {name=l33 lab=ref_late}
C {lab_pin.sym} 1000 -370 0 0 {name=l34 lab=vss}
T {estimated wire load} 1040 -360 0 0 0.2 0.2 {}
C {capa.sym} 1200 -400 0 0 {name=CFB m=1 value=4f}
C {lab_pin.sym} 1200 -430 0 0 {name=l35 lab=fb_late}
C {lab_pin.sym} 1200 -370 0 0 {name=l36 lab=vss}
T {estimated wire load} 1240 -360 0 0 0.2 0.2 {}
C {capa.sym} 1000 -250 0 0 {name=CUP m=1 value=6f}
C {lab_pin.sym} 1000 -280 0 0 {name=l37 lab=up}
C {lab_pin.sym} 1000 -220 0 0 {name=l38 lab=vss}
T {run from the pfd outputs} 1040 -210 0 0 0.2 0.2 {}
C {capa.sym} 1200 -250 0 0 {name=CDN m=1 value=6f}
C {lab_pin.sym} 1200 -280 0 0 {name=l39 lab=dn}
C {lab_pin.sym} 1200 -220 0 0 {name=l40 lab=vss}
T {run from the pfd outputs} 1240 -210 0 0 0.2 0.2 {}
C {capa.sym} 1000 -100 0 0 {name=CPE m=1 value=10f}
C {lab_pin.sym} 1000 -130 0 0 {name=l41 lab=pe_wide}
C {lab_pin.sym} 1000 -70 0 0 {name=l42 lab=vss}
T {route to the logic} 1040 -60 0 0 0.2 0.2 {}
