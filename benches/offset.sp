eritau offset: one frame with the input at cm, code 8, from the auto-zeroed state
.include ../cells/eritau_analog.spice
.include ../cells/eritau_core.spice

.param strobe_level = 1
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {0.5/fclk-5n} {1/fclk})
rclk clk_src clk 1k

* the front end sits at the converter's cm, through 10 kOhm
efront front 0 cm 0 1
rfront front vin 10k

* one frame from clock 2 on: auto-zero, park, sample, amplify; edges as the controller makes them
vrst rst 0 pwl(0 {vdd} 137.5u {vdd} 137.501u 0)
vaz az 0 pwl(0 {vdd} 135u {vdd} 135.001u 0)
vocm ocm 0 pwl(0 0 136.25u 0 136.251u {vdd} 155u {vdd} 155.001u 0)
vsmp smp 0 pwl(0 0 138.75u 0 138.751u {vdd} 155u {vdd} 155.001u 0)
vselin sel_in 0 pwl(0 0 138.75u 0 138.751u {vdd} 155u {vdd} 155.001u 0)
vamp amp 0 pwl(0 0 156.25u 0 156.251u {vdd})
vstrobe strobe_en 0 pwl(0 0 156.25u 0 156.251u {vdd * strobe_level})
vladder ladder_en 0 {vdd}
vidle idle 0 0
vcode trim3 0 {vdd}

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in idle idle az ocm amp
+ strobe_en idle trim3 idle idle idle cmp_hi cmp_lo eritau_analog
chi cmp_hi 0 2f
clo cmp_lo 0 2f

.save v(xanalog.va) v(cm) v(xanalog.xcore.vaz)
.tran 0.1u 395u

.control
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=256.25u
meas tran late find grow at=386.25u
meas tran cm_at_az find v(cm) at=134u
let same_sign = early * late gt 0
let tau_us = 130 / ln(abs(late / early))
let vos_strobed_uv = 1e6 * early * exp(-100 / tau_us)
print same_sign tau_us vos_strobed_uv cm_at_az

alterparam strobe_level = 0
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early_quiet find grow at=256.25u
meas tran late_quiet find grow at=386.25u
let tau_quiet_us = 130 / ln(abs(late_quiet / early_quiet))
let vos_quiet_uv = 1e6 * early_quiet * exp(-100 / tau_quiet_us)
let vos_uv = tran1.vos_strobed_uv
print vos_quiet_uv vos_uv
.endc
.end
