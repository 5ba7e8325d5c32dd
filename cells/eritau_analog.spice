.subckt eritau_analog vdd vss vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo

* references
xbias vdd vss vbp vbp_comparator eritau_bias
xladder vref vss ladder_on ladder_off cm vthp vthn tap16 tap128 eritau_ladder

* switch drivers: each phase makes its own en and enb from the controller's level
* inv_1 is enough, since each pair drives the gates of one or two switches, a few fF
xdrst1 rst vss vss vdd vdd rst_off sky130_fd_sc_hd__inv_1
xdrst2 rst_off vss vss vdd vdd rst_on sky130_fd_sc_hd__inv_1
xdsmp1 smp vss vss vdd vdd smp_off sky130_fd_sc_hd__inv_1
xdsmp2 smp_off vss vss vdd vdd smp_on sky130_fd_sc_hd__inv_1
xdsel_in1 sel_in vss vss vdd vdd sel_in_off sky130_fd_sc_hd__inv_1
xdsel_in2 sel_in_off vss vss vdd vdd sel_in_on sky130_fd_sc_hd__inv_1
xdsel_t161 sel_t16 vss vss vdd vdd sel_t16_off sky130_fd_sc_hd__inv_1
xdsel_t162 sel_t16_off vss vss vdd vdd sel_t16_on sky130_fd_sc_hd__inv_1
xdsel_t1281 sel_t128 vss vss vdd vdd sel_t128_off sky130_fd_sc_hd__inv_1
xdsel_t1282 sel_t128_off vss vss vdd vdd sel_t128_on sky130_fd_sc_hd__inv_1
xdaz1 az vss vss vdd vdd az_off sky130_fd_sc_hd__inv_1
xdaz2 az_off vss vss vdd vdd az_on sky130_fd_sc_hd__inv_1
xdocm1 ocm vss vss vdd vdd ocm_off sky130_fd_sc_hd__inv_1
xdocm2 ocm_off vss vss vdd vdd ocm_on sky130_fd_sc_hd__inv_1
xdamp1 amp vss vss vdd vdd amp_off sky130_fd_sc_hd__inv_1
xdamp2 amp_off vss vss vdd vdd amp_on sky130_fd_sc_hd__inv_1
xdladder1 ladder_en vss vss vdd vdd ladder_off sky130_fd_sc_hd__inv_1
xdladder2 ladder_off vss vss vdd vdd ladder_on sky130_fd_sc_hd__inv_1

* sampling, auto-zero and regeneration
xcore vdd vss vin tap16 tap128 cm va vbp trim3 trim2 trim1 trim0
+ rst_on rst_off smp_on smp_off sel_in_on sel_in_off sel_t16_on sel_t16_off sel_t128_on sel_t128_off az_on az_off ocm_on ocm_off amp_on amp_off eritau_core

* window comparators, strobed by the one-shot and on while the ladder is
* buf_1 on the clock and on each decision, as each drives one gate or the controller's input
xclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_1
xstrobe vdd vss clk_buf strobe_en strobe_both strobe eritau_strobe
xcmphi vdd vss vbp_comparator ladder_on ladder_off va vthp strobe hi_p hi_n eritau_comparator
xcmplo vdd vss vbp_comparator ladder_on ladder_off vthn va strobe lo_p lo_n eritau_comparator
xbhi hi_p vss vss vdd vdd cmp_hi sky130_fd_sc_hd__buf_1
xblo lo_p vss vss vdd vdd cmp_lo sky130_fd_sc_hd__buf_1

* estimated wire loads until the blocks are drawn
cwcm cm vss 40f
cwvthp vthp vss 20f
cwvthn vthn vss 20f
cwtap16 tap16 vss 20f
cwtap128 tap128 vss 20f
cwvbp vbp vss 20f
cwvbpcomparator vbp_comparator vss 20f
.ends
