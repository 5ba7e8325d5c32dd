eritau standby: +1 and -1 mV after a standby that left vaz 0.5 V off, then 0.12 mV after a late decision
.include ../cells/eritau_analog.spice
.include controller.inc

* the code that the start-up search chooses at ff_hot with the drawn core (convert bench, code 6 for the
* OTA with the sliced auxiliary pair), set through trim_ovr: a wrong code misreads +-1 mV by its tau error
.param code = 6

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad's resistance
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

* frame 0 auto-zeroes from 16.25 us, frame 1 stands by, en is sampled high at the start of frame 2,
* frames 2 and 3 auto-zero, frames 4 to 7 convert
.param frame = {160 / fclk}
.param start = 16.25u
vrstn rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
ven en 0 pwl(0 0 {start + 1.5 * frame} 0 {start + 1.5 * frame + 5n} {vdd})
vtrimovr trim_ovr 0 {vdd}
vt3 trim_in3 0 {vdd * floor(code / 8)}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim_in0 0 {vdd * (code - 2 * floor(code / 2))}

* drift of the stored offset during the standby: vaz is pulled to cm + 0.5 V through 1 MOhm for most
* of frame 1 and released before en rises
vdrift drift 0 {0.5 * vref + 0.5}
vpull pull 0 pwl(0 0 {start + 1.1 * frame} 0 {start + 1.1 * frame + 5n} 1 {start + 1.45 * frame} 1
+ {start + 1.45 * frame + 5n} 0)
spull drift xanalog.xcore.vaz pull 0 pullswitch
.model pullswitch sw(vt=0.5 ron=1meg roff=1e15)

* front end: +1 mV for frame 4 and -1 mV for frame 5, then -0.6 mV, which decides late, and
* 0.12 mV, which must not decide; each is set 50 us into its frame, before its sample
.param first = {start + 4 * frame + 50u}
ecopy copy 0 cm 0 1
vsig front copy pwl(0 0 {first} 0 {first + 1u} 1m {first + frame} 1m {first + frame + 1u} -1m
+ {first + 2 * frame} -1m {first + 2 * frame + 1u} -0.6m {first + 3 * frame} -0.6m
+ {first + 3 * frame + 1u} 0.12m)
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

.save v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(trimmed)
+ v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm) v(xanalog.xcore.vaz)
* the function bench's settings
.options reltol=1e-3 method=gear klu
.tran 0.1u {start + 8 * frame + 10u}

.control
set xtrtol=7
run
* end of the pull, start + 1.45 frames
meas tran vaz_off find v(xanalog.xcore.vaz) at=596.25u
let vaz_drift_v = vaz_off - 0.5
print vaz_drift_v
set wr_singlescale
set wr_vecnames
wrdata function_wave.txt v(valid) v(sign) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(trimmed) v(trim3) v(trim2) v(trim1) v(trim0) v(smp) v(vin) v(cm)
.endc
.end
