`timescale 1ns / 1ps

module kasdeg_divider_model (
    input  logic       clk,
    input  logic       div_rst,
    input  logic [3:0] modulus_bits,
    output logic       fdiv
);

    logic [4:0] count, modulus;

    // the modulus is taken at the start of each division cycle, so a new value waits one cycle
    always_ff @(posedge clk or posedge div_rst)
        if (div_rst) begin
            count   <= 5'd0;
            modulus <= {1'b1, modulus_bits};
            fdiv    <= 1'b0;
        end else if (count == modulus - 5'd1) begin
            count   <= 5'd0;
            modulus <= {1'b1, modulus_bits};
            fdiv    <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd3) fdiv <= 1'b0;
        end

endmodule
