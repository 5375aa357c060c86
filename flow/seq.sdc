current_design seq

# chopping clock, 100 kHz
create_clock -name clk -period 10000 [get_ports clk]

# drivers, out from the state block's last inverter (8/16 um)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_8 [get_ports out]

# The latch's SR state changes out within tens of nanoseconds of the falling edge of clk and
# holds it for the rest of the period. 1 us covers the strobe delay, the decision at slow and
# cold and the state buffer with margin.
set_input_delay -clock clk -clock_fall -max 1000 [get_ports out]
set_input_delay -clock clk -clock_fall -min 0 [get_ports out]

# test_en passes the two-flop synchroniser and rst_n is tied to test_en in shaft_trip, so both
# are asynchronous and not timed. The release of rst_n needs no recovery or removal check,
# because the state registers reload their reset values until the synchronised test_en rises
# two periods later, and out_q and out_last are not read before then.
set_false_path -from [get_ports {test_en rst_n}]

# The tester sets start[5:0] before test_en rises and holds it until done. The code is first
# read at least 14 periods later, so the pins are static and not timed.
set_false_path -from [get_ports {start[*]}]

# sign and dac[5:0] drive gates of the test DAC's logic (about 10 fF with wire). They must
# settle 1 us before the next falling edge of clk, where the latch decides.
set_output_delay -clock clk -clock_fall -max 1000 [get_ports {sign dac[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {sign dac[*]}]
set_load 0.015 [get_ports {sign dac[*]}]

# trip_code[5:0] and done go to the driver chip's test interface
set_output_delay -clock clk -max 2000 [get_ports {trip_code[*] done}]
set_output_delay -clock clk -min 0 [get_ports {trip_code[*] done}]
set_load 0.02 [get_ports {trip_code[*] done}]
