`timescale 1ns / 1ps

module kasdeg_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    // control fields
    output logic [3:0] icp,
    output logic       auto_relock,
    output logic       dither_enable,
    output logic       cancel_enable,
    output logic       force_search,
    output logic [7:0] hop_window,
    output logic [3:0] band_override,
    output logic       override_enable,
    output logic [6:0] reach,
    output logic [7:0] dac_trim,
    output logic [5:0] latency,

    // status
    input  logic       lock,
    input  logic       lol_event,
    input  logic       err,
    input  logic       retried,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic [2:0] state,
    input  logic [3:0] searched_band,
    output logic       lol
);

    localparam logic [3:0] ADDR_CTRL    = 4'h0;
    localparam logic [3:0] ADDR_HOP     = 4'h1;
    localparam logic [3:0] ADDR_BAND    = 4'h2;
    localparam logic [3:0] ADDR_LOCKCFG = 4'h3;
    localparam logic [3:0] ADDR_DACGAIN = 4'h4;
    localparam logic [3:0] ADDR_LATENCY = 4'h5;
    localparam logic [3:0] ADDR_STATUS  = 4'h8;
    localparam logic [3:0] ADDR_BANDRD  = 4'h9;
    localparam logic [3:0] ADDR_STATE   = 4'hA;

    // reset values, read by the loop model
    // icp code 2 is 300 uA, the current the filter is sized for
    localparam logic [7:0] RESET_CTRL    = 8'h62;
    // 29 units of 0.488 MHz is a 14.2 MHz hop window for the 0.52 V search point
    localparam logic [7:0] RESET_HOP     = 8'd29;
    localparam logic [7:0] RESET_BAND    = 8'h00;
    // 49 units of 0.488 MHz is the 23.9 MHz search reach
    localparam logic [7:0] RESET_LOCKCFG = 8'd49;
    localparam logic [7:0] RESET_DACGAIN = 8'd128;
    // restart latency in 1/16 of a divide-by-16 count, about 5.4 ns at 3.5 GHz
    localparam logic [7:0] RESET_LATENCY = 8'd19;

    logic [7:0] ctrl, hop, band, lockcfg, dacgain, latency_reg;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ctrl        <= RESET_CTRL;
            hop         <= RESET_HOP;
            band        <= RESET_BAND;
            lockcfg     <= RESET_LOCKCFG;
            dacgain     <= RESET_DACGAIN;
            latency_reg <= RESET_LATENCY;
        end else begin
            // force search is a strobe and clears itself
            ctrl[7] <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    ADDR_CTRL:    ctrl        <= reg_wdata;
                    ADDR_HOP:     hop         <= reg_wdata;
                    ADDR_BAND:    band        <= {3'b000, reg_wdata[4:0]};
                    ADDR_LOCKCFG: lockcfg     <= {1'b0, reg_wdata[6:0]};
                    ADDR_DACGAIN: dacgain     <= reg_wdata;
                    ADDR_LATENCY: latency_reg <= {2'b00, reg_wdata[5:0]};
                    default: ;
                endcase
        end

    // sticky loss of lock, cleared by writing 1 to its status bit
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lol <= 1'b0;
        else if (lol_event)
            lol <= 1'b1;
        else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1])
            lol <= 1'b0;

    assign icp             = ctrl[3:0];
    assign auto_relock     = ctrl[4];
    assign dither_enable   = ctrl[5];
    assign cancel_enable   = ctrl[6];
    assign force_search    = ctrl[7];
    assign hop_window      = hop;
    assign band_override   = band[3:0];
    assign override_enable = band[4];
    assign reach           = lockcfg[6:0];
    assign dac_trim        = dacgain;
    assign latency         = latency_reg[5:0];

    always_comb
        case (reg_addr)
            ADDR_CTRL:    reg_rdata = ctrl;
            ADDR_HOP:     reg_rdata = hop;
            ADDR_BAND:    reg_rdata = band;
            ADDR_LOCKCFG: reg_rdata = lockcfg;
            ADDR_DACGAIN: reg_rdata = dacgain;
            ADDR_LATENCY: reg_rdata = latency_reg;
            ADDR_STATUS:  reg_rdata = {2'b00, vc_hi, vc_lo, retried, err, lol, lock};
            ADDR_BANDRD:  reg_rdata = {4'h0, searched_band};
            ADDR_STATE:   reg_rdata = {5'h00, state};
            default:      reg_rdata = 8'h00;
        endcase

endmodule
