// Small model with DIN declared in ascending order.

module luzel (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       CLK,
    input  wire       WEB,
    input  wire [0:1] DIN,
    output reg  [1:0] DOUT
);
    always @(posedge CLK)
        if (!WEB)
            DOUT <= DIN;
endmodule
