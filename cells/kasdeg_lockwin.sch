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
T {sampling delays} -400 -520 0 0 0.3 0.3 {}
T {each chain puts the sampling edge 0.9 ns after the pfd output rises, so a pulse wider than 0.9 ns is caught} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -400 0 0 {name=l1 lab=ref}
C {lab_pin.sym} -360 -400 0 0 {name=l2 lab=ref_d1}
T {about 0.37 ns} -400 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 -400 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -400 0 0 {name=l3 lab=ref_d1}
C {lab_pin.sym} -160 -400 0 0 {name=l4 lab=ref_d2}
T {about 0.37 ns} -200 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 -400 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -400 0 0 {name=l5 lab=ref_d2}
C {lab_pin.sym} 40 -400 0 0 {name=l6 lab=ref_d3}
T {about 0.37 ns} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -400 -250 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -440 -250 0 0 {name=l7 lab=fb}
C {lab_pin.sym} -360 -250 0 0 {name=l8 lab=fb_d1}
T {about 0.37 ns} -400 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -200 -250 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -240 -250 0 0 {name=l9 lab=fb_d1}
C {lab_pin.sym} -160 -250 0 0 {name=l10 lab=fb_d2}
T {about 0.37 ns} -200 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 -250 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 -250 0 0 {name=l11 lab=fb_d2}
C {lab_pin.sym} 40 -250 0 0 {name=l12 lab=fb_d3}
T {about 0.37 ns} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 -400 0 0 {name=x12 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -400 0 0 {name=l43 lab=ref_d3}
C {lab_pin.sym} 240 -400 0 0 {name=l44 lab=ref_late}
T {about 0.37 ns} 200 -370 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 200 -250 0 0 {name=x13 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 160 -250 0 0 {name=l45 lab=fb_d3}
C {lab_pin.sym} 240 -250 0 0 {name=l46 lab=fb_late}
T {about 0.37 ns} 200 -220 0 0 0.2 0.2 {}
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
