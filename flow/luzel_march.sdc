current_design luzel_march

# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set soc_inputs [get_ports {rst_n start}]
set soc_outputs [get_ports {done fail}]
set macro_inputs [get_ports {csb web addr[*] din[*]}]
set macro_outputs [get_ports {dout[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $soc_inputs
# The macro's DOUT driver (PMOS 1.26 um, NMOS 0.65 um wide) is about an inv_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $macro_outputs

# done and fail each drive one flip-flop
set flop_d 0.0
foreach pin [get_lib_pins */sky130_fd_sc_hd__dfxtp_1/D] {
    set flop_d [expr {max($flop_d, [get_property $pin capacitance])}]
}
set_load $flop_d $soc_outputs

# march_flow.py writes one set_load line for each macro input, from the gate areas in the macro's
# netlist. Without the file the read stops, rather than leaving those ports unloaded.
source $::env(MARCH_LOADS)

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers, because the SoC's tree balances the macro's
# CLK pin against this block's registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The macro captures CSB, WEB, ADDR and DIN at CLK rising with a setup time of about 2 ns at the slow
# corner, which 2.5 ns covers. Its hold time is negative (-0.33 ns at the fast corner), so -min 0 keeps
# 0.33 ns in hand.
set_output_delay {*}$outside -max 2.5 $macro_inputs
set_output_delay {*}$outside -min 0.0 $macro_inputs

# DOUT is valid at most 5 ns after CLK rises and holds until about 1 ns after it. The 5 ns is taken at a
# flip-flop input, so the inv_1's own delay on top of it is a small pessimism.
set_input_delay {*}$outside -max 5.0 $macro_outputs
set_input_delay {*}$outside -min 1.0 $macro_outputs

# Reset and start come from the SoC's own flip-flops, and done and fail go to them. The SoC's side of
# each path gets 5 ns of the cycle.
set_input_delay {*}$outside -max 5.0 $soc_inputs
set_input_delay {*}$outside -min 0.0 $soc_inputs
set_output_delay {*}$outside -max 5.0 $soc_outputs
set_output_delay {*}$outside -min 0.0 $soc_outputs
