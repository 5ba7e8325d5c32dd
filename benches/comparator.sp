comparator threshold, decision delay, kickback and supply current
.include ../cells/eritau_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = {1/fclk}
.param width = 75n

* supplies, the comparator on its own source for its current
vdd vdd 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* bias stand-in, one unit device as a diode on a 10 nA reference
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

* inp through 100 kOhm onto a 5 pF sampling capacitor, probed for kickback
* ramp up and down around 0.6 V, then around 0.4 V, 0.4 mV per strobe over +-10 mV
vinp inp_src 0 ac 1 pwl(0 0.59 20u 0.59 145u 0.61 155u 0.61 280u 0.59 281u 0.39 300u 0.39 425u 0.41 435u 0.41 560u 0.39)
rinp inp_src va 100k
xca va 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
vsense va inp 0

* inn as a decoupled ladder tap
vinn inn_src 0 pwl(0 0.6 280u 0.6 281u 0.4)
rinn inn_src inn 100k
xcinn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

xdut vdd_cmp 0 vbp en enb inp inn strobe outp outn eritau_comparator

* controller inputs as loads
xloadp outp 0 0 vdd vdd outp_load sky130_fd_sc_hd__inv_1
xloadn outn 0 0 vdd vdd outn_load sky130_fd_sc_hd__inv_1

* gear, since trapezoidal ringing on the sampling capacitor garbles the kickback integral
* the 0.1 us step limit of the converter benches: with steps of 0.5 us between strobes the trips
* moved by several strobes
.option method=gear klu

.control
save v(vdd_cmp) v(inp) v(inn) v(xdut.pre_p) v(xdut.pre_n) v(outp) v(outn) v(strobe) i(vsense) i(vdd_cmp)
tran 0.1u 562u
let half = v(vdd_cmp)[0]/2

* threshold from the trips on each ramp
meas tran t_up_hi when v(outp)=$&half rise=1 td=20u
meas tran t_down_hi when v(outp)=$&half fall=1 td=150u
meas tran t_up_lo when v(outp)=$&half rise=1 td=300u
meas tran t_down_lo when v(outp)=$&half fall=1 td=430u
meas tran inp_up_hi find v(inp) at=$&t_up_hi
meas tran inn_up_hi find v(inn) at=$&t_up_hi
meas tran inp_down_hi find v(inp) at=$&t_down_hi
meas tran inn_down_hi find v(inn) at=$&t_down_hi
meas tran inp_up_lo find v(inp) at=$&t_up_lo
meas tran inn_up_lo find v(inn) at=$&t_up_lo
meas tran inp_down_lo find v(inp) at=$&t_down_lo
meas tran inn_down_lo find v(inn) at=$&t_down_lo

* the trip up lies one step above the threshold at most and the trip down one step below, so their mean is it
let up_hi = (inp_up_hi - inn_up_hi)*1000
let down_hi = (inp_down_hi - inn_down_hi)*1000
let up_lo = (inp_up_lo - inn_up_lo)*1000
let down_lo = (inp_down_lo - inn_down_lo)*1000
let offset_hi = (up_hi + down_hi)/2
let offset_lo = (up_lo + down_lo)/2
let hysteresis_hi = up_hi - down_hi
let threshold_hi = (inp_up_hi + inp_down_hi)/2
let threshold_lo = (inp_up_lo + inp_down_lo)/2

* polarity, well below and well above the threshold
meas tran outp_below find v(outp) at=19u
meas tran outn_below find v(outn) at=19u
meas tran outp_above find v(outp) at=154u
meas tran outn_above find v(outn) at=154u
let polarity = (outp_below lt half) and (outn_below gt half) and (outp_above gt half) and (outn_above lt half)

* kickback of one strobe with the decision low (13.5 us) and high (151 us)
meas tran kick_low integ i(vsense) from=13.48u to=13.57u
meas tran kick_low_period integ i(vsense) from=13.48u to=15.98u
meas tran kick_high integ i(vsense) from=150.98u to=151.07u
meas tran kick_high_period integ i(vsense) from=150.98u to=153.48u
let kick = (abs(kick_low) + abs(kick_high) + abs(abs(kick_low) - abs(kick_high)))/2*1e15
let kick_net = (abs(kick_low_period) + abs(kick_high_period) + abs(abs(kick_low_period) - abs(kick_high_period)))/2*1e15
let kick_low = kick_low*1e15

* supply current over two clock periods
meas tran supply avg i(vdd_cmp) from=13.48u to=18.48u
let current = -supply*1e9

echo "cmp_trip_up_hi_v = $&inp_up_hi"
echo "cmp_trip_down_hi_v = $&inp_down_hi"
echo "cmp_inn_hi_v = $&inn_up_hi"
echo "cmp_threshold_hi_v = $&threshold_hi"
echo "cmp_threshold_lo_v = $&threshold_lo"
echo "cmp_hysteresis_mv = $&hysteresis_hi"
echo "cmp_polarity = $&polarity"
echo "cmp_offset_mv = $&offset_hi"
echo "cmp_offset_lo_mv = $&offset_lo"
echo "cmp_kick_low_fc = $&kick_low"
echo "cmp_kick_fc = $&kick"
echo "cmp_kick_net_fc = $&kick_net"
echo "cmp_current_na = $&current"

* decisions at 1 mV either side of each threshold, in a strobe of the shortest width
* one strobe every 25 us, because the preamplifier settles with a time constant of about 2 us
* the output latch moves the outputs at the end of the 50 ns strobe, not before
let hi_plus = threshold_hi + 10m
let hi_above = threshold_hi + 1m
let hi_below = threshold_hi - 1m
let lo_plus = threshold_lo + 10m
let lo_above = threshold_lo + 1m
let lo_below = threshold_lo - 1m
set threshold = $&threshold_hi
alter @vinp[pwl] = [ 0 $&hi_plus 6u $&hi_plus 6.01u $&hi_below 31u $&hi_below 31.01u $&hi_above 56u $&hi_above 56.01u $&lo_plus 81u $&lo_plus 81.01u $&lo_below 106u $&lo_below 106.01u $&lo_above 132u $&lo_above ]
alter @vinn[pwl] = [ 0 0.6 56u 0.6 56.01u 0.4 ]
let high = half*2
set strobe_level = $&high
alter @vstb[pulse] = [ $strobe_level 0 5u 2n 2n 50n 25u ]
tran 0.1u 132u
let half = v(vdd_cmp)[0]/2
meas tran strobe_fall_hi when v(strobe)=$&half rise=2
meas tran strobe_rise_hi when v(strobe)=$&half rise=3
meas tran strobe_fall_lo when v(strobe)=$&half rise=5
meas tran strobe_rise_lo when v(strobe)=$&half rise=6
meas tran out_fall_hi when v(outp)=$&half fall=1 td=29u
meas tran out_rise_hi when v(outp)=$&half rise=1 td=54u
meas tran out_fall_lo when v(outp)=$&half fall=1 td=104u
meas tran out_rise_lo when v(outp)=$&half rise=1 td=129u
let delay_fall_hi = (out_fall_hi - strobe_fall_hi)*1e9
let delay_rise_hi = (out_rise_hi - strobe_rise_hi)*1e9
let delay_fall_lo = (out_fall_lo - strobe_fall_lo)*1e9
let delay_rise_lo = (out_rise_lo - strobe_rise_lo)*1e9
let delay_hi = (delay_fall_hi + delay_rise_hi + abs(delay_fall_hi - delay_rise_hi))/2
let delay_lo = (delay_fall_lo + delay_rise_lo + abs(delay_fall_lo - delay_rise_lo))/2
let delay = (delay_hi + delay_lo + abs(delay_hi - delay_lo))/2
let first_hi = (delay_fall_hi + delay_rise_hi - abs(delay_fall_hi - delay_rise_hi))/2
let first_lo = (delay_fall_lo + delay_rise_lo - abs(delay_fall_lo - delay_rise_lo))/2
let first = (first_hi + first_lo - abs(first_hi - first_lo))/2
let small_ok = (first gt 50) and (delay lt 70)
echo "cmp_delay_rise_ns = $&delay_rise_hi"
echo "cmp_delay_fall_ns = $&delay_fall_hi"
echo "cmp_delay_ns = $&delay"
echo "cmp_1mv_ok = $&small_ok"

* small-signal gain and settling of the preamplifier, balanced at the threshold
alter @vinp[pwl] = [ 0 $threshold 1 $threshold ]
alter @vinn[pwl] = [ 0 0.6 1 0.6 ]
op
ac dec 20 100 10meg
let gain_curve = mag((v(xdut.pre_n) - v(xdut.pre_p))/(v(inp) - v(inn)))
let gain = gain_curve[0]
let corner_level = gain/sqrt(2)
meas ac pole when gain_curve=$&corner_level fall=1
let lag = 1/(2*pi*pole)*1e6
echo "cmp_preamp_gain = $&gain"
echo "cmp_preamp_lag_us = $&lag"

* disabled, with the strobe still running
alter ven_ctl = 0
alter @vstb[pulse] = [ $strobe_level 0 1u 2n 2n 75n 2.5u ]
tran 10n 20u 0 20n
meas tran supply_off avg i(vdd_cmp) from=13.48u to=18.48u
meas tran outp_off max v(outp) from=10u to=20u
meas tran outn_off max v(outn) from=10u to=20u
let current_off = -supply_off*1e9
let outputs_off = outp_off + outn_off
echo "cmp_disabled_na = $&current_off"
echo "cmp_disabled_out_v = $&outputs_off"
.endc
.end
