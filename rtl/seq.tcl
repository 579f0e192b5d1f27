yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# MAP
read_slang rtl/seq.sv
synth -top seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
stat -liberty $liberty

# WRITE
read_liberty -lib $liberty
write_verilog -noattr build/seq/seq.v
write_json build/seq/seq.json
