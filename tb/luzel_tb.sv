// Self-checking testbench of the behavioural luzel model's access timing.

`timescale 1ns / 1ps

module luzel_tb;

    localparam real PERIOD_NS = 25.0;

    logic        clk = 1'b0;
    logic        csb = 1'b1;
    logic        web = 1'b1;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    wire  [15:0] dout;

    always #(PERIOD_NS / 2) clk = ~clk;

    luzel memory (.CLK(clk), .CSB(csb), .WEB(web), .ADDR(addr), .DIN(din), .DOUT(dout));

    // CHECKS
    integer checks = 0;
    integer wrong = 0;

    task automatic check(input string name, input logic [15:0] expected);
        logic right;
        right = dout === expected;
        checks++;
        if (!right)
            wrong++;
        $display("check %0s dout %h expected %h verdict %0s", name, dout, expected, right ? "right" : "wrong");
    endtask

    task automatic check_violations(input string name, input integer expected);
        logic right;
        right = memory.violations == expected;
        checks++;
        if (!right)
            wrong++;
        $display("check %0s violations %0d expected %0d verdict %0s", name, memory.violations, expected,
                 right ? "right" : "wrong");
    endtask

    // Inputs change at the falling edge, so each access is captured at the next rising edge.
    task automatic access(input logic select_n, input logic write_n, input logic [3:0] address,
                          input logic [15:0] data);
        @(negedge clk);
        csb  = select_n;
        web  = write_n;
        addr = address;
        din  = data;
        @(posedge clk);
    endtask

    initial begin
        #1 check("unknown_before_first_read", 16'bx);

        access(1'b0, 1'b0, 4'd3, 16'h1234);
        access(1'b0, 1'b0, 4'd12, 16'hBEEF);
        check("write_leaves_dout", 16'bx);

        // Read of word 3, sampled around the earliest change and the valid time
        access(1'b0, 1'b1, 4'd3, 16'h0000);
        #0.9 check("first_read_old_unknown", 16'bx);
        #4.2 check("read_valid_at_5ns", 16'h1234);

        access(1'b0, 1'b0, 4'd3, 16'h0F0F);
        #6 check("write_holds_dout", 16'h1234);
        access(1'b1, 1'b1, 4'd12, 16'h0000);
        #6 check("deselected_holds_dout", 16'h1234);
        access(1'b1, 1'b0, 4'd12, 16'h0000);
        #6 check("deselected_write_holds_dout", 16'h1234);

        access(1'b0, 1'b1, 4'd12, 16'h0000);
        #0.9 check("old_data_until_1ns", 16'h1234);
        #0.2 check("unknown_after_1ns", 16'bx);
        #3.7 check("unknown_until_5ns", 16'bx);
        #0.4 check("valid_after_5ns", 16'hBEEF);

        access(1'b0, 1'b1, 4'd3, 16'h0000);
        #6 check("rewritten_word", 16'h0F0F);
        access(1'b0, 1'b1, 4'd7, 16'h0000);
        #6 check("unwritten_word_unknown", 16'bx);

        // An unknown write enable may have written the word
        access(1'b0, 1'bx, 4'd3, 16'h0000);
        access(1'b0, 1'b1, 4'd3, 16'h0000);
        #6 check("unknown_write_enable_spoils_word", 16'bx);
        access(1'b0, 1'b1, 4'd12, 16'h0000);
        #6 check("other_word_kept", 16'hBEEF);
        check_violations("inputs_at_falling_edge_flag_nothing", 0);

        // TIMING CHECKS
        // DIN3 rises 0.5 ns before CLK, inside its window, so only that bit of the word is written unknown.
        access(1'b0, 1'b0, 4'd5, 16'hA5A5);
        @(negedge clk);
        {csb, web, addr, din} = {1'b0, 1'b0, 4'd5, 16'hA5A5};
        #(PERIOD_NS / 2 - 0.5) din[3] = 1'b1;
        @(posedge clk);
        #1 check_violations("late_data_bit_flagged", 1);
        access(1'b0, 1'b1, 4'd5, 16'h0000);
        #6 check("late_data_bit_unknown", 16'b1010_0101_1010_x101);

        // CSB falls 0.3 ns before CLK, inside its window, so the read may not have happened.
        @(negedge clk);
        {csb, web, addr} = {1'b1, 1'b1, 4'd12};
        #(PERIOD_NS / 2 - 0.3) csb = 1'b0;
        @(posedge clk);
        #6 check("late_select_spoils_dout", 16'bx);
        check_violations("late_select_flagged", 2);

        // WEB falls 1.0 ns before CLK in a read of word 12, which may then have been written.
        @(negedge clk);
        {csb, web, addr} = {1'b0, 1'b1, 4'd12};
        #(PERIOD_NS / 2 - 1.0) web = 1'b0;
        @(posedge clk);
        #1 check_violations("late_write_enable_flagged", 3);
        access(1'b0, 1'b1, 4'd12, 16'h0000);
        #6 check("late_write_enable_spoils_word", 16'bx);

        // Changes just before the setup and just after the negative hold are captured cleanly.
        access(1'b0, 1'b0, 4'd9, 16'h5A5A);
        @(negedge clk);
        {csb, web, addr} = {1'b1, 1'b1, 4'd9};
        #(PERIOD_NS / 2 - 1.8) {csb, web} = 2'b01;
        #1.7 addr = 4'd5;
        @(posedge clk);
        #6 check("changes_outside_window_read_old_address", 16'h5A5A);
        check_violations("changes_outside_window_not_flagged", 3);

        $display("summary checks %0d wrong %0d", checks, wrong);
        $display("end of model test");
        $finish;
    end

endmodule
