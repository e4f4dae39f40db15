// Small model without the WEB port.

module luzel (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       CLK,
    input  wire [1:0] DIN,
    output reg  [1:0] DOUT
);
    always @(posedge CLK)
        DOUT <= DIN;
endmodule
