`timescale 1ns / 1ps

module kasdeg_divider_model (
    input  logic       clk,
    input  logic       div_rst,
    input  logic [3:0] modulus_bits,
    output logic       fdiv
);

    logic [4:0] count, modulus;
    integer     first_edges = 0;

    // release_edges.txt, where a bench gives one, sets the oscillator edges from the release of
    // div_rst to the first output edge, as measured on the transistor divider
    initial begin
        integer file;
        file = $fopen("release_edges.txt", "r");
        if (file) begin
            if ($fscanf(file, "%d", first_edges) != 1 || first_edges < 2 || first_edges > 31) begin
                $display("kasdeg_divider_model: release_edges.txt holds no edge count from 2 to 31");
                $fatal(1);
            end
            $fclose(file);
            $display("kasdeg_divider_model: first edge %0d oscillator edges after release", first_edges);
        end
    end

    // the modulus is taken at the start of each division cycle, so a new value waits one cycle
    always_ff @(posedge clk or posedge div_rst)
        if (div_rst) begin
            count   <= first_edges ? {1'b1, modulus_bits} - first_edges[4:0] : 5'd0;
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
