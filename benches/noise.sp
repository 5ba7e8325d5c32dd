eritau noise: ota output current noise in its amplification bias, and the ladder's cm
.include ../cells/eritau_ota.spice
.include ../cells/eritau_bias.spice
.include ../cells/eritau_ladder.spice

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbp_comparator eritau_bias
vcm cm 0 0.5
vin inp 0 dc 0.5 ac 1
vt3 trim3 0 {vdd}
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* output held at cm; hsense turns the short-circuit output current into a voltage, 1 V per A
xdut vdd 0 inp cm cm cm out vbp trim3 trim2 trim1 trim0 eritau_ota
vsense out 0 0.5
hsense iout 0 vsense 1
rload iout 0 1

* a second ota driven on its auxiliary input, for gm_aux at the same code
vaz azn 0 dc 0.5 ac 1
xaux vdd 0 cm cm cm azn outa vbp trim3 trim2 trim1 trim0 eritau_ota
vsensea outa 0 0.5

* ladder with its decoupling, enabled
vref vref 0 dc {vref} ac 1
ven en 0 {vdd}
venb enb 0 0
xladder vref 0 en enb lcm vthp vthn tap16 tap128 eritau_ladder

.control
ac lin 1 1e3 1e3
let gm_s = mean(mag(i(vsense)))
let gm_aux_s = mean(mag(i(vsensea)))
* every device's contribution, binary because the plot holds some 6000 vectors
noise v(iout) vin dec 20 1 1e6 1
setplot noise1
set filetype=binary
write ota_noise.raw all
setplot ac1
noise v(lcm) vref dec 10 0.1 1e6 1
setplot noise4
let cm_noise_uv = 1e6 * onoise_total
print cm_noise_uv
print ac1.gm_s ac1.gm_aux_s
ac dec 20 100 1e7
set wr_singlescale
wrdata ota_gm.txt real(i(vsense)) imag(i(vsense))
.endc
.end
