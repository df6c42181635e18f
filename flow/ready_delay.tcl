# READY insertion delay

# Delay READY ahead of the clock tree
# DOUT leads READY by as little as 0.3 ns, less than the decision logic and the flip-flops' setup time at
# the slow corner. About 1 ns of delay (0.35 ns at the fast corner) moves the capture late enough, and it
# comes out of the 3 ns from READY to the trial code.
insert_buffer -buffer_cell sky130_fd_sc_hd__clkdlybuf4s50_2 -net ready -buffer_name ready_delay
