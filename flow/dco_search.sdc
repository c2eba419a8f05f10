current_design dco_search

# CLOCK
set clk_period 40.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Each output drives one sg13g2_buf_2 next to the tail DAC, 10 fF with its wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORT DELAYS
# Port delays count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before.
source $::env(CLOCK_ARRIVAL_TCL)
set outside [at_mean_arrival clk]

# The comparator decides on the falling edge and its SR latch holds ABOVE
# until the next one. The 5 ns allow for a slow decision near the trip.
set_input_delay {*}$outside -clock_fall -max 5.0 [get_ports above]
set_input_delay {*}$outside -clock_fall -min 0.2 [get_ports above]

# A new code must reach the DAC 17 ns before the falling edge that judges it,
# which leaves the tank 10 ns, the detector 5 ns and the comparator 2 ns.
set_output_delay {*}$outside -clock_fall -max 17.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 [all_outputs]

# ASYNCHRONOUS ENABLE
# EN clears every register at once and is released through the two-flop
# synchroniser, so it keeps a bound on its delay but no removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
