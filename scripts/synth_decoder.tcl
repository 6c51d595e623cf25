# Decoder synthesis to sky130_fd_sc_hd

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/decoder

# keep to plain cells that the stock flow also allows
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *_0}
file mkdir $out_dir

# read and elaborate
yosys read_slang rtl/decoder.sv --top decoder
yosys hierarchy -check -top decoder

# map generic logic
yosys synth -top decoder -flatten
yosys opt_clean -purge

# map flops and gates to the kit
yosys dfflibmap {*}$avoid -liberty $liberty
yosys abc {*}$avoid -liberty $liberty
yosys setundef -zero
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# report and write
yosys tee -o $out_dir/decoder_stat.txt stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $out_dir/decoder_gates.v
