// Behavioural model of the luzel 16x16 SRAM macro for SoC simulation.

`timescale 1ns / 1ps

module luzel #(
    parameter real DOUT_CHANGE_NS = 1.0,   // earliest DOUT change after CLK rises on a read
    parameter real DOUT_VALID_NS  = 5.0,   // latest time DOUT is valid after CLK rises on a read

    // Input setup and hold against CLK rising, each the worst over the corners of the datasheet's timing
    // table. A negative hold lets the input change that long before CLK rises and still be captured with its
    // old value. The setups hold only for CLK and input edges as slow as the timing bench's. With a clock
    // buffer driving CLK, writes at ss, 85 C and at sf failed with every input at these setups, so a faster
    // CLK edge needs more setup, and these checks do not report it.
    parameter real CSB_SETUP_NS   = 1.660,
    parameter real CSB_HOLD_NS    = -0.216,
    parameter real WEB_SETUP_NS   = 1.700,
    parameter real WEB_HOLD_NS    = -0.285,
    parameter real ADDR_SETUP_NS  = 1.382,
    parameter real ADDR_HOLD_NS   = -0.146,
    parameter real DIN_SETUP_NS   = 1.028,
    parameter real DIN_HOLD_NS    = -0.108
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

    // INPUTS AS CAPTURED
    localparam integer PINS = 22;

    wire [PINS-1:0] pins = {DIN, ADDR, WEB, CSB};
    reg  [PINS-1:0] captured;
    reg             select_n, write_n;
    reg  [3:0]      address;
    reg  [15:0]     data;

    // A positive hold is only known to be met once it has passed, so the access then waits for the longest.
    localparam real CONTROL_HOLD_NS = CSB_HOLD_NS > WEB_HOLD_NS ? CSB_HOLD_NS : WEB_HOLD_NS;
    localparam real BUS_HOLD_NS     = ADDR_HOLD_NS > DIN_HOLD_NS ? ADDR_HOLD_NS : DIN_HOLD_NS;
    localparam real LONGEST_HOLD_NS = CONTROL_HOLD_NS > BUS_HOLD_NS ? CONTROL_HOLD_NS : BUS_HOLD_NS;
    localparam real HOLD_WAIT_NS    = LONGEST_HOLD_NS > 0.0 ? LONGEST_HOLD_NS : 0.0;

`ifndef SYNTHESIS
    // TIMING CHECKS
    // Each pin reaches its check through a transport delay of its negative hold, as it reaches its latch
    // through a slow inverter in the macro. A change inside the window from the setup before CLK to the
    // hold after it makes that pin unknown for the access, and every such change is reported.
    integer violations = 0;

    function automatic real setup_of(input integer pin);
        if (pin == 0)
            return CSB_SETUP_NS;
        else if (pin == 1)
            return WEB_SETUP_NS;
        else if (pin < 6)
            return ADDR_SETUP_NS;
        return DIN_SETUP_NS;
    endfunction

    function automatic real hold_of(input integer pin);
        if (pin == 0)
            return CSB_HOLD_NS;
        else if (pin == 1)
            return WEB_HOLD_NS;
        else if (pin < 6)
            return ADDR_HOLD_NS;
        return DIN_HOLD_NS;
    endfunction

    function automatic real delay_of(input integer pin);
        return hold_of(pin) < 0.0 ? -hold_of(pin) : 0.0;
    endfunction

    function automatic string name_of(input integer pin);
        if (pin == 0)
            return "CSB";
        else if (pin == 1)
            return "WEB";
        else if (pin < 6)
            return $sformatf("ADDR[%0d]", pin - 2);
        return $sformatf("DIN[%0d]", pin - 6);
    endfunction

    reg  [PINS-1:0] delayed;
    reg  [PINS-1:0] late_after_clock;
    realtime        changed [0:PINS-1];
    realtime        edge_time = -1.0e9;

    genvar pin_index;
    generate
        for (pin_index = 0; pin_index < PINS; pin_index = pin_index + 1) begin : input_pin
            // Declaration values raise no event, so each pin is copied once at time zero.
            initial begin
                changed[pin_index] = -1.0e9;
                #0 delayed[pin_index] = pins[pin_index];
            end

            always @(pins[pin_index])
                delayed[pin_index] <= #(delay_of(pin_index)) pins[pin_index];

            always @(delayed[pin_index]) begin
                changed[pin_index] = $realtime;
                if ($realtime - edge_time < hold_of(pin_index) + delay_of(pin_index))
                    late_after_clock[pin_index] = 1'b1;
            end
        end
    endgenerate

    // CSB is checked on every edge, WEB and ADDR when the macro may be selected and DIN when it may write.
    function automatic logic matters(input integer pin, input logic select_n, input logic write_n);
        if (pin == 0)
            return 1'b1;
        else if (pin < 6)
            return select_n !== 1'b1;
        return select_n !== 1'b1 && write_n !== 1'b1;
    endfunction

    task automatic check_inputs;
        realtime launched;
        string   side;
        for (int pin = 0; pin < PINS; pin++) begin
            if (changed[pin] > edge_time - setup_of(pin) + delay_of(pin) && changed[pin] <= edge_time
                || late_after_clock[pin]) begin
                if (matters(pin, captured[0], captured[1])) begin
                    launched = changed[pin] - delay_of(pin) - edge_time;
                    side = "after";
                    if (launched < 0.0) begin
                        launched = -launched;
                        side = "before";
                    end
                    violations++;
                    $error("timing violation: %s changed %0.3f ns %s CLK rose at %0.3f ns (setup %0.3f ns, hold %0.3f ns)",
                           name_of(pin), launched, side, edge_time, setup_of(pin), hold_of(pin));
                    captured[pin] = 1'bx;
                end
            end
        end
    endtask
`endif

    // ACCESS
    always @(posedge CLK) begin
`ifdef SYNTHESIS
        captured = pins;
`else
        edge_time = $realtime;
        late_after_clock = '0;
        captured = delayed;
        if (HOLD_WAIT_NS > 0.0)
            #(HOLD_WAIT_NS);
        check_inputs;
`endif
        {data, address, write_n, select_n} = captured;

        if (select_n === 1'b0 && write_n === 1'b0) begin
            if (^address === 1'bx)
                for (index = 0; index < 16; index = index + 1)
                    storage[index] <= 16'bx;
            else
                storage[address] <= data;
        end else if (select_n === 1'b0 && write_n === 1'b1) begin
            read_word = (^address === 1'bx) ? 16'bx : storage[address];
            dout_latch <= #(DOUT_CHANGE_NS - HOLD_WAIT_NS) 16'bx;
            dout_latch <= #(DOUT_VALID_NS - HOLD_WAIT_NS) read_word;
        end else if (select_n !== 1'b1) begin
            // An unknown select or write enable may have written the word and has disturbed DOUT.
            if (write_n !== 1'b1) begin
                if (^address === 1'bx)
                    for (index = 0; index < 16; index = index + 1)
                        storage[index] <= 16'bx;
                else
                    storage[address] <= 16'bx;
            end
            dout_latch <= #(DOUT_CHANGE_NS - HOLD_WAIT_NS) 16'bx;
        end
    end

endmodule
