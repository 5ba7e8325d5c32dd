set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

if {[catch {
  read_liberty $liberty
  read_verilog $root/build/rtl/eritau_controller.synth.v
  link_design eritau_controller
  create_clock -name clk -period 2500 [get_ports clk]

  # activity of one conversion frame from the gate-level simulation
  read_vcd -scope controller_tb/dut $root/build/rtl/controller_frame.vcd
  report_activity_annotation
  report_power

  set total [lindex [sta::design_power [sta::cmd_scene]] 3]
  if {!([string is double -strict $total] && $total > 0)} {
    error "no power figure from the frame's activity"
  }
} message]} {
  puts stderr "controller power: $message"
  exit 1
}

puts [format "controller_uw = %.4f" [expr {$total * 1e6}]]
