yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $root/build/rtl

read_liberty -lib $liberty
read_slang $root/rtl/eritau_controller.sv
synth -top eritau_controller -flatten

# the lpflow cells are for power-gated domains
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

check -assert
tee -o $out/eritau_controller.synth.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex $out/eritau_controller.synth.v
