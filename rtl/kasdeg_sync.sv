`timescale 1ns / 1ps

module kasdeg_sync #(
    parameter int WIDTH = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] first;

    generate
        if (FALLING) begin : on_fall
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) {q, first} <= '0;
                else        {q, first} <= {first, d};
        end else begin : on_rise
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) {q, first} <= '0;
                else        {q, first} <= {first, d};
        end
    endgenerate

endmodule
