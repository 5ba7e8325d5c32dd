eritau bias start-up from a supply ramp
.include ../cells/eritau_bias.spice

.param ramp=10u stop=300u

* supply ramp through a regulator's output resistance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 100 $ regulator output

xbias vdd 0 vbp vbp_comparator eritau_bias

* unit copies of vbp, one measured and 29 more as in the ota
xunit measured vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit
vmeasured measured 0 0.6
xothers others vbp vdd vdd sky130_fd_pr__pfet_01v8 w=29 l=4 nf=29 ad=8.41 as=8.41 pd=74.82 ps=74.82 $ 29 unit fingers
vothers others 0 0.6

* the two comparators' tail units on their own line
xcomparators comparators vbp_comparator vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48 $ six unit fingers
vcomparators comparators 0 0.6

.options abstol=1e-15
.tran 0.1u {stop} uic

.control
save v(vdd) v(vbp) v(vbp_comparator) v(xbias.settle) i(vsupply) i(vmeasured) i(vothers) i(vcomparators) @m.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id] @m.xbias.xnwide.msky130_fd_pr__nfet_01v8[id]
run

* supply at 90%
let supply = v(vdd)
let last = length(time) - 1
let threshold = 0.9 * supply[last]
let t90 = vecmin(time + (supply lt threshold))

* last time the unit current was more than 10% off its final value
let unit = i(vmeasured)
let final = unit[last]
let outside = abs(unit - final) gt (0.1 * abs(final))
let settled = vecmax(time * outside)

* a bias or supply that never gets there reads the whole run
if abs(final) lt 1e-9
  let settled = time[last]
end
if t90 gt time[last]
  let t90 = 0
  let settled = time[last]
end
let start_us = 1e6 * (settled - t90)
if start_us lt 0
  let start_us = 0
end
let unit_na = 1e9 * final

* current taken from the core's gate node by anything but the core: the start-up device and leakage
let pdiode = @m.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id]
let nwide = @m.xbias.xnwide.msky130_fd_pr__nfet_01v8[id]
let startup_leak_na = 1e9 * (abs(pdiode[last]) - abs(nwide[last]))

* supply current of the bias alone
let drawn = -i(vsupply) - i(vmeasured) - i(vothers) - i(vcomparators)
let bias_na = 1e9 * drawn[last]

print start_us unit_na startup_leak_na bias_na
.endc
