.subckt eritau_strobe vdd vss clk strobe_en strobe_both strobe

* enable as it stood at the rising edge
* the latch closes while clk is high, so strobe_en changing just after the edge can neither cut nor start a pulse
xsample strobe_en clk vss vss vdd vdd enable_held sky130_fd_sc_hd__dlxtn_1
xclk_b clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1

* pulse requests, smallest drive since each only feeds one gate
xrise fired_rise clk enable_held vss vss vdd vdd pulse_rise sky130_fd_sc_hd__and3b_1
xfall clk fired_fall strobe_en strobe_both vss vss vdd vdd pulse_fall sky130_fd_sc_hd__and4bb_1
xpulse pulse_rise pulse_fall vss vss vdd vdd pulse sky130_fd_sc_hd__or2_1

* timing ramp, about 1.45 MOhm into 50 fF including the resistor's own capacitance
* about 1550 um of resistor gives the least switched charge for this time constant
xramp_res pulse ramp vss sky130_fd_pr__res_high_po w=0.35 l=1550
xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* tristate pull-down with its input tied high clears the ramp at once when the pulse ends
xclear vdd pulse vss vss vdd vdd ramp sky130_fd_sc_hd__einvn_0

* ramp threshold
* the inverter pulls down through 0.5 MOhm, which limits its crossover current and raises its threshold
* at the fast corner, so the width moves by under 20% between corners while RC moves by 1.7 times
xsense ramp sense_ground vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xsense_res sense_ground vss vss sky130_fd_pr__res_high_po w=0.35 l=500
* low-power inverter restores the slow edge before it reaches the latches
xdone done_b vss vss vdd vdd done sky130_fd_sc_hd__clkinvlp_2

* one flag per clock phase, set when the ramp trips and cleared in the other phase
xfired_rise clk_b fired_rise_b vss vss vdd vdd fired_rise sky130_fd_sc_hd__nor2_1
xfired_rise_b done fired_rise vss vss vdd vdd fired_rise_b sky130_fd_sc_hd__nor2_1
xfired_fall clk fired_fall_b vss vss vdd vdd fired_fall sky130_fd_sc_hd__nor2_1
xfired_fall_b done fired_fall vss vss vdd vdd fired_fall_b sky130_fd_sc_hd__nor2_1

* output, drive 1 is enough for two comparator clock gates
xout pulse vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
.ends
