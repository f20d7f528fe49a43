# p1 waveform after global route

# The stock global route step recreates p1 from its period alone, so every later step would see a fall at 100 ns in
# place of 95 ns. We read the design's SDC again before the step writes its SDC for routing and the final report.
read_sdc $::env(CONTROL_SDC)
set_propagated_clock [all_clocks]
