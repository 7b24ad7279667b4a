# cal_sar constraints

current_design cal_sar

# LAUNCH, 10 MHz
create_clock -name launch -period 100.0 -waveform {0 50} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks launch]
set_clock_uncertainty -hold 0.05 [get_clocks launch]
set_clock_transition 0.15 [get_clocks launch]

# Drivers and loads
# Every trim bit and pulse_en carry the load of trim[4], the largest: its switch gates in the line's twelve delay
# cells and the two replica cells, with the wire, come to about 0.4 pF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.4 [get_ports {trim[*] pulse_en}]
set_load 0.02 [get_ports {cal_en cal_done}]

# Derates of 5% on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# EARLY from the phase detector
# The detector decides about 1.35 ns after the rising edge of LAUNCH, and cal_sar samples it on the falling edge.
set_input_delay -clock launch -max 2.0 [get_ports early]
set_input_delay -clock launch -min 1.0 [get_ports early]

# Outputs to the delay line and detector, settled well before the next launch
set_output_delay -clock launch -max 10.0 [all_outputs]
set_output_delay -clock launch -min 0.0 [all_outputs]

# Reset and override pins, asynchronous to LAUNCH
# Their release is not timed against the clock. Only count[0] can change on the first falling edge after the
# clear lifts, so a release inside the recovery window moves the end of the wait by one cycle at most. A path
# through to an output is bounded at 15 ns because the output's own 10 ns budget is taken from it, which leaves
# 5 ns inside the block.
set asynchronous [get_ports {rst_n override_en override_code[*]}]
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous -to [all_registers -async_pins]
set_max_delay 15.0 -from $asynchronous -to [all_outputs]
set_false_path -hold -from $asynchronous
