`timescale 1ns / 1fs

module loop_settle_tb;
    logic vco = 1'b0, div_rst = 1'b1, rst_n = 1'b1;
    logic fdiv;
    real period;
    integer divided;

    loop_settle dut (.vco, .div_rst, .rst_n, .fdiv);

    initial begin
        #0.1;
        forever #(period / 2) vco = ~vco;
    end

    // fdiv is logged just after its edge, as the analog divider output crosses after the oscillator's
    always @(posedge fdiv) $fdisplay(divided, "%.6f", $realtime + 0.001);

    initial begin
        if (!$value$plusargs("period_ns=%f", period)) $fatal(1);
        divided = $fopen("fdiv_edges.txt", "w");
        #0.5 rst_n = 1'b0;
        #4.5 div_rst = 1'b0;
        rst_n = 1'b1;
        #400 $fclose(divided);
        $finish;
    end
endmodule
