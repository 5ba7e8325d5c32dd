eritau offset: one conversion frame from clock 0 with the input at cm, and the repeating state it leads to
.include ../cells/eritau_analog.spice

* trim code, and the charge pushed onto vaz in the second run
.param code = 8
.param push = 0

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* strobes and clock held off: with both running through the growth, the 30 samples moved by 0.05 uV at most
vclk clk 0 0
vstrobe strobe_en 0 0

* the front end sits at the converter's cm, through 10 kOhm
efront front 0 cm 0 1
rfront front vin 10k

* switch edges of a conversion frame, T = 2.5 us: a switch opens on the rising edge that starts a slot
* and closes on the falling edge in its middle. The operating point is the settled auto-zero of the
* frame before, az opens at clock 0, and the output is parked on cm for the park's clocks before az
* closes, as in the controller
.param t = {1 / fclk}
.param park = 16
vaz az 0 pwl(0 {vdd} 1n 0 {(park + 0.5) * t} 0 {(park + 0.5) * t + 1n} {vdd} {60 * t} {vdd} {60 * t + 1n} 0)
vocm ocm 0 pwl(0 0 {0.5 * t} 0 {0.5 * t + 1n} {vdd} {park * t} {vdd} {park * t + 1n} 0
+ {60.5 * t} 0 {60.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0)
vrst rst 0 pwl(0 {vdd} {61 * t} {vdd} {61 * t + 1n} 0)
vsmp smp 0 pwl(0 0 {61.5 * t} 0 {61.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0)
vselin sel_in 0 pwl(0 0 {61.5 * t} 0 {61.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0)
vamp amp 0 pwl(0 0 {64.5 * t} 0 {64.5 * t + 1n} {vdd})
vladder ladder_en 0 {vdd}
vidle idle 0 0
vt3 trim3 0 {vdd * floor(code / 8)}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* 15 nA for 1 us moves vaz by about 8 mV while az is open: once in the park, to see how much of it
* the auto-zero phase keeps, and once after az opens, so that the pushed run grows from about -1 mV
ipush 0 xanalog.xcore.vaz pwl(0 0 2u 0 2.01u {push} 3u {push} 3.01u 0 150.5u 0 150.51u {push} 151.5u {push}
+ 151.51u 0)

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in idle idle az ocm amp
+ strobe_en idle trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog
chi cmp_hi 0 2f
clo cmp_lo 0 2f

.save v(xanalog.va) v(cm) v(xanalog.xcore.vaz) v(az)
* reltol of 1e-3 moved vos by 0.9 uV against 1e-4 (tt, 70 C) and halves the time
.options reltol=1e-3 method=gear klu
* with the clock and strobes held off no decision rests on the step: a step limit of 0.25 us moved vos
* by 0.06 uV against 0.1 us (seeds 1 and 18, tt, 70 C) and saves 43% of the time
.tran 0.25u 395u

.control
run
let grow = v(xanalog.va) - v(cm)
meas tran az_closes when v(az)=0.8 rise=1
meas tran az_opens when v(az)=0.8 fall=2
let settling = az_closes + 1.25u
let left_at = az_opens - 0.1u
meas tran early find grow at=261.25u
meas tran late find grow at=391.25u
meas tran vaz_settled find v(xanalog.xcore.vaz) at=0
meas tran cm_settled find v(cm) at=0
meas tran vaz_parked find v(xanalog.xcore.vaz) at=5u
meas tran vaz_left find v(xanalog.xcore.vaz) at=$&left_at
meas tran vaz_held find v(xanalog.xcore.vaz) at=200u
meas tran out_low min v(xanalog.xcore.vaz) from=$&settling to=$&left_at
meas tran cm_at_az find v(cm) at=$&az_closes

alterparam push = 15n
reset
tran 0.25u 262u
let grow = v(xanalog.va) - v(cm)
meas tran pushed40 find grow at=201.25u
meas tran pushed70 find grow at=231.25u
meas tran pushed100 find grow at=261.25u
meas tran vaz_pushed find v(xanalog.xcore.vaz) at=5u
let pushed_left_at = tran1.left_at
meas tran vaz_left_pushed find v(xanalog.xcore.vaz) at=$&pushed_left_at
meas tran vaz_held_pushed find v(xanalog.xcore.vaz) at=200u

* va - cm = v_eq + d exp(t/tau) from amp closing, and the offset is d. Three points of the pushed run
* give tau whatever v_eq, and two points then give d even where it is near zero
let tau_us = 30 / ln((pushed100 - pushed70) / (pushed70 - pushed40))
* a sample that does not regenerate voids its run through an undefined vector
let growth = (pushed100 - pushed70) / (pushed70 - pushed40)
if growth lt 1.5
  let void = no_regeneration
end
let at40 = exp(40 / tau_us)
let at100 = exp(100 / tau_us)
let at230 = exp(230 / tau_us)
let frame_uv = 1e6 * (tran1.late - tran1.early) / (at230 - at100)
let pushed_uv = 1e6 * (pushed100 - pushed40) / (at100 - at40)

* error of vaz that the frame leaves when az opens, the share r of a vaz error that the auto-zero
* phase keeps, and the input-referred offset of a vaz error during amplification
let left_mv = 1e3 * (tran1.vaz_left - tran1.vaz_settled)
let push_mv = 1e3 * (vaz_pushed - tran1.vaz_parked)
let retention = 1e3 * (vaz_left_pushed - tran1.vaz_left) / push_mv
let uv_per_mv = (pushed_uv - frame_uv) / (1e3 * (vaz_held_pushed - tran1.vaz_held))
let az_ratio = -1e3 / uv_per_mv
let vaz_cm_mv = 1e3 * (tran1.vaz_settled - tran1.cm_settled)

* each frame starts where the last one left vaz, so the repeating state holds left/(1 - r)
let vos_uv = frame_uv + uv_per_mv * left_mv * retention / (1 - retention)
let out_low = tran1.out_low
let cm_at_az = tran1.cm_at_az
print tau_us frame_uv pushed_uv left_mv push_mv retention az_ratio vaz_cm_mv vos_uv out_low cm_at_az
.endc
.end
