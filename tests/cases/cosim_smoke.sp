eritau controller in d_cosim, two frames with a stand-in comparator
.param vdd=1.8
.include ../../benches/controller.inc

vclk clk 0 pulse(0 {vdd} 1.25u 10n 10n 1.24u 2.5u)
vrst rst_n 0 pwl(0 0 10.3u 0 10.31u {vdd})
ven en 0 {vdd}
vovr trim_ovr 0 {vdd}
vtrim3 trim_in3 0 {vdd}
vtrim2 trim_in2 0 0
vtrim1 trim_in1 0 {vdd}
vtrim0 trim_in0 0 0

xctl clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed
+ eritau_controller

* sample node in volts from cm, grown with tau = 40 us while amp is closed
vin vin 0 5m
cva va 0 1n
bva 0 va i = 1n * ((v(amp) > {vdd/2} ? v(va) / 40u : 0)
+ + (v(smp) > {vdd/2} ? (v(vin) - v(va)) / 100n : 0)
+ + (v(rst) > {vdd/2} ? -v(va) / 100n : 0))

* clocked comparators strobed at rising edges while strobe_en is high
asample [clk strobe_en %vd(va thp) %vd(thn va)] [d_clk d_strobe d_above d_below] sense
vthp thp 0 0.1
vthn thn 0 -0.1
astrobe [d_clk d_strobe] d_fire gate
alatch_hi d_above d_fire null null d_hi d_hi_n latch
alatch_lo d_below d_fire null null d_lo d_lo_n latch
adrive [d_hi d_lo] [cmp_hi cmp_lo] drive
.model sense adc_bridge(in_low=0 in_high=0)
.model gate d_and
.model latch d_dff
.model drive dac_bridge(out_low=0 out_high={vdd})

.options noinit

.control
set num_threads=1
tran 20n 825u
meas tran t_amp when v(amp)=0.9 rise=1
meas tran t_open when v(amp)=0.9 fall=1
meas tran t_valid when v(valid)=0.9 rise=1
meas tran t_valid_end when v(valid)=0.9 fall=1
let n = length(time) - 1
let high = 0.9
let code = (v(code6)[n] gt high) * 64 + (v(code5)[n] gt high) * 32 + (v(code4)[n] gt high) * 16
+ + (v(code3)[n] gt high) * 8 + (v(code2)[n] gt high) * 4 + (v(code1)[n] gt high) * 2 + (v(code0)[n] gt high)
let trim = (v(trim3)[n] gt high) * 8 + (v(trim2)[n] gt high) * 4 + (v(trim1)[n] gt high) * 2 + (v(trim0)[n] gt high)
let sign = v(sign)[n] gt high
let trimmed = v(trimmed)[n] gt high
let amp_us = t_amp * 1e6
let open_us = t_open * 1e6
let valid_us = t_valid * 1e6
let valid_width_us = (t_valid_end - t_valid) * 1e6
print code sign trim trimmed amp_us open_us valid_us valid_width_us
.endc
.end
