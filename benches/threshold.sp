comparator threshold under mismatch: the high comparator's trips on one ramp up and down
* The mismatch run of the comparator bench's first part. Only the high comparator's threshold is
* held to a limit (comparator_threshold), so the ramp around 0.4 V, the delays, the kickback and the
* currents stay in the comparator bench, which make crossings runs.
.include ../cells/eritau_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = {1/fclk}
.param width = 75n

vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* bias stand-in, one unit device as a diode on a 10 nA reference, as in the comparator bench
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n
* gate load of the other vbp users
xcbias vbp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* enable through kit inverters
ven_ctl en_ctl 0 {vdd}
xen_b en_ctl 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
xen enb 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* strobe, a low pulse inverted by a kit cell
vstb stb_ctl 0 pulse({vdd} 0 1u 2n 2n {width} {period})
xstb stb_ctl 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_1

* inp through 100 kOhm onto a 5 pF sampling capacitor
* ramp up and down around 0.6 V, 0.4 mV per strobe over +-10 mV
vinp inp_src 0 pwl(0 0.59 20u 0.59 145u 0.61 155u 0.61 280u 0.59)
rinp inp_src inp 100k
xca inp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* inn as a decoupled ladder tap
vinn inn_src 0 0.6
rinn inn_src inn 100k
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

xdut vdd_cmp 0 vbp en enb inp inn strobe outp outn eritau_comparator

* controller inputs as loads
xloadp outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__inv_1

* gear and the 0.1 us step limit of the converter benches, as in the comparator bench
.option method=gear klu

.control
save v(vdd_cmp) v(inp) v(inn) v(outp)
tran 0.1u 282u
let half = v(vdd_cmp)[0]/2
meas tran t_up when v(outp)=$&half rise=1 td=20u
meas tran t_down when v(outp)=$&half fall=1 td=150u
meas tran inp_up find v(inp) at=$&t_up
meas tran inn_up find v(inn) at=$&t_up
meas tran inp_down find v(inp) at=$&t_down
meas tran inn_down find v(inn) at=$&t_down
* the trip up lies one step above the threshold at most and the trip down one step below, so their mean is it
let up = (inp_up - inn_up)*1000
let down = (inp_down - inn_down)*1000
let offset = (up + down)/2
let hysteresis = up - down
echo "cmp_offset_mv = $&offset"
echo "cmp_hysteresis_mv = $&hysteresis"
.endc
.end
