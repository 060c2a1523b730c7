# trim_search constraints

current_design trim_search

# Clock
# The controller runs on the SoC's system clock, and 48 MHz (20.8 ns) is the fastest one that the datasheet allows
# for it. The transistor benches run the search on the macro at 10 ns, which leaves the macro less time than this.
set period 20.8
create_clock -name clk -period $period [get_ports clk]

# Ports
# cs, we, addr, din and trim are captured by the macro's rising clk, half a period after the controller's edge, and
# dout settles within the macro's low phase, which that edge starts. Each port therefore gets half a period, and start
# and rst_n, from the SoC's logic, get the same.
set half [expr {$period / 2.0}]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max $half $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $half [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drivers and loads
# 20 fF stands for a macro pin and its wire; the macro's pin capacitance is not extracted yet.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# Read data
# dout changes only in the cycle after a read's access starts (WaitA, WaitB), and only CheckA and CheckB use it, a
# cycle later. Its paths therefore get two cycles, and hold stays at the launch edge.
set_multicycle_path -setup 2 -from [get_ports dout*]
set_multicycle_path -hold 1 -from [get_ports dout*]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
