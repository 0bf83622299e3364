`timescale 1ns / 1ps

module kasdeg_mash (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [28:0]       chan_word,
    output logic [3:0]        modulus_bits,
    output logic signed [6:0] residue
);

    logic [4:0]  integer_part;
    logic [23:0] fraction;
    logic [23:0] acc1, acc2;
    logic        carry1, carry1_late, carry2, carry2_late;
    logic [5:0]  phase_code, phase_code_late;
    logic signed [2:0] step, step_held;

    assign integer_part = chan_word[28:24];
    assign fraction     = enable ? chan_word[23:0] : 24'd0;

    // first stage
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {carry1, acc1} <= '0;
        else        {carry1, acc1} <= {1'b0, acc1} + {1'b0, fraction};

    // second stage adds the registered first-stage residue, so the first carry waits a cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {carry2, acc2} <= '0;
            carry1_late    <= 1'b0;
            carry2_late    <= 1'b0;
        end else begin
            {carry2, acc2} <= {1'b0, acc2} + {1'b0, acc1};
            carry1_late    <= carry1;
            carry2_late    <= carry2;
        end

    assign step = $signed({2'b00, carry1_late}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_late});

    // modulus and residue
    // the step is registered rather than the modulus, so reset presents the integer part and the
    // divider can be loaded with it before the loop closes
    assign phase_code = acc2[23:18];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step_held       <= '0;
            residue         <= '0;
            phase_code_late <= '0;
        end else begin
            step_held       <= step;
            phase_code_late <= phase_code;
            residue         <= $signed({1'b0, phase_code_late}) - $signed({1'b0, phase_code});
        end

    assign modulus_bits = 4'(integer_part - 5'd16 + 5'($signed(step_held)));

endmodule
