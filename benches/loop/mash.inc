* modulator, clocked by fdiv, driving the modulus bits through kit buffers
vmrst mash_rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0 {trel} 0 {trel+60p} {vdd})
amash_in [fdiv mash_rst_src] [fdiv_d mash_rst_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
amash [fdiv_d mash_rst_d] [m3 m2 m1 m0 r6 r5 r4 r3 r2 r1 r0] mash
amash_out [m3 m2 m1 m0] [p3_d p2_d p1_d p0_d] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
xp3 p3 p3_d vddb 0 sg13g2_buf_1
xp2 p2 p2_d vddb 0 sg13g2_buf_1
xp1 p1 p1_d vddb 0 sg13g2_buf_1
xp0 p0 p0_d vddb 0 sg13g2_buf_1

.model mash d_cosim simulation="ivlng" sim_args=["rtl/loop_mash.vvp" "+chan_word=473117491"]
