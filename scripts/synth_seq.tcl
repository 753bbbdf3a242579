yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

# READ
read_liberty -lib $liberty
read_slang rtl/visnel_seq.sv --top visnel_seq
hierarchy -check -top visnel_seq

# MAP
synth -top visnel_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow* -dont_use *clkdlybuf* -dont_use *dlygate*
# The gated clock feeds every flip-flop, and ABC drives it from the weakest
# AND. Its slow edge raced the synchroniser at transistor level, so the gate
# is upsized here.
select -assert-count 1 w:gated_clk %ci2 t:*__and2_* %i
chtype -set sky130_fd_sc_hd__and2_4 w:gated_clk %ci2 t:*__and2_* %i

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# WRITE
tee -o $out/visnel_seq.stat stat -liberty $liberty
write_verilog -noattr $out/visnel_seq.v
write_json $out/visnel_seq.json
