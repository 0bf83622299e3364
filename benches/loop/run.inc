* next stage on the output
cout_p clk_out_p 0 150f
cout_n clk_out_n 0 150f

.csparam tstop={tstop}
