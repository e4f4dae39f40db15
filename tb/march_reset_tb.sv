// Reset test of the March C- controller: counts unknown output bits once the reset has been applied.

`timescale 1ns / 1ps

module march_reset_tb;

    localparam real    PERIOD_NS    = 25.0;
    localparam integer RESET_CYCLES = 4;
    localparam integer IDLE_CYCLES  = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start_low = 1'b0;
    logic start_unknown = 1'bx;

    always #(PERIOD_NS / 2) clk = ~clk;

    // CONTROLLERS
    // One sees start low and the other start unknown through the reset, each on its own model, whose DOUT is
    // unknown until its first read.
    wire [23:0] outputs_low, outputs_unknown;

    luzel_reset_pair with_start_low (.clk(clk), .rst_n(rst_n), .start(start_low), .outputs(outputs_low));
    luzel_reset_pair with_start_unknown (.clk(clk), .rst_n(rst_n), .start(start_unknown), .outputs(outputs_unknown));

    // SAMPLES
    integer samples = 0;

    function automatic integer unknown_bits(input logic [23:0] bits);
        integer count = 0;
        for (int index = 0; index < 24; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic sample(input string name);
        $display("sample %0s start_low %0d start_unknown %0d", name, unknown_bits(outputs_low),
                 unknown_bits(outputs_unknown));
        samples++;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(negedge clk);
        sample("in_reset");
        rst_n = 1'b1;
        start_unknown = 1'b0;
        for (int cycle = 1; cycle <= IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            sample($sformatf("idle_%0d", cycle));
        end
        $display("summary samples %0d", samples);
        $display("end of reset test");
        $finish;
    end

endmodule

module luzel_reset_pair (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic [23:0] outputs
);

    wire        csb, web, done, fail;
    wire [3:0]  addr;
    wire [15:0] din, dout;

    luzel_march controller (
        .clk(clk), .rst_n(rst_n), .start(start), .csb(csb), .web(web), .addr(addr), .din(din), .dout(dout),
        .done(done), .fail(fail)
    );

    luzel memory (.CLK(clk), .CSB(csb), .WEB(web), .ADDR(addr), .DIN(din), .DOUT(dout));

    assign outputs = {csb, web, addr, din, done, fail};

endmodule
