eritau offset frames: six conversion frames with the input at cm, controller in d_cosim, code 8
.include ../cells/eritau_analog.spice
.include controller.inc

* tau at this sample from the offset bench, which turns two points of each frame's growth into its offset
.param tau_us = 38.5
.param code = 8

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad's resistance
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

* frame 0 auto-zeroes from 16.25 us, frames 1 to 6 convert
vrstn rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
ven en 0 {vdd}
vtrimovr trim_ovr 0 {vdd}
vt3 trim_in3 0 {vdd * floor(code / 8)}
vt2 trim_in2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim_in1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim_in0 0 {vdd * (code - 2 * floor(code / 2))}
vtau tau 0 {tau_us}

* the front end sits at the converter's cm, through 10 kOhm
efront front 0 cm 0 1
rfront front vin 10k

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog

xcontroller clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed eritau_controller

csign sign 0 2f
cvalid valid 0 2f
ctrimmed trimmed 0 2f

.save v(xanalog.va) v(cm) v(xanalog.xcore.vaz) v(tau)
.options reltol=1e-3 method=gear klu
.tran 0.1u 2.75m

.control
set xtrtol=7
run
let grow = v(xanalog.va) - v(cm)
meas tran tau_at find v(tau) at=1u
let g100 = exp(100 / tau_at)
let g160 = exp(160 / tau_at)

* amp closes 161.25 us into each frame; the growth 100 and 160 us later gives the offset d
let frame = 1
while frame le 6
  let amp_at = 16.25e-6 + frame * 400e-6 + 161.25e-6
  let at100 = amp_at + 100e-6
  let at160 = amp_at + 160e-6
  let at_vaz = amp_at - 11.35e-6
  meas tran x100 find grow at=$&at100
  meas tran x160 find grow at=$&at160
  meas tran vaz_left find v(xanalog.xcore.vaz) at=$&at_vaz
  let frame_uv = 1e6 * (x160 - x100) / (g160 - g100)
  let vaz_mv = 1e3 * vaz_left
  echo "frame $&frame: offset $&frame_uv uV, vaz when az opens $&vaz_mv mV"
  let frame = frame + 1
end
.endc
.end
