`timescale 1ns / 1fs

// behavioural divider and the modulator in one co-simulation, with the oscillator's edges logged
module loop_settle (
    input  logic vco,
    input  logic div_rst,
    input  logic rst_n,
    output logic fdiv
);

    logic [28:0] chan_word;
    logic [3:0]  modulus_bits;
    logic [6:0]  residue;
    real         window;
    integer      edges;

    initial begin
        if (!$value$plusargs("chan_word=%d", chan_word) || !$value$plusargs("window_ns=%f", window)) begin
            $display("loop_settle: +chan_word and +window_ns are needed");
            $fatal(1);
        end
        edges = $fopen("vco_edges.txt", "w");
    end

    always @(posedge vco)
        if ($realtime >= window) $fdisplay(edges, "%.6f", $realtime);

    kasdeg_divider_model divider (.clk(vco), .div_rst, .modulus_bits, .fdiv);

    kasdeg_mash mash (
        .clk(fdiv), .rst_n, .enable(1'b1), .chan_word, .modulus_bits, .residue
    );

endmodule
