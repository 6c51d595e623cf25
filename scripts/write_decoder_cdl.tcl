# Decoder gate netlist to CDL

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set out_dir build/decoder

# read the kit views and the synthesised netlist
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $out_dir/decoder_gates.v
link_design decoder

# write with the kit CDL as masters
write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl $out_dir/decoder.cdl
puts "wrote $out_dir/decoder.cdl"
