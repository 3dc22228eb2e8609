current_design selftest

# CLOCKS
create_clock -name tclk -period 100 [get_ports tclk]

# inc is the converter's event pulse, high for as little as 1 ns at up to 100 MHz.
create_clock -name inc -period 10 -waveform {0 1} [get_ports inc]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -max 20 -clock tclk [get_ports {pass count[*]}]
set_output_delay -min 0 -clock tclk [get_ports {pass count[*]}]

# ASYNCHRONOUS RESET

# test clears every flop at once. Its release is retimed by reset_sync, and every other flop
# holds its reset value until run rises, so a removal check is not needed. The reset net keeps a
# bound of one inc period.
set_max_delay 10 -from [get_ports test]
set_false_path -hold -from [get_ports test]

# short_if drives the input gates, not the tester, so it has a bound of one inc period in place
# of an output delay. The gates open within that time of test falling.
set_max_delay 10 -to [get_ports short_if]

# CLOCK DOMAIN CROSSINGS

# The crossings are named by register pins, not by clocks, because OpenSTA drops the pulse-width
# check of a clock that an exception starts from, and inc can be as short as 1 ns.

# window enters the inc domain through the two flops of window_sync. A bound of one inc period
# leaves the first stage its settling time.
set_max_delay 10 -ignore_clock_latency \
    -from [all_registers -clock tclk -clock_pins] -to [all_registers -clock inc -data_pins]
set_false_path -hold \
    -from [all_registers -clock tclk -clock_pins] -to [all_registers -clock inc -data_pins]

# events is taken into count three tclk periods after window_sync falls, when the counter is
# quiet. A bound of one tclk period keeps that margin.
set_max_delay 100 -ignore_clock_latency \
    -from [all_registers -clock inc -clock_pins] -to [all_registers -clock tclk -data_pins]
set_false_path -hold \
    -from [all_registers -clock inc -clock_pins] -to [all_registers -clock tclk -data_pins]

# STATIC PINS

# The tester sets lim_lo and lim_hi before test rises and holds them through the run.
set_false_path -from [get_ports {lim_lo[*] lim_hi[*]}]
