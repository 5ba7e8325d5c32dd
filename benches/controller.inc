.subckt eritau_controller clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed

asense [clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo]
+ [d_clk d_rst_n d_en d_trim_ovr d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_cmp_hi d_cmp_lo]
+ controller_sense

alogic [d_clk d_rst_n d_en d_trim_ovr d_trim_in3 d_trim_in2 d_trim_in1 d_trim_in0 d_cmp_hi d_cmp_lo]
+ [d_ladder_en d_rst d_smp d_sel_in d_sel_t16 d_sel_t128 d_az d_ocm d_amp d_strobe_en d_strobe_both
+ d_trim3 d_trim2 d_trim1 d_trim0 d_sign d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_trimmed] controller_logic

adrive [d_ladder_en d_rst d_smp d_sel_in d_sel_t16 d_sel_t128 d_az d_ocm d_amp d_strobe_en d_strobe_both
+ d_trim3 d_trim2 d_trim1 d_trim0 d_sign d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_valid d_trimmed]
+ [ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed]
+ controller_drive

.model controller_sense adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model controller_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model controller_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/eritau_controller.vvp"])
.ends eritau_controller
