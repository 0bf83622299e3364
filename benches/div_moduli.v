// ngspice backs up a few ps after an event, which a 1 ps grid reports as a time reversal
`timescale 10ps/10ps

module kasdeg_div_moduli (
    input clk,
    output reg [3:0] p
);
    localparam integer COUNT = 18;
    localparam integer CLOCK_TO_OUTPUT = 20;

    reg [4:0] moduli [0:COUNT - 1];
    integer index;

    initial begin
        moduli[0] = 26;  moduli[1] = 30;  moduli[2] = 16;  moduli[3] = 27;
        moduli[4] = 29;  moduli[5] = 16;  moduli[6] = 28;  moduli[7] = 26;
        moduli[8] = 29;  moduli[9] = 30;  moduli[10] = 27; moduli[11] = 16;
        moduli[12] = 30; moduli[13] = 28; moduli[14] = 27; moduli[15] = 26;
        moduli[16] = 16; moduli[17] = 29;
        index = 0;
        p = moduli[0] - 16;
    end

    always @(posedge clk) begin
        index = (index + 1) % COUNT;
        p <= #CLOCK_TO_OUTPUT moduli[index] - 16;
    end
endmodule
