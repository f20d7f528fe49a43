current_design conversion_control
create_clock -name p1 -period 200.0000 -waveform {0.0000 95.0000} [get_ports {p1}]
set_propagated_clock [get_clocks {p1}]
set_clock_uncertainty 0.2000 p1
