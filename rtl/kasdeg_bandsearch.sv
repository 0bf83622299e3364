`timescale 1ns / 1ps

module kasdeg_bandsearch (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [12:0] target,
    input  logic [5:0]  latency,
    input  logic [6:0]  reach,
    input  logic [7:0]  hop_window,
    input  logic [9:0]  div_count,

    output logic [3:0]  band,
    output logic        window_run,
    output logic        count_clear,
    output logic        done,
    output logic        fail,

    // hop rule, judged against the stored counts
    input  logic        judge,
    input  logic [3:0]  judge_band,
    output logic        judge_valid,
    output logic        judge_within,
    output logic        judge_above
);

    localparam int SETTLE_CYCLES = 4;
    localparam int SYNC_CYCLES   = 3;

    // Frequencies are in units of 2^16 channel-word steps (0.488 MHz), 1/16 of a count in a
    // 256-cycle window. A 64-cycle count is compared with target / 4 less 7, which is the
    // target less 31 units (15.1 MHz) rounded up to the coarser window's step, so its
    // centring constant is -1 in place of -8.

    typedef enum logic [2:0] {IDLE, SETTLE, RUN, SYNC, DECIDE} phase_t;

    phase_t      phase;
    logic [2:0]  step;
    logic [7:0]  timer;
    logic [3:0]  code, base;
    logic [9:0]  counts [3];
    logic [2:0]  counted;
    logic [3:0]  best_band;
    logic [8:0]  best_error;
    logic        have_best;

    logic        short_window;
    logic [3:0]  neighbour;
    logic [1:0]  slot, judge_slot;
    logic [4:0]  relative;
    logic [9:0]  selected_count;
    logic [12:0] goal;
    logic        coarse;
    logic signed [15:0] frequency, delta;
    logic        near;
    logic [8:0]  error;
    logic        faster, oscillator_dead, better;
    logic [3:0]  next_code, final_band;
    logic [8:0]  final_error;
    logic [2:0]  next_step;

    assign short_window = step < 3'd4;
    assign slot         = 2'(step - 3'd4);

    // band of the current step
    assign neighbour = code + 4'(slot) - 4'd1;

    always_comb
        if (phase == IDLE)
            band = best_band;
        else if (short_window)
            band = code | (4'b1000 >> step);
        else
            band = neighbour;

    // stored count of the judged band
    assign relative    = {1'b0, judge_band} - {1'b0, base} + 5'd1;
    assign judge_slot  = relative[1:0];
    assign judge_valid = relative < 5'd3 && counted[judge_slot];

    // frequency estimate, corrected for the restart latency and centred on half a count
    // a band outside the three counted ones can give slot 3, which reads as a zero count
    assign selected_count = !judge ? div_count : judge_slot == 2'd3 ? '0 : counts[judge_slot];
    assign coarse         = !judge && short_window;
    assign goal           = coarse ? target >> 2 : target;
    assign frequency      = $signed({2'b00, selected_count, 4'b0000}) + $signed({10'd0, latency})
                            - (coarse ? 16'sd1 : 16'sd8);
    assign delta          = frequency - $signed({3'b000, goal});
    assign near           = delta[15:9] == 7'h00 || (delta[15:9] == 7'h7f && delta[8:0] != 9'h000);
    assign error          = !near ? 9'h1ff : delta[15] ? -delta[8:0] : delta[8:0];

    assign judge_within = error <= {1'b0, hop_window};
    assign judge_above  = delta > 0;

    assign window_run  = phase == RUN;
    assign count_clear = phase == SETTLE || phase == IDLE;

    // decision of the current window
    assign faster          = delta >= 0;
    assign oscillator_dead = div_count < {4'd0, target[12:7]};
    assign next_code       = faster ? band : code;
    assign better          = !have_best || error < best_error;
    assign final_error     = better ? error : best_error;
    assign final_band      = better ? band : best_band;

    // neighbours beyond the ends of the bank are skipped
    always_comb begin
        next_step = step + 3'd1;
        if (short_window && next_step == 3'd4 && next_code == 4'd0) next_step = 3'd5;
        if (!short_window && next_step == 3'd6 && code == 4'd15)    next_step = 3'd7;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= IDLE;
            step       <= '0;
            timer      <= '0;
            code       <= '0;
            base       <= '0;
            counted    <= '0;
            best_band  <= '0;
            best_error <= '0;
            have_best  <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            for (int index = 0; index < 3; index++) counts[index] <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (start) begin
                phase     <= SETTLE;
                step      <= '0;
                timer     <= 8'(SETTLE_CYCLES - 1);
                code      <= '0;
                counted   <= '0;
                have_best <= 1'b0;
            end else
                case (phase)
                    SETTLE:
                        if (timer == 0) begin
                            phase <= RUN;
                            timer <= short_window ? 8'd63 : 8'd255;
                        end else
                            timer <= timer - 8'd1;

                    RUN:
                        if (timer == 0) begin
                            phase <= SYNC;
                            timer <= 8'(SYNC_CYCLES - 1);
                        end else
                            timer <= timer - 8'd1;

                    SYNC:
                        if (timer == 0) phase <= DECIDE;
                        else            timer <= timer - 8'd1;

                    DECIDE: begin
                        phase <= SETTLE;
                        timer <= 8'(SETTLE_CYCLES - 1);
                        step  <= next_step;

                        if (short_window) begin
                            code <= next_code;
                            if (step == 3'd3) base <= next_code;
                        end else begin
                            counts[slot]  <= div_count;
                            counted[slot] <= 1'b1;
                            have_best     <= 1'b1;
                            best_error    <= final_error;
                            best_band     <= final_band;
                        end

                        // the first window doubles as the oscillator check
                        if (step == 3'd0 && oscillator_dead) begin
                            phase <= IDLE;
                            fail  <= 1'b1;
                        end

                        if (next_step == 3'd7) begin
                            phase <= IDLE;
                            if (final_error > {2'd0, reach}) fail <= 1'b1;
                            else                              done <= 1'b1;
                        end
                    end

                    default: ;
                endcase
        end

endmodule
