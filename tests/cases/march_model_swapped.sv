// Small model with DOUT declared as an input.

module luzel (
`ifdef USE_POWER_PINS
    inout  wire       VDD,
    inout  wire       VSS,
`endif
    input  wire       CLK,
    input  wire       WEB,
    input  wire [1:0] DIN,
    input  wire [1:0] DOUT
);
endmodule
