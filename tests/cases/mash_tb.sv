`timescale 1ns / 1ps

module mash_tb;
    logic clk = 1'b0, rst_n = 1'b1;
    logic [28:0] chan_word;
    logic [3:0] modulus_bits;
    logic signed [6:0] residue;
    integer cycles, index;

    kasdeg_mash dut (.clk, .rst_n, .enable(1'b1), .chan_word, .modulus_bits, .residue);

    always #3.6 clk = ~clk;

    initial begin
        if (!$value$plusargs("chan_word=%d", chan_word) || !$value$plusargs("cycles=%d", cycles)) $fatal(1);
        #0.5 rst_n = 1'b0;
        #0.5 $display("%0d %0d", modulus_bits, residue);
        #9 rst_n = 1'b1;
        for (index = 0; index < cycles; index = index + 1) begin
            @(posedge clk);
            #1 $display("%0d %0d", modulus_bits, residue);
        end
        $finish;
    end
endmodule
