// Self-checking March C- testbench with memory faults planted in the behavioural model.

`timescale 1ns / 1ps

module march_tb;

    localparam real    PERIOD_NS      = 25.0;
    localparam integer TIMEOUT_CYCLES = 1000;  // a full test takes 323
    localparam integer SETTLE_CYCLES  = 3;

    // FAULT KINDS
    localparam integer NONE                = 0;
    localparam integer STUCK_AT            = 1;
    localparam integer TRANSITION          = 2;
    localparam integer INVERSION_COUPLING  = 3;
    localparam integer IDEMPOTENT_COUPLING = 4;
    localparam integer ALIAS               = 5;
    localparam integer BRIDGE              = 6;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    wire         csb;
    wire         web;
    wire  [3:0]  addr;
    wire  [15:0] din;
    wire  [15:0] dout;
    wire         done;
    wire         fail;
    logic [3:0]  memory_addr;

    always #(PERIOD_NS / 2) clk = ~clk;

    luzel_march controller (
        .clk(clk), .rst_n(rst_n), .start(start), .csb(csb), .web(web), .addr(addr), .din(din), .dout(dout),
        .done(done), .fail(fail)
    );

    luzel memory (.CLK(clk), .CSB(csb), .WEB(web), .ADDR(memory_addr), .DIN(din), .DOUT(dout));

    // FAULT SETTINGS
    integer     kind = NONE;
    integer     victim_word, victim_bit, aggressor_word, aggressor_bit;
    logic       fault_value;     // stuck value, or the value an idempotent coupling forces
    logic       fault_rising;    // the transition that fails, or that triggers the coupling
    logic [3:0] alias_address, alias_word;

    // Aliasing sits between controller and model, so the aliased address reaches the other word.
    assign memory_addr = (kind == ALIAS && addr == alias_address) ? alias_word : addr;

    // FAULT INJECTION
    // The model stores on the nonblocking update at the edge, so the faulty cell is corrected just after it.
    logic        write_seen;
    logic [3:0]  write_word;
    logic [15:0] word_before;

    function automatic logic changed(input logic previous, input logic present, input logic rising);
        return rising ? (previous === 1'b0 && present === 1'b1) : (previous === 1'b1 && present === 1'b0);
    endfunction

    always @(posedge clk) begin
        write_seen  = csb === 1'b0 && web === 1'b0;
        write_word  = memory_addr;
        word_before = memory.storage[memory_addr];
        #0.1;
        case (kind)
            STUCK_AT:
                memory.storage[victim_word][victim_bit] = fault_value;
            TRANSITION:
                if (write_seen && write_word == victim_word
                    && changed(word_before[victim_bit], memory.storage[victim_word][victim_bit], fault_rising))
                    memory.storage[victim_word][victim_bit] = word_before[victim_bit];
            INVERSION_COUPLING:
                if (write_seen && write_word == aggressor_word
                    && changed(word_before[aggressor_bit], memory.storage[aggressor_word][aggressor_bit], fault_rising))
                    memory.storage[victim_word][victim_bit] = ~memory.storage[victim_word][victim_bit];
            IDEMPOTENT_COUPLING:
                if (write_seen && write_word == aggressor_word
                    && changed(word_before[aggressor_bit], memory.storage[aggressor_word][aggressor_bit], fault_rising))
                    memory.storage[victim_word][victim_bit] = fault_value;
            BRIDGE:
                if (write_seen && write_word == victim_word) begin
                    memory.storage[victim_word][victim_bit] = memory.storage[victim_word][victim_bit]
                                                              & memory.storage[victim_word][aggressor_bit];
                    memory.storage[victim_word][aggressor_bit] = memory.storage[victim_word][victim_bit];
                end
            default: ;
        endcase
    end

    // ACCESS MONITOR
    // done must rise after the edge that samples the last read's DOUT, one edge after the macro captured it.
    integer edges = 0;
    integer accesses;
    integer last_capture;
    integer done_edge;

    always @(posedge clk) begin
        edges = edges + 1;
        if (csb === 1'b0) begin
            accesses     = accesses + 1;
            last_capture = edges;
        end
    end

    always @(posedge done)
        done_edge = edges;

    // ONE TEST
    integer cases = 0;
    integer wrong = 0;

    task automatic run_case(input string name, input logic expect_fail, input logic with_reset);
        integer cycles;
        logic   verdict;
        logic   right;
        for (int word = 0; word < 16; word++)
            memory.storage[word] = 16'bx;
        if (with_reset) begin
            @(negedge clk) rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
        end
        accesses     = 0;
        last_capture = 0;
        done_edge    = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        verdict = fail;

        // The verdict must be final when done rises, and the memory deselected.
        repeat (SETTLE_CYCLES) @(negedge clk);
        right = done === 1'b1 && fail === verdict && csb === 1'b1 && verdict === expect_fail
                && done_edge > last_capture;
        cases = cases + 1;
        if (!right)
            wrong = wrong + 1;
        $display("case %0s expect %0s done %b fail %b final %b csb %b cycles %0d accesses %0d margin %0d verdict %0s",
                 name, expect_fail ? "fail" : "pass", done, verdict, fail, csb, cycles, accesses,
                 done_edge - last_capture, right ? "right" : "wrong");
        kind = NONE;
    endtask

    task automatic cell_fault(input integer fault_kind, input integer word, input integer bit_index,
                              input logic value, input logic rising);
        kind         = fault_kind;
        victim_word  = word;
        victim_bit   = bit_index;
        fault_value  = value;
        fault_rising = rising;
    endtask

    task automatic coupling_fault(input integer fault_kind, input integer aggressor, input integer victim,
                                  input integer bit_index, input logic rising, input logic value);
        kind           = fault_kind;
        aggressor_word = aggressor;
        aggressor_bit  = bit_index;
        victim_word    = victim;
        victim_bit     = bit_index;
        fault_rising   = rising;
        fault_value    = value;
    endtask

    // CASES
    initial begin
        run_case("clean", 1'b0, 1'b1);

        cell_fault(STUCK_AT, 5, 3, 1'b0, 1'b0);
        run_case("stuck_at_0", 1'b1, 1'b1);
        cell_fault(STUCK_AT, 10, 12, 1'b1, 1'b0);
        run_case("stuck_at_1", 1'b1, 1'b1);
        cell_fault(TRANSITION, 0, 0, 1'b0, 1'b1);
        run_case("transition_up", 1'b1, 1'b1);
        cell_fault(TRANSITION, 15, 15, 1'b0, 1'b0);
        run_case("transition_down", 1'b1, 1'b1);

        // Every inversion and idempotent coupling, with the aggressor below and above the victim. Aggressor
        // and victim words share their parity, so each background gives the two cells the same data.
        coupling_fault(INVERSION_COUPLING, 2, 8, 7, 1'b1, 1'b0);
        run_case("inversion_up_low_aggressor", 1'b1, 1'b1);
        coupling_fault(INVERSION_COUPLING, 3, 9, 6, 1'b0, 1'b0);
        run_case("inversion_down_low_aggressor", 1'b1, 1'b1);
        coupling_fault(INVERSION_COUPLING, 13, 5, 1, 1'b1, 1'b0);
        run_case("inversion_up_high_aggressor", 1'b1, 1'b1);
        coupling_fault(INVERSION_COUPLING, 14, 0, 2, 1'b0, 1'b0);
        run_case("inversion_down_high_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 6, 12, 9, 1'b1, 1'b0);
        run_case("idempotent_up_0_low_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 6, 12, 9, 1'b1, 1'b1);
        run_case("idempotent_up_1_low_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 7, 11, 10, 1'b0, 1'b0);
        run_case("idempotent_down_0_low_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 7, 11, 10, 1'b0, 1'b1);
        run_case("idempotent_down_1_low_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 12, 4, 4, 1'b1, 1'b0);
        run_case("idempotent_up_0_high_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 12, 4, 4, 1'b1, 1'b1);
        run_case("idempotent_up_1_high_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 9, 1, 13, 1'b0, 1'b0);
        run_case("idempotent_down_0_high_aggressor", 1'b1, 1'b1);
        coupling_fault(IDEMPOTENT_COUPLING, 9, 1, 13, 1'b0, 1'b1);
        run_case("idempotent_down_1_high_aggressor", 1'b1, 1'b1);

        // Two neighbouring bits of one word shorted as a wired AND, which a solid background never exposes.
        kind = BRIDGE; victim_word = 7; victim_bit = 5; aggressor_bit = 4;
        run_case("bridge_bits_4_5", 1'b1, 1'b1);

        // Two addresses reach one word, and the word of the aliased address is never reached.
        kind = ALIAS; alias_address = 4'd14; alias_word = 4'd6;
        run_case("alias_14_to_6", 1'b1, 1'b1);
        kind = ALIAS; alias_address = 4'd3; alias_word = 4'd11;
        run_case("alias_3_to_11", 1'b1, 1'b1);

        // A second start with no reset must clear the verdict of the failing test before it.
        run_case("clean_restart", 1'b0, 1'b0);

        $display("summary cases %0d wrong %0d", cases, wrong);
        $display("end of bench");
        $finish;
    end

endmodule
