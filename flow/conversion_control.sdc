# Conversion control at 5 MS/s

current_design conversion_control

# p1 is high for 95 ns of its 200 ns period, from 0 to 95 ns. The 10 MS/s rate is not timed here.
create_clock -name p1 -period 200 -waveform {0 95} [get_ports p1]
set_clock_uncertainty 0.2 [get_clocks p1]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# comparator codes
# Each code is valid in the window that its comparators' latching edge opens, one p1e or p2e fall, and that the
# next fall of the same phase closes. The phase's enable falls 1 ns before p1 or p2 does, and the latch decides
# within 3 ns, so the code settles by 2 ns after that phase falls and may change from 1 ns before it.
# ta and tf latch on p1e falling, tb on p2e falling, 5 ns ahead of p1 rising.
set_input_delay -clock p1 -clock_fall -max 2 [get_ports {ta[*] tf[*]}]
set_input_delay -clock p1 -clock_fall -min -1 [get_ports {ta[*] tf[*]}]
set_input_delay -clock p1 -max -3 [get_ports {tb[*]}]
set_input_delay -clock p1 -min -6 [get_ports {tb[*]}]

# asynchronous inputs
# pd and rst_n set or clear their registers at once and are released through the synchroniser or while the clock
# is gated, so no clock edge times them. We bound their delay to a tenth of the period and drop their hold and
# removal checks.
set_max_delay 20 -ignore_clock_latency -from [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]

# outputs
# en and pre must have settled before the clock gate passes p2, which rises 5 ns after p1 falls. dout and valid are
# held to the same edge, which leaves the reader 5 ns of setup before p2.
set_output_delay -clock p1 -clock_fall -max 5 [all_outputs]
set_output_delay -clock p1 -clock_fall -min 0 [all_outputs]
