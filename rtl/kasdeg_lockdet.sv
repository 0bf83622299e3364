`timescale 1ns / 1ps

module kasdeg_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       restart,
    input  logic       blanked,
    input  logic       pe_wide,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic [9:0] edge_difference,
    output logic       lock_ok,
    output logic       lol_event
);

    localparam int LOCK_CYCLES       = 256;
    localparam int COMPARATOR_CYCLES = 128;
    localparam int WIDE_OF_16        = 8;

    logic [8:0]  clear_run;
    logic [7:0]  tripped;
    logic [15:0] history;
    logic [4:0]  wide_count;
    logic [9:0]  offset, relative;
    logic        rebased, difference_zero, difference_large;

    // a divider released a reference cycle late pairs its edges one reference edge late, so a
    // difference of one after 256 clean cycles is taken once as the count's baseline
    assign relative         = edge_difference - offset;
    assign difference_zero  = relative == 10'd0;
    assign difference_large = !difference_zero && relative != 10'd1 && relative != 10'h3ff;

    assign lock_ok   = active && clear_run == 9'(LOCK_CYCLES) && difference_zero;
    assign lol_event = active && (difference_large || (!blanked && (wide_count >= 5'(WIDE_OF_16)
                                  || tripped == 8'(COMPARATOR_CYCLES))));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clear_run  <= '0;
            tripped    <= '0;
            history    <= '0;
            wide_count <= '0;
            offset     <= '0;
            rebased    <= 1'b0;
        end else if (!active) begin
            clear_run  <= '0;
            tripped    <= '0;
            history    <= '0;
            wide_count <= '0;
            offset     <= '0;
            rebased    <= 1'b0;
        end else begin
            if (clear_run == 9'(LOCK_CYCLES) && !difference_zero && !rebased) begin
                offset  <= edge_difference;
                rebased <= 1'b1;
            end

            if (pe_wide || restart)                clear_run <= '0;
            else if (clear_run != 9'(LOCK_CYCLES)) clear_run <= clear_run + 9'd1;

            if (!(vc_lo || vc_hi))                     tripped <= '0;
            else if (tripped != 8'(COMPARATOR_CYCLES)) tripped <= tripped + 8'd1;

            // wide cycles among the last 16
            history    <= {history[14:0], pe_wide};
            wide_count <= wide_count + 5'(pe_wide) - 5'(history[15]);
        end

endmodule
