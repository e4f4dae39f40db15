// Small model with the ports of the small macro.

module luzel (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       CLK,
    input  wire       WEB,
    input  wire [1:0] DIN,
    output reg  [1:0] DOUT
);
    always @(posedge CLK)
        if (!WEB)
            DOUT <= DIN;
endmodule
