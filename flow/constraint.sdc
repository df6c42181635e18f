# kei-split logic constraints

current_design kei_split_digital

# Time clear and preset to Q
# OpenSTA leaves these arcs out by default, and the check of the output register against the loop's clear runs
# through them.
set ::sta_preset_clear_arcs_enabled 1

# Clocks
# READY never comes closer than 10 ns, so the loop is closed as a 100 MHz strobe.
create_clock -name READY -period 10 [get_ports ready]
create_clock -name CLK -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate early and late delays by 5 %
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {ready dout track}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n}]
set_load 0.02 [all_outputs]

# Decision from the latch
# DOUT settles at least 0.3 ns before READY rises. The latch's set-reset stage holds it through the latch
# reset until the next decision, which leads the next READY, at least 10 ns later, by at most 1.07 ns.
set_input_delay -clock READY -max 9.7 [get_ports dout]
set_input_delay -clock READY -min 8.9 [get_ports dout]

# Trial code and DONE within 3 ns of READY
set_output_delay -clock READY -max 7 [get_ports {trial[*] done}]
set_output_delay -clock READY -min 0 [get_ports {trial[*] done}]

# Loop clear from the clock generator
# TRACK rises 3.79 ns (ff_hot) to 8.13 ns (ss_cold) after the buffered clock that also drives the CLK port,
# in a transient of the clock generator alone at the five corners. Its fall at the hold edge is timed from the rising edge as
# well, which is pessimistic against READY, whose first edge comes after the settling delay.
set_input_delay -clock CLK -min 3.7 [get_ports track]
set_input_delay -clock CLK -max 8.2 [get_ports track]

# Code and VALID within 100 ns of CLK
set_output_delay -clock CLK -max 900 [get_ports {code[*] valid}]
set_output_delay -clock CLK -min 0 [get_ports {code[*] valid}]

# Clear of the trial code and DONE
# The clock generator tristates the drivers and stops the latch clock from the rising clock edge, ahead of
# TRACK, so the clear reaching these outputs has no timing of its own.
set_false_path -from [get_ports track] -to [get_ports {trial[*] done}]

# Loop to output register
# The tenth decision comes at most 283 ns after the hold edge, so READY never rises near a rising CLK edge.
# A conversion still running at that edge leaves DONE low and is marked by VALID. The crossing is bounded
# by one READY period, and its hold is not checked.
set_max_delay 10 -ignore_clock_latency -from [get_clocks READY] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks READY] -to [get_clocks CLK]

# Asynchronous reset
# RST_N has no clock. It must reach every register within one READY period, and its release is not checked
# against either clock.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports rst_n]
