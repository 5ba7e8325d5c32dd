eritau offset: one frame with the input at cm, code 8, from the auto-zeroed state
.include ../cells/eritau_analog.spice

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

* the front end sits at the converter's cm, through 10 kOhm
efront front 0 cm 0 1
rfront front vin 10k

* the last 15 us of auto-zero, then park, sample and amplify, with the controller's edges
* the operating point is the settled auto-zero, and starting at clock 2 instead moved vos by under
* 0.01 uV (tt, 70 C)
vrst rst 0 pwl(0 {vdd} 17.5u {vdd} 17.501u 0)
vaz az 0 pwl(0 {vdd} 15u {vdd} 15.001u 0)
vocm ocm 0 pwl(0 0 16.25u 0 16.251u {vdd} 35u {vdd} 35.001u 0)
vsmp smp 0 pwl(0 0 18.75u 0 18.751u {vdd} 35u {vdd} 35.001u 0)
vselin sel_in 0 pwl(0 0 18.75u 0 18.751u {vdd} 35u {vdd} 35.001u 0)
vamp amp 0 pwl(0 0 36.25u 0 36.251u {vdd})
vstrobe strobe_en 0 pwl(0 0 36.25u 0 36.251u {vdd})
vladder ladder_en 0 {vdd}
vidle idle 0 0
vcode trim3 0 {vdd}

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in idle idle az ocm amp
+ strobe_en idle trim3 idle idle idle cmp_hi cmp_lo eritau_analog
chi cmp_hi 0 2f
clo cmp_lo 0 2f

.save v(xanalog.va) v(cm) v(xanalog.xcore.vaz)
* reltol of 1e-3 moved vos by 0.9 uV against 1e-4 (tt, 70 C) and halves the time
.options reltol=1e-3 method=gear klu
.tran 0.1u 275u

.control
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=136.25u
meas tran late find grow at=266.25u
meas tran cm_at_az find v(cm) at=14u
let same_sign = early * late gt 0
let tau_us = 130 / ln(abs(late / early))
let vos_uv = 1e6 * early * exp(-100 / tau_us)
print same_sign tau_us vos_uv cm_at_az
.endc
.end
