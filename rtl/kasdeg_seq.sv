`timescale 1ns / 1ps

module kasdeg_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [28:0] chan_word,
    input  logic        force_search,
    input  logic        auto_relock,
    input  logic        override_enable,
    input  logic [3:0]  band_override,

    // band search
    output logic        search_start,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [3:0]  search_band,
    input  logic        search_run,
    input  logic        search_clear,
    output logic        judge,
    output logic [3:0]  judge_band,
    input  logic        judge_valid,
    input  logic        judge_within,
    input  logic        judge_above,

    // lock detector
    input  logic        lock_ok,
    input  logic        lol_event,
    output logic        loop_active,
    output logic        blanked,
    output logic        lock_restart,

    // channel word handshake into the fdiv domain
    output logic [28:0] word,
    output logic        request,
    input  logic        acknowledge,

    // loop controls, retimed on the falling edge by the caller
    output logic        bias_enable,
    output logic        preset,
    output logic        pfd_enable,
    output logic        run,
    output logic        count_clear,
    output logic        search_mode,
    output logic [3:0]  band,

    output logic [2:0]  state,
    output logic        lock,
    output logic        err,
    output logic        retried
);

    localparam int BIAS_CYCLES  = 128;
    localparam int CLOSE_CYCLES = 32;
    localparam int BLANK_CYCLES = 127;

    typedef enum logic [2:0] {OFF, BIAS, SEARCH, CLOSE, LOCK_WAIT, LOCKED, HOP, ERROR} state_t;

    state_t      current;
    logic [7:0]  timer;
    logic [3:0]  kept_band;
    logic        hop_second;
    logic        hop_lower;
    logic        word_changed, handshake_idle, closed;

    assign state          = current;
    assign word_changed   = chan_word != word;
    assign handshake_idle = request == acknowledge;
    assign closed         = current == LOCK_WAIT || current == LOCKED || current == HOP;

    assign bias_enable  = current != OFF;
    assign preset       = current == BIAS || current == SEARCH || current == CLOSE || current == ERROR;
    assign pfd_enable   = closed;
    assign run          = closed || (current == SEARCH && search_run);
    assign count_clear  = !closed && !(current == SEARCH && !search_clear);
    assign search_mode  = current == SEARCH;
    assign band         = override_enable ? band_override : current == SEARCH ? search_band : kept_band;
    assign loop_active  = closed;
    assign lock         = current == LOCKED;
    assign err          = current == ERROR;

    assign judge      = current == HOP;
    assign judge_band = !hop_second ? kept_band : hop_lower ? kept_band + 4'd1 : kept_band - 4'd1;
    assign blanked    = timer != 0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current       <= OFF;
            timer         <= '0;
            kept_band     <= '0;
            word          <= '0;
            request       <= 1'b0;
            hop_second    <= 1'b0;
            hop_lower     <= 1'b0;
            retried       <= 1'b0;
            search_start  <= 1'b0;
            lock_restart  <= 1'b0;
        end else begin
            search_start <= 1'b0;
            lock_restart <= 1'b0;

            if (!enable) begin
                current <= OFF;
                retried <= 1'b0;
                word    <= chan_word;
            end else
                case (current)
                    OFF: begin
                        current <= BIAS;
                        timer   <= 8'(BIAS_CYCLES - 1);
                        word    <= chan_word;
                    end

                    BIAS: begin
                        word <= chan_word;
                        if (timer != 0)
                            timer <= timer - 8'd1;
                        else if (override_enable) begin
                            current <= CLOSE;
                            timer   <= 8'(CLOSE_CYCLES - 1);
                        end else begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                        end
                    end

                    SEARCH:
                        // a word written mid-search restarts it, because the divider is held
                        if (word_changed) begin
                            word         <= chan_word;
                            search_start <= 1'b1;
                        end else if (search_done) begin
                            kept_band <= search_band;
                            current   <= CLOSE;
                            timer     <= 8'(CLOSE_CYCLES - 1);
                        end else if (search_fail) begin
                            if (retried)
                                current <= ERROR;
                            else begin
                                retried      <= 1'b1;
                                search_start <= 1'b1;
                            end
                        end

                    // the timer then counts the blanking of lol after loop close
                    CLOSE:
                        if (timer != 0)
                            timer <= timer - 8'd1;
                        else begin
                            current <= LOCK_WAIT;
                            timer   <= 8'(BLANK_CYCLES);
                        end

                    LOCK_WAIT, LOCKED: begin
                        if (timer != 0) timer <= timer - 8'd1;
                        if (force_search || (lol_event && auto_relock)) begin
                            if (override_enable) begin
                                current <= CLOSE;
                                timer   <= 8'(CLOSE_CYCLES - 1);
                            end else begin
                                current      <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end else if (word_changed && handshake_idle) begin
                            // the fdiv side reads word only on a toggle, so it can take the new
                            // value before the hop is judged
                            current    <= HOP;
                            word       <= chan_word;
                            hop_second <= 1'b0;
                        end else if (lol_event)
                            current <= LOCK_WAIT;
                        else if (current == LOCK_WAIT && lock_ok && !lock_restart)
                            current <= LOCKED;
                    end

                    HOP: begin
                        if (timer != 0) timer <= timer - 8'd1;
                        if (!hop_second) begin
                            if (override_enable || judge_within) begin
                                // stay in the band
                                request      <= !request;
                                lock_restart <= 1'b1;
                                current      <= LOCK_WAIT;
                            end else if (judge_above ? kept_band == 4'd15 : kept_band == 4'd0) begin
                                current      <= SEARCH;
                                search_start <= 1'b1;
                            end else begin
                                hop_second    <= 1'b1;
                                hop_lower     <= judge_above;
                            end
                        end else begin
                            if (judge_valid && judge_within) begin
                                kept_band <= judge_band;
                                current   <= CLOSE;
                                timer     <= 8'(CLOSE_CYCLES - 1);
                            end else begin
                                current      <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    ERROR: ;

                    default: current <= OFF;
                endcase
        end

endmodule
