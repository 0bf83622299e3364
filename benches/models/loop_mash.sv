`timescale 1ns / 1ps

module loop_mash (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] modulus_bits,
    output logic [6:0] residue
);

    logic [28:0] chan_word;

    initial
        if (!$value$plusargs("chan_word=%d", chan_word)) begin
            $display("loop_mash: no +chan_word given");
            $fatal(1);
        end

    kasdeg_mash mash (
        .clk, .rst_n, .enable(1'b1), .chan_word, .modulus_bits, .residue
    );

endmodule
