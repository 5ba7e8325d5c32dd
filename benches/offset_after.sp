eritau offset after a frame that converted +-80 mV, input at cm, code 8
.include ../cells/eritau_analog.spice

* sample of the frame before, set by alterparam: 0, then +80 and -80 mV
.param before = 0
.param code = 8

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* strobes and clock held off as in the offset bench; the frame before ends its amplification where
* the controller would after a decision at code 4 (amp opens at slot 70)
vclk clk 0 0
vstrobe strobe_en 0 0

* front end: the sample of the frame before, then cm from 200 us
vsig sig 0 pwl(0 {before} 200u {before} 200.001u 0)
efront front cm sig 0 1
rfront front vin 10k

* two conversion frames from clock 0, T = 2.5 us, switch edges as in the offset bench
.param t = {1 / fclk}
.param f = {160 * t}
vaz az 0 pwl(0 {vdd} 1n 0 {2.5 * t} 0 {2.5 * t + 1n} {vdd} {56 * t} {vdd} {56 * t + 1n} 0
+ {f + 2.5 * t} 0 {f + 2.5 * t + 1n} {vdd} {f + 56 * t} {vdd} {f + 56 * t + 1n} 0)
vocm ocm 0 pwl(0 0 {0.5 * t} 0 {0.5 * t + 1n} {vdd} {2 * t} {vdd} {2 * t + 1n} 0
+ {56.5 * t} 0 {56.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0 {70.5 * t} 0 {70.5 * t + 1n} {vdd}
+ {f + 2 * t} {vdd} {f + 2 * t + 1n} 0 {f + 56.5 * t} 0 {f + 56.5 * t + 1n} {vdd} {f + 64 * t} {vdd}
+ {f + 64 * t + 1n} 0)
vrst rst 0 pwl(0 {vdd} {57 * t} {vdd} {57 * t + 1n} 0 {70.5 * t} 0 {70.5 * t + 1n} {vdd}
+ {f + 57 * t} {vdd} {f + 57 * t + 1n} 0)
vsmp smp 0 pwl(0 0 {57.5 * t} 0 {57.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0
+ {f + 57.5 * t} 0 {f + 57.5 * t + 1n} {vdd} {f + 64 * t} {vdd} {f + 64 * t + 1n} 0)
vselin sel_in 0 pwl(0 0 {57.5 * t} 0 {57.5 * t + 1n} {vdd} {64 * t} {vdd} {64 * t + 1n} 0
+ {f + 57.5 * t} 0 {f + 57.5 * t + 1n} {vdd} {f + 64 * t} {vdd} {f + 64 * t + 1n} 0)
vamp amp 0 pwl(0 0 {64.5 * t} 0 {64.5 * t + 1n} {vdd} {70 * t} {vdd} {70 * t + 1n} 0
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

.save v(xanalog.va) v(cm)
.options reltol=1e-3 method=gear klu
.tran 0.1u 795u

.control
* growth of the second frame 100 and 230 us after amp closes, and cm where its az closes
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran cm_now find v(cm) at=406.25u

alterparam before = 0.08
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran cm_now find v(cm) at=406.25u

alterparam before = -0.08
reset
run
let grow = v(xanalog.va) - v(cm)
meas tran early find grow at=661.25u
meas tran late find grow at=791.25u
meas tran cm_now find v(cm) at=406.25u

* tran1 has nothing before, tran2 +80 mV and tran3 -80 mV; a run whose sample grows less than tenfold
* over the 130 us voids the bench through an undefined vector
let least = tran1.late / tran1.early
if tran2.late / tran2.early lt least
  let least = tran2.late / tran2.early
end
if tran3.late / tran3.early lt least
  let least = tran3.late / tran3.early
end
if least lt 10
  let void = no_regeneration
end
let vos_uv = 1e6 * tran1.early * exp(-100 * ln(abs(tran1.late / tran1.early)) / 130)
let vos_pos_uv = 1e6 * tran2.early * exp(-100 * ln(abs(tran2.late / tran2.early)) / 130)
let vos_neg_uv = 1e6 * tran3.early * exp(-100 * ln(abs(tran3.late / tran3.early)) / 130)
let shift_pos = abs(vos_pos_uv - vos_uv)
let shift_neg = abs(vos_neg_uv - vos_uv)
let shift_uv = (shift_pos gt shift_neg) * shift_pos + (shift_pos le shift_neg) * shift_neg
let cm_at_az_mv = 1e3 * tran1.cm_now
let cm_pos_mv = 1e3 * tran2.cm_now
let cm_neg_mv = 1e3 * tran3.cm_now
print vos_uv vos_pos_uv vos_neg_uv shift_uv cm_at_az_mv cm_pos_mv cm_neg_mv
.endc
.end
