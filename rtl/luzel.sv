// Behavioural model of the luzel 16x16 SRAM macro for SoC simulation.

`timescale 1ns / 1ps

module luzel #(
    parameter real DOUT_CHANGE_NS = 1.0,  // earliest DOUT change after CLK rises on a read
    parameter real DOUT_VALID_NS  = 5.0   // latest time DOUT is valid after CLK rises on a read
) (
`ifdef USE_POWER_PINS
    inout  wire        VDD,
    inout  wire        VSS,
`endif
    input  wire        CLK,
    input  wire        CSB,
    input  wire        WEB,
    input  wire [3:0]  ADDR,
    input  wire [15:0] DIN,
    output wire [15:0] DOUT
);

    // Stored words start unknown, as does DOUT, because the output SR latch has no reset.
    reg [15:0] storage [0:15];
    reg [15:0] dout_latch = 16'bx;
    reg [15:0] read_word;
    integer    index;

    assign DOUT = dout_latch;

    // ACCESS
    always @(posedge CLK) begin
        if (CSB === 1'b0 && WEB === 1'b0) begin
            if (^ADDR === 1'bx)
                for (index = 0; index < 16; index = index + 1)
                    storage[index] <= 16'bx;
            else
                storage[ADDR] <= DIN;
        end else if (CSB === 1'b0 && WEB === 1'b1) begin
            read_word = (^ADDR === 1'bx) ? 16'bx : storage[ADDR];
            dout_latch <= #(DOUT_CHANGE_NS) 16'bx;
            dout_latch <= #(DOUT_VALID_NS) read_word;
        end else if (CSB !== 1'b1) begin
            // An unknown select or write enable may have written the word and has disturbed DOUT.
            if (WEB !== 1'b1) begin
                if (^ADDR === 1'bx)
                    for (index = 0; index < 16; index = index + 1)
                        storage[index] <= 16'bx;
                else
                    storage[ADDR] <= 16'bx;
            end
            dout_latch <= #(DOUT_CHANGE_NS) 16'bx;
        end
    end

endmodule
