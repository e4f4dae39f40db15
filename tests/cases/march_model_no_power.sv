// Small model without power pins.

module luzel (
    input  wire       CLK,
    input  wire       WEB,
    input  wire [1:0] DIN,
    output reg  [1:0] DOUT
);
    always @(posedge CLK)
        if (!WEB)
            DOUT <= DIN;
endmodule
