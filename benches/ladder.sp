eritau ladder accuracy, settling and standby current
.include ../cells/eritau_ladder.spice
.include ../cells/eritau_tg.spice

* reference through a buffer's output resistance
vreference reference 0 {vref}
rreference reference vref 100 $ buffered reference

vsupply vdd 0 {vdd}

* controls, each through two kit inverters as from the controller
venable enable_request 0 pwl(0 0 50u 0 50.002u {vdd})
xenb enable_request 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vgrow grow_request 0 pwl(0 0 190u 0 190.002u {vdd} 209u {vdd} 209.002u 0)
xgrowb grow_request 0 0 vdd vdd growb sky130_fd_sc_hd__inv_1
xgrow growb 0 0 vdd vdd grow sky130_fd_sc_hd__inv_1
vreset reset_request 0 pwl(0 0 210u 0 210.002u {vdd} 290u {vdd} 290.002u 0)
xresetb reset_request 0 0 vdd vdd resetb sky130_fd_sc_hd__inv_1
xreset resetb 0 0 vdd vdd reset sky130_fd_sc_hd__inv_1
vsample sample_request 0 pwl(0 0 291u 0 291.002u {vdd} 308.5u {vdd} 308.502u 0)
xsampleb sample_request 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_1
xsample sampleb 0 0 vdd vdd sample sky130_fd_sc_hd__inv_1

xladder vref 0 en enb cm vthp vthn tap16 tap128 eritau_ladder

* next stage: the sampling capacitor with its select and reset switches
* the ota's growth of the sample is stood in for by a 0.6 V source through a switch
xca ca 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ c_a, 5 pF
xselect16 tap16 ca sample sampleb vdd 0 eritau_tg
xselect128 tap128 ca 0 vdd vdd 0 eritau_tg
xrst ca cm reset resetb vdd 0 eritau_tg
xgrowth ca grown grow growb vdd 0 eritau_tg
vgrown grown_source 0 0.6
rgrown grown_source grown 10k $ ota output, roughly

.options reltol=1e-6
.tran 0.05u 400u

.control
save v(vref) v(reference) v(en) v(vdd) v(cm) v(vthp) v(vthn) v(tap16) v(tap128) v(ca) i(vreference)
run

* nodes against their nominal fractions of the reference, ladder on and settled
* read at the first step after 200 us, since meas keeps only seven digits
let reference = v(reference)
let full = reference[0]
let settled = length(time) * mean(time lt 200u)
let cm_on = v(cm)[$&settled]
let vthp_on = v(vthp)[$&settled]
let vthn_on = v(vthn)[$&settled]
let tap16_on = v(tap16)[$&settled]
let tap128_on = v(tap128)[$&settled]
let current_on = i(vreference)[$&settled]
let cm_err_mv = 1e3 * (cm_on - 0.5 * full)
let vthp_err_mv = 1e3 * (vthp_on - 0.6 * full)
let vthn_err_mv = 1e3 * (vthn_on - 0.4 * full)
let tap16_err_mv = 1e3 * (tap16_on - 0.5625 * full)
let tap128_err_mv = 1e3 * (tap128_on - 0.5078125 * full)
let tap_ratio = (tap16_on - cm_on) / (tap128_on - cm_on)
let ladder_ua = -1e6 * current_on

* standby current before en rises
meas tran current_off avg i(vreference) from=20u to=50u
let ladder_off_na = -1e9 * current_off

* settling: last time any node is 10 uV off its settled value
let supply = v(vdd)
let half = 0.5 * supply[0]
meas tran enabled when v(en)=$&half rise=1
let window = (time gt enabled) * (time lt 200u)
let off = (abs(v(cm) - cm_on) gt 1e-5) + (abs(v(vthp) - vthp_on) gt 1e-5) + (abs(v(vthn) - vthn_on) gt 1e-5)
let off = off + (abs(v(tap16) - tap16_on) gt 1e-5) + (abs(v(tap128) - tap128_on) gt 1e-5)
let ladder_settle_us = 1e6 * (vecmax(time * window * (off gt 0)) - enabled)

* cm disturbance when the grown sample is dumped onto it, and recovery to 10 uV
meas tran cm_before find v(cm) at=209.9u
meas tran cm_peak max v(cm) from=210u to=290u
let dump = (time gt 210u) * (time lt 290u)
let cm_dump_mv = 1e3 * (cm_peak - cm_before)
let cm_recover_us = 1e6 * (vecmax(time * dump * (abs(v(cm) - cm_before) gt 1e-5)) - 210u)

* tap16 sampled from cm for 17.5 us: the sample and cm against their settled values
meas tran ca_sampled find v(ca) at=308.5u
meas tran cm_sampled find v(cm) at=308.5u
let sample_err_uv = 1e6 * ((ca_sampled - cm_sampled) - (tap16_on - cm_on))
let cm_sample_uv = 1e6 * (cm_sampled - cm_on)

print cm_err_mv vthp_err_mv vthn_err_mv tap16_err_mv tap128_err_mv tap_ratio ladder_ua ladder_settle_us ladder_off_na
print cm_dump_mv cm_recover_us sample_err_uv cm_sample_uv
.endc
