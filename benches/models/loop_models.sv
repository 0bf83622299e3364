`timescale 1ns / 1ps

// one Icarus instance a simulation, so the behavioural divider and the modulator share it
module loop_models (
    input  logic       clk,
    input  logic       div_rst,
    input  logic       rst_n,
    output logic       fdiv,
    output logic [3:0] modulus_bits
);

    logic [28:0] chan_word;
    logic [6:0]  residue;

    initial
        if (!$value$plusargs("chan_word=%d", chan_word)) begin
            $display("loop_models: no +chan_word given");
            $fatal(1);
        end

    kasdeg_divider_model divider (.clk, .div_rst, .modulus_bits, .fdiv);

    kasdeg_mash mash (
        .clk(fdiv), .rst_n, .enable(1'b1), .chan_word, .modulus_bits, .residue
    );

endmodule
