.subckt eritau_strobe vdd vss clk strobe_en strobe_both strobe

* enable as it stood at the rising edge
* the latch closes while clk is high, so strobe_en changing just after the edge can neither cut nor start a pulse
xsample strobe_en clk vss vss vdd vdd enable_held sky130_fd_sc_hd__dlxtn_1
xclk_b clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1

* pulse requests, smallest drive since each only feeds one gate
xrise fired_rise clk enable_held vss vss vdd vdd pulse_rise sky130_fd_sc_hd__and3b_1
xfall clk fired_fall strobe_en strobe_both vss vss vdd vdd pulse_fall sky130_fd_sc_hd__and4bb_1
xpulse pulse_rise pulse_fall vss vss vdd vdd pulse sky130_fd_sc_hd__or2_1

* the width is a rising ramp followed by a falling one, each sensed by the same starved inverter,
* so a shift of the inverters' threshold lengthens one ramp and shortens the other
* gate oxide times the ramps rather than MIM, because MIM goes low and high with res_high_po
* a MIM ramp took 22.6 to 43.7 ns to reach half of vdd from ss_rc_low to ff_rc_high, this one 21.9 to 34.3 ns (by hand)

* rising ramp
xrise_res pulse ramp_rise vss sky130_fd_pr__res_high_po w=0.35 l=800 $ about 0.8 MOhm, half of vdd 28 ns into the ramp at tt with the gate below (by hand)
xrise_cap vdd ramp_rise vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ inverted over most of the ramp, long so that its gate length hardly moves with the corner
* tristate pull-down with its input tied high clears the ramp at once when the pulse ends
xclear vdd pulse vss vss vdd vdd ramp_rise sky130_fd_sc_hd__einvn_0

* rising ramp threshold, the inverter pulls down through 0.5 MOhm to limit its crossover current
xsense_rise ramp_rise rise_ground vss vdd vdd rise_tripped_b sky130_fd_sc_hd__inv_1
xsense_rise_res rise_ground vss vss sky130_fd_pr__res_high_po w=0.35 l=500
* low-power inverter restores the slow edge
xrise_done rise_tripped_b vss vss vdd vdd rise_tripped sky130_fd_sc_hd__clkinvlp_2
xfall_drive rise_tripped vss vss vdd vdd fall_drive sky130_fd_sc_hd__inv_1

* falling ramp, held at vdd until the rising ramp trips
xfall_res fall_drive ramp_fall vss sky130_fd_pr__res_high_po w=0.35 l=800 $ same as xrise_res
xfall_cap vss ramp_fall vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ inverted over most of the ramp, same area as xrise_cap
* tristate pull-up with its input tied low sets the ramp back to vdd at once when the pulse ends
xpreset vss pulse vss vss vdd vdd ramp_fall sky130_fd_sc_hd__einvn_0

* falling ramp threshold, the same starved inverter
xsense_fall ramp_fall fall_ground vss vdd vdd fall_tripped sky130_fd_sc_hd__inv_1
xsense_fall_res fall_ground vss vss sky130_fd_pr__res_high_po w=0.35 l=500
xfall_done fall_tripped vss vss vdd vdd done_b sky130_fd_sc_hd__clkinvlp_2
xdone done_b vss vss vdd vdd done sky130_fd_sc_hd__inv_1

* one flag per clock phase, set when the falling ramp trips and cleared in the other phase
xfired_rise clk_b fired_rise_b vss vss vdd vdd fired_rise sky130_fd_sc_hd__nor2_1
xfired_rise_b done fired_rise vss vss vdd vdd fired_rise_b sky130_fd_sc_hd__nor2_1
xfired_fall clk fired_fall_b vss vss vdd vdd fired_fall sky130_fd_sc_hd__nor2_1
xfired_fall_b done fired_fall vss vss vdd vdd fired_fall_b sky130_fd_sc_hd__nor2_1

* output, drive 1 is enough for two comparator clock gates
xout pulse vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
.ends
