eritau power: one conversion of +1 mV at code 8, analog supply and reference
.include ../cells/eritau_analog.spice
.include controller.inc

vdd vdd_src 0 {vdd}
vsupply vdd_src vdd 0
vref vref_src 0 {vref}
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 1.25u 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k
vrstn rst_n 0 pwl(0 0 10u 0 10.005u {vdd})
ven en 0 {vdd}
vtrimovr trim_ovr 0 {vdd}
vcode3 trim_in3 0 {vdd}
vcode0 trim_in0 0 0

ecopy copy 0 cm 0 1
vsig front copy 1m
rfront front vin 10k

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp
+ strobe_en strobe_both trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog
xcontroller clk rst_n en trim_ovr trim_in3 trim_in0 trim_in0 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed eritau_controller
csign sign 0 2f
cvalid valid 0 2f

* the function bench's settings but for KLU, with which the operating point of this deck fails
.options reltol=1e-3 method=gear
.save i(vsupply) i(vref) v(vdd) v(vref_src)
.tran 0.1u 830u

.control
* ngspice drops trtol to 1 when XSPICE devices are present, which nearly doubles the time points
set xtrtol=7
run
* the frame after the first auto-zero frame holds the conversion
let p_supply = v(vdd) * i(vsupply)
let p_ref = -v(vref_src) * i(vref)
meas tran supply_avg avg p_supply from=420u to=820u
meas tran ref_avg avg p_ref from=420u to=820u
let supply_uw = 1e6 * supply_avg
let reference_uw = 1e6 * ref_avg
print supply_uw reference_uw
.endc
.end
