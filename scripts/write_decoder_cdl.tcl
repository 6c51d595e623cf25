# Routed decoder to CDL

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd

# read the final database of the flow
read_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $::env(DECODER_RESULTS)/6_final.odb

# write with the kit CDL as masters
write_cdl -masters $kit/cdl/sky130_fd_sc_hd.cdl $::env(DECODER_CDL)
puts "wrote $::env(DECODER_CDL)"
