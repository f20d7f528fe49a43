# Conversion control onto sky130_fd_sc_hd, for the transistor-level benches

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/synth

# kit cells stay black boxes, so the clock-gate instance is kept as written
read_liberty -lib $liberty
read_slang --threads 1 --top conversion_control rtl/conversion_control.sv
hierarchy -check -top conversion_control

synth -top conversion_control -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge

# constants from tie cells
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1

tee -o $out/conversion_control.stat stat -liberty $liberty
write_verilog -noattr $out/conversion_control.v
write_json $out/conversion_control.json
