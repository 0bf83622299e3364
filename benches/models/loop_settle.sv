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
    logic        last = 1'b0;
    logic        tick = 1'b0;
    real         window;
    integer      edges;

    initial begin
        if (!$value$plusargs("chan_word=%d", chan_word) || !$value$plusargs("window_ns=%f", window)) begin
            $display("loop_settle: +chan_word and +window_ns are needed");
            $fatal(1);
        end
        edges = $fopen("vco_edges.txt", "w");
    end

    // The oscillator model runs at half frequency, so each of its edges, rising or falling, is one
    // period of the modelled oscillator. A zero-width pulse on tick clocks the divider once an edge.
    always @(vco) begin
        if ((last === 1'b0 && vco === 1'b1) || (last === 1'b1 && vco === 1'b0)) begin
            if ($realtime >= window) $fdisplay(edges, "%.6f", $realtime);
            tick = 1'b1;
            tick <= 1'b0;
        end
        last = vco;
    end

    kasdeg_divider_model divider (.clk(tick), .div_rst, .modulus_bits, .fdiv);

    kasdeg_mash mash (
        .clk(fdiv), .rst_n, .enable(1'b1), .chan_word, .modulus_bits, .residue
    );

endmodule
