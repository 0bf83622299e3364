`timescale 1ns / 1ps

module ctrl_replay_tb;
    logic        ref_clk = 1'b0, fdiv = 1'b0, rst_n = 1'b1;
    logic        enable = 1'b0, pe_wide = 1'b0, vc_lo = 1'b0, vc_hi = 1'b0, reg_we = 1'b0;
    logic [28:0] chan_word = '0;
    logic [3:0]  reg_addr = '0;
    logic [7:0]  reg_wdata = '0;
    logic [7:0]  reg_rdata, dac_trim;
    logic        lock, lol, err, bias_en, preset, pfd_en, div_rst;
    logic [3:0]  band, p, icp;
    logic [6:0]  dac;
    integer      file, kind, fields;
    integer      enable_in, word_in, pe_in, lo_in, hi_in, we_in, addr_in, data_in;

    kasdeg_ctrl dut (.*);

    initial begin
        string path;
        if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", kind, enable_in, word_in, pe_in, lo_in,
                             hi_in, we_in, addr_in, data_in);
            if (fields == 9) begin
                enable = enable_in[0];
                chan_word = word_in[28:0];
                pe_wide = pe_in[0];
                vc_lo = lo_in[0];
                vc_hi = hi_in[0];
                reg_we = we_in[0];
                reg_addr = addr_in[3:0];
                reg_wdata = data_in[7:0];
                #1;
                case (kind)
                    0: ref_clk = 1'b1;
                    1: ref_clk = 1'b0;
                    2: begin
                        // a rise with no fall before it is still an edge
                        if (fdiv) #0.5 fdiv = 1'b0;
                        #0.5 fdiv = 1'b1;
                    end
                    3: fdiv = 1'b0;
                    default: $fatal(1, "bad event kind %0d", kind);
                endcase
                #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", band, bias_en, preset, pfd_en,
                            div_rst, p, dac, icp, lock, lol, err, dut.state, reg_rdata);
            end else if (fields > 0)
                $fatal(1, "garbled event line");
        end
        $finish;
    end
endmodule
