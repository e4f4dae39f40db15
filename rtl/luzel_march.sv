// March C- self-test controller for the luzel macro.

`timescale 1ns / 1ps

module luzel_march (
    input  logic        clk,
    input  logic        rst_n,      // synchronous, active low
    input  logic        start,
    output logic        csb,
    output logic        web,
    output logic [3:0]  addr,
    output logic [15:0] din,
    input  logic [15:0] dout,
    output logic        done,
    output logic        fail
);

    // ELEMENTS
    // up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)
    localparam logic [2:0] UP_W0      = 3'd0;
    localparam logic [2:0] UP_R0_W1   = 3'd1;
    localparam logic [2:0] UP_R1_W0   = 3'd2;
    localparam logic [2:0] DOWN_R0_W1 = 3'd3;
    localparam logic [2:0] DOWN_R1_W0 = 3'd4;
    localparam logic [2:0] UP_R0      = 3'd5;

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] RUN   = 2'd1;
    localparam logic [1:0] DRAIN = 2'd2;

    logic [1:0]  state;
    logic        checkerboard;  // second background
    logic [2:0]  element;
    logic        second_operation;
    logic [3:0]  step;
    logic        drain_count;
    logic        read_launched;
    logic        read_captured;
    logic [15:0] expected_launched;
    logic [15:0] expected_captured;

    // CURRENT OPERATION
    logic        single_operation;
    logic        descending;
    logic        is_read;
    logic [3:0]  word;
    logic        read_value;
    logic        write_value;
    logic        last_in_word;
    logic        last_operation;

    assign single_operation = element == UP_W0 || element == UP_R0;
    assign descending       = element == DOWN_R0_W1 || element == DOWN_R1_W0;
    assign is_read          = element != UP_W0 && !second_operation;
    assign word             = descending ? ~step : step;
    assign read_value       = element == UP_R1_W0 || element == DOWN_R1_W0;
    assign write_value      = element == UP_R0_W1 || element == DOWN_R0_W1;
    assign last_in_word     = single_operation || second_operation;
    assign last_operation   = last_in_word && step == 4'd15 && element == UP_R0 && checkerboard;

    // The checkerboard alternates by word and by bit, so neighbours in both directions hold opposite data.
    function automatic logic [15:0] pattern(input logic background, input logic [3:0] address, input logic value);
        logic [15:0] base;
        base = background ? (address[0] ? 16'hAAAA : 16'h5555) : 16'h0000;
        return value ? ~base : base;
    endfunction

    // SEQUENCER
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state             <= IDLE;
            checkerboard      <= 1'b0;
            element           <= UP_W0;
            second_operation  <= 1'b0;
            step              <= 4'd0;
            drain_count       <= 1'b0;
            csb               <= 1'b1;
            web               <= 1'b1;
            addr              <= 4'd0;
            din               <= 16'd0;
            read_launched     <= 1'b0;
            read_captured     <= 1'b0;
            expected_launched <= 16'd0;
            expected_captured <= 16'd0;
            done              <= 1'b0;
            fail              <= 1'b0;
        end else begin
            read_launched     <= 1'b0;
            read_captured     <= read_launched;
            expected_captured <= expected_launched;

            // A read launched at edge n is captured by the macro at n+1, and its DOUT is sampled here at n+2.
            if (read_captured)
                fail <= fail | (dout != expected_captured);

            case (state)
                IDLE: begin
                    csb <= 1'b1;
                    web <= 1'b1;
                    if (start) begin
                        state            <= RUN;
                        checkerboard     <= 1'b0;
                        element          <= UP_W0;
                        second_operation <= 1'b0;
                        step             <= 4'd0;
                        done             <= 1'b0;
                        fail             <= 1'b0;
                    end
                end

                RUN: begin
                    csb               <= 1'b0;
                    web               <= is_read;
                    addr              <= word;
                    din               <= pattern(checkerboard, word, write_value);
                    read_launched     <= is_read;
                    expected_launched <= pattern(checkerboard, word, read_value);

                    if (last_operation) begin
                        state       <= DRAIN;
                        drain_count <= 1'b0;
                    end else if (!last_in_word) begin
                        second_operation <= 1'b1;
                    end else begin
                        second_operation <= 1'b0;
                        step             <= step + 4'd1;
                        if (step == 4'd15) begin
                            if (element == UP_R0) begin
                                element      <= UP_W0;
                                checkerboard <= 1'b1;
                            end else begin
                                element <= element + 3'd1;
                            end
                        end
                    end
                end

                DRAIN: begin
                    csb         <= 1'b1;
                    web         <= 1'b1;
                    drain_count <= 1'b1;
                    if (drain_count) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
