eritau ota: main-input gm over +-100 mV, trim range, gain and raw offset
.include ../cells/eritau_ota.spice
.include ../cells/eritau_bias.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbp_comparator eritau_bias

vcm cm 0 0.5
vin in 0 0.5
rin in inp 1k
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* each instance on its own supply, off in the sweeps that do not read it: the DC sweeps go through
* gmin stepping at many points, and an instance at 0 V adds nothing to that
vdd_held supply_held 0 {vdd}
vdd_follow supply_follow 0 {vdd}
vdd_gain supply_gain 0 {vdd}

* output held at cm
vheld outh 0 0.5
xheld supply_held 0 inp cm cm cm outh vbp trim3 trim2 trim1 trim0 eritau_ota

* output riding on the input, as the amplify switch connects them while the sample grows
efollow outf 0 inp 0 1
xfollow supply_follow 0 inp cm cm cm outf vbp trim3 trim2 trim1 trim0 eritau_ota

* gain: output swept with both inputs at cm
vgain outg 0 0.5
xgain supply_gain 0 cm cm cm cm outg vbp trim3 trim2 trim1 trim0 eritau_ota

.control
alter vdd_gain dc=0
dc vin 0.39 0.61 0.0025
let gh = deriv(i(vheld))
let gf = deriv(i(efollow))
meas dc gm8_held find gh at=0.5
meas dc gm8_follow find gf at=0.5
let dh = 100 * (gh / gm8_held - 1)
let df = 100 * (gf / gm8_follow - 1)
meas dc held_lo min dh from=0.4 to=0.6
meas dc held_hi max dh from=0.4 to=0.6
meas dc follow_lo min df from=0.4 to=0.6
meas dc follow_hi max df from=0.4 to=0.6
meas dc vin_zero find v(inp) when i(vheld)=0
let gm_held_flat_pct = max(abs(held_lo), abs(held_hi))
let gm_follow_flat_pct = max(abs(follow_lo), abs(follow_hi))
let gm_flat_pct = max(gm_held_flat_pct, gm_follow_flat_pct)
let gm8_ns = gm8_held * 1e9
let vos_raw_mv = 1000 * (vin_zero - 0.5)
print gm8_ns gm_held_flat_pct gm_follow_flat_pct gm_flat_pct vos_raw_mv

alter vdd_follow dc=0
alter vt3 dc=0
dc vin 0.49 0.51 0.0025
let g0 = deriv(i(vheld))
meas dc gm0_held find g0 at=0.5

alter vt2 dc={vdd}
alter vt1 dc={vdd}
alter vt0 dc={vdd}
alter vt3 dc={vdd}
dc vin 0.49 0.51 0.0025
let g15 = deriv(i(vheld))
meas dc gm15_held find g15 at=0.5
let trim_down_pct = 100 * (1 - dc2.gm0_held / dc1.gm8_held)
let trim_up_pct = 100 * (gm15_held / dc1.gm8_held - 1)
print trim_down_pct trim_up_pct

alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
alter vdd_held dc=0
alter vdd_gain dc={vdd}
dc vgain 0.45 0.55 0.0025
let go = -deriv(i(vgain))
meas dc gout8 find go at=0.5
let gain_db = 20 * log10(dc1.gm8_held / abs(gout8))
print gain_db
.endc
.end
