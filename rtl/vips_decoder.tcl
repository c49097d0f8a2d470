# Decoder onto sky130_fd_sc_hd, two-module hierarchy kept
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_verilog -sv rtl/vips_decoder.sv
hierarchy -check -top vips_decoder
synth -top vips_decoder

# mapping
# The power-gating (lpflow) and probe cells are kept out, because they are no logic of ours.
read_liberty -lib $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# no constant or jumper may reach the SPICE, since write_spice makes a 0 V source of a jumper
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o build/decoder/stat.txt stat

# netlists
# write_spice leaves the top module unwrapped, so it loses its top mark first. The blackbox
# Verilog gives the port order that write_spice used for each cell.
setattr -mod -unset top vips_decoder
write_spice build/decoder/raw.spice
write_verilog -noattr build/decoder/vips_decoder.v
write_verilog -blackboxes -noattr build/decoder/cells.v
