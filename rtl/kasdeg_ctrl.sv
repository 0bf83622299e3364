`timescale 1ns / 1ps

module kasdeg_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [28:0] chan_word,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        lock,
    output logic        lol,
    output logic        err,

    // analog side
    input  logic        fdiv,
    input  logic        pe_wide,
    input  logic        vc_lo,
    input  logic        vc_hi,
    output logic [3:0]  band,
    output logic        bias_en,
    output logic        preset,
    output logic        pfd_en,
    output logic        div_rst,
    output logic [3:0]  p,
    output logic [6:0]  dac,
    output logic [3:0]  icp,
    output logic [7:0]  dac_trim
);

    logic        enable_sync, pe_wide_sync, vc_lo_sync, vc_hi_sync;
    logic [3:0]  band_override;
    logic        auto_relock, dither_enable, cancel_enable, force_search, override_enable;
    logic [7:0]  hop_window;
    logic [6:0]  reach;
    logic [5:0]  latency;
    logic [2:0]  state;
    logic        retried, lol_event, lock_ok, loop_active, lock_restart, blanked;

    logic        search_start, search_done, search_fail, search_run, search_clear;
    logic [3:0]  search_band, judge_band;
    logic        judge, judge_valid, judge_within, judge_above;

    logic [28:0] word;
    logic        request, acknowledge, acknowledge_sync;
    logic        preset_request, pfd_request, run, clear_request, search_request;
    logic        count_clear, search_mode, modulator_hold;

    logic [9:0]  div_count, div_gray, gray_sync, ref_count;
    logic        released_late;
    logic [9:0]  edge_difference;

    // input synchronisers
    kasdeg_sync #(.WIDTH(4)) inputs_sync (
        .clk(ref_clk), .rst_n,
        .d({enable, pe_wide, vc_lo, vc_hi}),
        .q({enable_sync, pe_wide_sync, vc_lo_sync, vc_hi_sync})
    );

    kasdeg_regs regs (
        .clk(ref_clk), .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .icp, .auto_relock, .dither_enable, .cancel_enable, .force_search, .hop_window,
        .band_override, .override_enable, .reach, .dac_trim, .latency,
        .lock, .lol_event, .err, .retried, .vc_lo(vc_lo_sync), .vc_hi(vc_hi_sync), .state,
        .searched_band(band), .lol
    );

    kasdeg_seq seq (
        .clk(ref_clk), .rst_n, .enable(enable_sync), .chan_word, .force_search, .auto_relock,
        .override_enable, .band_override,
        .search_start, .search_done, .search_fail, .search_band, .search_run,
        .search_clear, .judge, .judge_band, .judge_valid, .judge_within, .judge_above,
        .lock_ok, .lol_event, .loop_active, .blanked, .lock_restart,
        .word, .request, .acknowledge(acknowledge_sync),
        .bias_enable(bias_en), .preset(preset_request), .pfd_enable(pfd_request), .run, .count_clear(clear_request),
        .search_mode(search_request), .band, .state, .lock, .err, .retried
    );

    kasdeg_bandsearch bandsearch (
        .clk(ref_clk), .rst_n, .start(search_start), .target(word[28:16]), .latency, .reach,
        .hop_window, .div_count,
        .band(search_band), .window_run(search_run), .count_clear(search_clear),
        .done(search_done), .fail(search_fail),
        .judge, .judge_band, .judge_valid, .judge_within, .judge_above
    );

    kasdeg_lockdet lockdet (
        .clk(ref_clk), .rst_n, .active(loop_active), .restart(lock_restart), .blanked,
        .pe_wide(pe_wide_sync), .vc_lo(vc_lo_sync), .vc_hi(vc_hi_sync), .edge_difference,
        .lock_ok, .lol_event
    );

    // divider release and detector enable
    // Timing exception: these flops run on the falling edge of ref_clk. div_rst is released 4 ns
    // after the rising edge and the divider's first edge lands 1.1 to 1.5 ns after the next one,
    // so the detector, enabled on the same falling edge, sees both first edges. The paths from
    // the rising-edge logic into these flops are half-cycle paths.
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            div_rst        <= 1'b1;
            pfd_en         <= 1'b0;
            preset         <= 1'b0;
            count_clear    <= 1'b1;
            search_mode    <= 1'b0;
            modulator_hold <= 1'b1;
        end else begin
            div_rst        <= !run;
            pfd_en         <= pfd_request;
            preset         <= preset_request;
            count_clear    <= clear_request;
            search_mode    <= search_request;
            modulator_hold <= !run || search_request;
        end

    // edge difference
    // the divider's Gray count is captured on the falling reference edge, about 4 ns from the
    // divider edges in lock, and compared with the reference edges counted on the same edge
    kasdeg_sync #(.WIDTH(10), .FALLING(1'b1)) gray_capture (
        .clk(ref_clk), .rst_n, .d(div_gray), .q(gray_sync)
    );

    // the reference count trails the capture by one falling edge, like the synchroniser
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            released_late <= 1'b0;
            ref_count     <= '0;
        end else begin
            released_late <= !div_rst;
            ref_count     <= released_late ? ref_count + 10'd1 : 10'd0;
        end

    always_comb
        for (int index = 0; index < 10; index++) div_count[index] = ^(gray_sync >> index);

    assign edge_difference = ref_count - div_count;

    kasdeg_sync acknowledge_to_ref (
        .clk(ref_clk), .rst_n, .d(acknowledge), .q(acknowledge_sync)
    );

    // fdiv domain
    // div_rst and count_clear are released while the divider is held, at least 5 ns before
    // the first fdiv edge, so they serve as asynchronous resets here
    logic [9:0]  div_binary;
    logic        request_sync, dither_sync, cancel_sync, word_loaded;
    logic [28:0] word_fdiv, word_mash;
    logic [3:0]  modulus_bits;
    logic signed [6:0] residue;

    always_ff @(posedge fdiv or posedge count_clear)
        if (count_clear) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 10'd1;
            div_gray   <= (div_binary + 10'd1) ^ ((div_binary + 10'd1) >> 1);
        end

    kasdeg_sync request_to_fdiv (
        .clk(fdiv), .rst_n(!div_rst), .d(request), .q(request_sync)
    );

    // the enables keep their state across divider restarts, so the modulator starts dithering
    // on the first edge after loop close
    kasdeg_sync #(.WIDTH(2)) enables_to_fdiv (
        .clk(fdiv), .rst_n, .d({dither_enable, cancel_enable}), .q({dither_sync, cancel_sync})
    );

    // hold-and-toggle handshake
    // word is held in the reference domain until the toggle comes back. While the divider is
    // held the modulus comes from its integer part, and the fraction of the first division
    // cycle after release is zero.
    always_ff @(posedge fdiv or posedge div_rst)
        if (div_rst) begin
            word_loaded <= 1'b0;
            word_fdiv   <= '0;
            acknowledge <= 1'b0;
        end else if (!word_loaded || request_sync != acknowledge) begin
            word_loaded <= 1'b1;
            word_fdiv   <= word;
            acknowledge <= request_sync;
        end

    assign word_mash = {word_loaded ? word_fdiv[28:24] : word[28:24], word_fdiv[23:0]};

    // the modulator is stopped during the search
    kasdeg_mash mash (
        .clk(fdiv), .rst_n(!modulator_hold), .enable(dither_sync), .chan_word(word_mash),
        .modulus_bits, .residue
    );

    // search_mode changes only while the divider is held in reset
    assign p = search_mode ? 4'd0 : modulus_bits;

    // cancellation word
    // the residue of the last clock belongs to the division cycle that starts now, because the
    // divider takes a new modulus one cycle after the modulator presents it
    always_ff @(posedge fdiv or posedge modulator_hold)
        if (modulator_hold)
            dac <= '0;
        else if (!cancel_sync)
            dac <= '0;
        else
            dac <= {residue > 0, 6'(residue < 0 ? -residue : residue)};

`ifndef SYNTHESIS
    always @(posedge fdiv)
        if (!modulator_hold)
            assert (residue > -7'sd64)
                else $error("cancellation word saturated: residue %0d", residue);
`endif

endmodule
