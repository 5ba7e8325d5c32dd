eritau offset after a frame of +-80 mV and after an undecided frame of +-0.15 mV, input at cm
.include ../cells/eritau_analog.spice

* sample of the frame before and the slot whose rising edge opens amp, set by alterparam
.param before = 0
.param amp_end = 70
.param code = 8
* clocks of the park at the start of each frame, as in the controller
.param park = 16

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* strobes and clock held off as in the offset bench. A frame that decides at code 4 ends its
* amplification at slot 70; an undecided one grows until slot 0 of the next frame
vclk clk 0 0
vstrobe strobe_en 0 0

* front end: the sample of the frame before on a copy of cm, then cm from 200 us. The copy is
* referred to ground, as the front end's output stage is, so the sample's charge does not return
* through cm
ecopy copy 0 cm 0 1
vsig front copy pwl(0 {before} 200u {before} 200.001u 0)
rfront front vin 10k

* two conversion frames from clock 0, T = 2.5 us, switch edges as in the offset bench
.param t = {1 / fclk}
.param f = {160 * t}
.param amp_open = {amp_end * t}
vaz az 0 pwl(0 {vdd} 1n 0 {(park + 0.5) * t} 0 {(park + 0.5) * t + 1n} {vdd} {60 * t} {vdd} {60 * t + 1n} 0
+ {f + (park + 0.5) * t} 0 {f + (park + 0.5) * t + 1n} {vdd} {f + 60 * t} {vdd} {f + 60 * t + 1n} 0)
vocm ocm 0 pwl(0 0 {0.5 * t} 0 {0.5 * t + 1n} {vdd} {park * t} {vdd} {park * t + 1n} 0
+ {60.5 * t} 0 {60.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0 {amp_open + 0.5 * t} 0
+ {amp_open + 0.5 * t + 1n} {vdd} {f + park * t} {vdd} {f + park * t + 1n} 0 {f + 60.5 * t} 0
+ {f + 60.5 * t + 1n} {vdd} {f + 64 * t} {vdd} {f + 64 * t + 1n} 0)
vrst rst 0 pwl(0 {vdd} {61 * t} {vdd} {61 * t + 1n} 0 {amp_open + 0.5 * t} 0 {amp_open + 0.5 * t + 1n} {vdd}
+ {f + 61 * t} {vdd} {f + 61 * t + 1n} 0)
vsmp smp 0 pwl(0 0 {61.5 * t} 0 {61.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0
+ {f + 61.5 * t} 0 {f + 61.5 * t + 1n} {vdd} {f + 64 * t} {vdd} {f + 64 * t + 1n} 0)
vselin sel_in 0 pwl(0 0 {61.5 * t} 0 {61.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0
+ {f + 61.5 * t} 0 {f + 61.5 * t + 1n} {vdd} {f + 64 * t} {vdd} {f + 64 * t + 1n} 0)
vamp amp 0 pwl(0 0 {64.5 * t} 0 {64.5 * t + 1n} {vdd} {amp_open} {vdd} {amp_open + 1n} 0
+ {f + 64.5 * t} 0 {f + 64.5 * t + 1n} {vdd})
vladder ladder_en 0 {vdd}
vidle idle 0 0
vt3 trim3 0 {vdd * floor(code / 8)}
vt2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

xanalog vdd 0 vref vin cm clk ladder_en rst smp sel_in idle idle az ocm amp
+ strobe_en idle trim3 trim2 trim1 trim0 cmp_hi cmp_lo eritau_analog
chi cmp_hi 0 2f
clo cmp_lo 0 2f

.save v(xanalog.va) v(cm) v(xanalog.xcore.vaz) v(az)
.options reltol=1e-3 method=gear klu
.tran 0.1u 795u

.control
* growth of the second frame 100 and 230 us after amp closes, the growth that the frame before
* left on va, cm where the second frame's az closes, and vaz just before and after it closes
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran left find grow at=399.9u
meas tran az_closes when v(az)=0.8 rise=2
let before_closes = az_closes - 50n
let after_closes = az_closes + 1u
meas tran cm_now find v(cm) at=$&az_closes
meas tran vaz_open find v(xanalog.xcore.vaz) at=$&before_closes
meas tran vaz_shut find v(xanalog.xcore.vaz) at=$&after_closes

alterparam before = 0.08
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran left find grow at=399.9u
meas tran az_closes when v(az)=0.8 rise=2
let before_closes = az_closes - 50n
let after_closes = az_closes + 1u
meas tran cm_now find v(cm) at=$&az_closes
meas tran vaz_open find v(xanalog.xcore.vaz) at=$&before_closes
meas tran vaz_shut find v(xanalog.xcore.vaz) at=$&after_closes

alterparam before = -0.08
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran left find grow at=399.9u
meas tran az_closes when v(az)=0.8 rise=2
let before_closes = az_closes - 50n
let after_closes = az_closes + 1u
meas tran cm_now find v(cm) at=$&az_closes
meas tran vaz_open find v(xanalog.xcore.vaz) at=$&before_closes
meas tran vaz_shut find v(xanalog.xcore.vaz) at=$&after_closes

alterparam before = 0.15m
alterparam amp_end = 160
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran left find grow at=399.9u
meas tran az_closes when v(az)=0.8 rise=2
let before_closes = az_closes - 50n
let after_closes = az_closes + 1u
meas tran cm_now find v(cm) at=$&az_closes
meas tran vaz_open find v(xanalog.xcore.vaz) at=$&before_closes
meas tran vaz_shut find v(xanalog.xcore.vaz) at=$&after_closes

alterparam before = -0.15m
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran left find grow at=399.9u
meas tran az_closes when v(az)=0.8 rise=2
let before_closes = az_closes - 50n
let after_closes = az_closes + 1u
meas tran cm_now find v(cm) at=$&az_closes
meas tran vaz_open find v(xanalog.xcore.vaz) at=$&before_closes
meas tran vaz_shut find v(xanalog.xcore.vaz) at=$&after_closes

* tran1 has nothing before, tran2 and tran3 +-80 mV, tran4 and tran5 +-0.15 mV undecided. A run whose
* sample grows less than tenfold over the 130 us voids the bench through an undefined vector
let least = tran1.late / tran1.early
if tran2.late / tran2.early lt least
  let least = tran2.late / tran2.early
end
if tran3.late / tran3.early lt least
  let least = tran3.late / tran3.early
end
if tran4.late / tran4.early lt least
  let least = tran4.late / tran4.early
end
if tran5.late / tran5.early lt least
  let least = tran5.late / tran5.early
end
if least lt 10
  let void = no_regeneration
end

let vos_uv = 1e6 * tran1.early * exp(-100 * ln(abs(tran1.late / tran1.early)) / 130)
let vos_pos_uv = 1e6 * tran2.early * exp(-100 * ln(abs(tran2.late / tran2.early)) / 130)
let vos_neg_uv = 1e6 * tran3.early * exp(-100 * ln(abs(tran3.late / tran3.early)) / 130)
let vos_small_pos_uv = 1e6 * tran4.early * exp(-100 * ln(abs(tran4.late / tran4.early)) / 130)
let vos_small_neg_uv = 1e6 * tran5.early * exp(-100 * ln(abs(tran5.late / tran5.early)) / 130)
let shift_pos = abs(vos_pos_uv - vos_uv)
let shift_neg = abs(vos_neg_uv - vos_uv)
let shift_uv = (shift_pos gt shift_neg) * shift_pos + (shift_pos le shift_neg) * shift_neg
let shift_small_pos = abs(vos_small_pos_uv - vos_uv)
let shift_small_neg = abs(vos_small_neg_uv - vos_uv)
let shift_undecided_uv = (shift_small_pos gt shift_small_neg) * shift_small_pos
+ + (shift_small_pos le shift_small_neg) * shift_small_neg

* growth left by the undecided frames, cm where az closes, and the step of vaz as it closes
let left_pos_mv = 1e3 * tran4.left
let left_neg_mv = 1e3 * tran5.left
let cm_at_az_mv = 1e3 * tran1.cm_now
let cm_pos_mv = 1e3 * tran2.cm_now
let cm_neg_mv = 1e3 * tran3.cm_now
let cm_small_pos_mv = 1e3 * tran4.cm_now
let cm_small_neg_mv = 1e3 * tran5.cm_now
let vaz_step_uv = 1e6 * (tran1.vaz_shut - tran1.vaz_open)
let vaz_step_small_pos_uv = 1e6 * (tran4.vaz_shut - tran4.vaz_open)
let vaz_step_small_neg_uv = 1e6 * (tran5.vaz_shut - tran5.vaz_open)
print vos_uv vos_pos_uv vos_neg_uv vos_small_pos_uv vos_small_neg_uv shift_uv shift_undecided_uv
print left_pos_mv left_neg_mv cm_at_az_mv cm_pos_mv cm_neg_mv cm_small_pos_mv cm_small_neg_mv
print vaz_step_uv vaz_step_small_pos_uv vaz_step_small_neg_uv
.endc
.end
