eritau convert: conversions at a fixed trim code with the controller in d_cosim
.include @header@
.include @netlist@
.include @root@/cells/eritau_analog.spice
.include @controller@

.param code = @code@

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad's resistance
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

* reset, then frame 0 auto-zeroes and frames 1 on convert at the given code
vrstn rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
ven en 0 {vdd}
vtrimovr trim_ovr 0 {vdd}
vt3 trim_in3 0 {vdd * floor(code / 8)}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim_in0 0 {vdd * (code - 2 * floor(code / 2))}

* front end: the sample rides on the converter's own cm, through 10 kOhm
vsig sig 0 pwl(@signal@)
efront front cm sig 0 1
rfront front vin 10k

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog

xcontroller clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed eritau_controller

* controller outputs load like the next stage's flip-flop inputs
csign sign 0 2f
cvalid valid 0 2f
ctrimmed trimmed 0 2f

* the function bench's settings, which the decision bench holds against a 50 ps step
.options reltol=1e-3 method=gear klu

.control
* ngspice cuts trtol from 7 to 1 once an XSPICE device is present, which more than doubles the time
* points at every clock edge. The bridges drive only gates, so the analog default is restored
set xtrtol=7
save v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(trimmed)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm)
tran @step@ @stop@
set wr_singlescale
set wr_vecnames
wrdata convert_wave.txt v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trimmed) v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm)
.endc
.end
