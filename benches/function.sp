eritau function: start-up trim, then +1, -1, +80 and -80 mV with the controller in d_cosim
.include ../cells/eritau_analog.spice
.include controller.inc

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad's resistance
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

vrstn rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
ven en 0 {vdd}
vtrimovr trim_ovr 0 0
vtrimin trim_in 0 0

* front end: the sample rides on a copy of the converter's cm, through 10 kOhm. The copy is referred
* to ground, as the front end's output stage is, so the sample's charge does not return through cm.
* Frame 0 auto-zeroes, frames 1 to 8 search, frame 9 auto-zeroes at the final code, and frames 10 to
* 13 convert; each value is set 50 us into its frame, before its sample phase
.param frame = {160 / fclk}
.param first = {10u + 10 * frame + 50u}
ecopy copy 0 cm 0 1
vsig front copy pwl(0 0 {first} 0 {first + 1u} 1m {first + frame} 1m {first + frame + 1u} -1m
+ {first + 2 * frame} -1m {first + 2 * frame + 1u} 80m {first + 3 * frame} 80m {first + 3 * frame + 1u} -80m)
rfront front vin 10k

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog

xcontroller clk rst_n en trim_ovr trim_in trim_in trim_in trim_in cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed eritau_controller

* controller outputs load like the next stage's flip-flop inputs
csign sign 0 2f
cvalid valid 0 2f
ctrimmed trimmed 0 2f

.save v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(trimmed)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm) v(xanalog.va) v(xanalog.xcore.vaz)
* reltol of 1e-3 takes a frame from 180 s to 75 s of CPU, and KLU a further third
.options reltol=1e-3 method=gear klu
.tran 0.1u 5.65m

.control
* ngspice drops trtol to 1 when XSPICE devices are present, which nearly doubles the time points
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
wrdata function_wave.txt v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trimmed) v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm)
.endc
.end
