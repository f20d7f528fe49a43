current_design conversion_control
create_clock -name p1 -period 200.0000 [get_ports {p1}]
set_propagated_clock [get_clocks {p1}]
set_clock_uncertainty 0.2000 p1
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
