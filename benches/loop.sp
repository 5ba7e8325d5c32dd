eritau auto-zero loop: sign and phase margin, broken at the auxiliary input
.include ../cells/eritau_ota.spice
.include ../cells/eritau_bias.spice
.include ../cells/eritau_tg.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbp_comparator eritau_bias
vcm cm 0 0.5
von on 0 {vdd}
voff off 0 0

* auto-zero phase: rst and az closed, amp and ocm open as loads
xrst va cm on off vdd 0 eritau_tg
xamp out va off on vdd 0 eritau_tg
xocm out cm off on vdd 0 eritau_tg
xaz out vaz on off vdd 0 eritau_tg
xca0 va 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca1 va 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca2 va 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca3 va 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcaz0 vaz 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcaz1 vaz 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
cwvaz vaz 0 10f

* loop broken at azn: the dc path closes through lbreak, the test signal enters through cbreak
xdut vdd 0 va cm cm azn out vbp trim3 trim2 trim1 trim0 eritau_ota
lbreak vaz azn 1e15
cbreak azn test 1
vtest test 0 dc 0 ac 1
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* closed loop with vaz started 50 mV off, to see one whole auto-zero frame remove it
xrst2 va2 cm on off vdd 0 eritau_tg
xamp2 out2 va2 off on vdd 0 eritau_tg
xocm2 out2 cm off on vdd 0 eritau_tg
xaz2 out2 vaz2 on off vdd 0 eritau_tg
xca20 va2 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca21 va2 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca22 va2 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xca23 va2 0 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcaz20 vaz2 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcaz21 vaz2 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xdut2 vdd 0 va2 cm cm vaz2 out2 vbp trim3 trim2 trim1 trim0 eritau_ota
.ic v(vaz2)=0.55

.control
op
let vaz_settled = v(vaz)
tran 0.5u 400u
meas tran vaz_start find v(vaz2) at=1u
meas tran vaz_end find v(vaz2) at=400u
let az_residual_pct = 100 * abs((vaz_end - op1.vaz_settled) / (vaz_start - op1.vaz_settled))
print az_residual_pct
ac dec 20 0.1 1e7
let loop = -v(vaz) / v(azn)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac dc_gain_db find mag at=0.1
meas ac phase_dc find phase at=0.1
meas ac ugf_hz when mag=0
meas ac phase_ugf find phase when mag=0
* negative feedback shows as a loop gain with zero phase at low frequency
let loop_negative = abs(phase_dc) lt 45
let pm_deg = loop_negative * (180 + phase_ugf)
print loop_negative dc_gain_db ugf_hz pm_deg
.endc
.end
