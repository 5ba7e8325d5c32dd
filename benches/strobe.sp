strobe one-shot widths, misplaced pulses and supply current
.include ../cells/eritau_strobe.spice
.include ../cells/eritau_comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = {1/fclk}
.param start = 1u

* supplies, the one-shot on its own source for its current
vdd vdd 0 {vdd}
vdd_strobe vdd_strobe 0 {vdd}

* clock through a kit buffer, rising edges at start + k periods
vclk clk_src 0 pulse(0 {vdd} {start - 1.5n} 3n 3n {period/2 - 3n} {period})
xclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* controls change 5 ns after a rising edge, as from the controller, through kit inverters
* strobe_en is high from edge 2 to edge 10, strobe_both from edge 6 to edge 12
ven en_ctl 0 pwl(0 {vdd} {start + 2*period + 5n} {vdd} {start + 2*period + 6n} 0 {start + 10*period + 5n} 0 {start + 10*period + 6n} {vdd})
xen en_ctl 0 0 vdd vdd strobe_en sky130_fd_sc_hd__inv_1
vboth both_ctl 0 pwl(0 {vdd} {start + 6*period + 5n} {vdd} {start + 6*period + 6n} 0 {start + 12*period + 5n} 0 {start + 12*period + 6n} {vdd})
xboth both_ctl 0 0 vdd vdd strobe_both sky130_fd_sc_hd__inv_1

xdut vdd_strobe 0 clk strobe_en strobe_both strobe eritau_strobe

* two comparators as the load
xbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias vbp 0 10n
vcm cm 0 0.5
vthp vthp 0 0.6
vthn vthn 0 0.4
venb enb 0 0
xhigh vdd 0 vbp vdd enb cm vthp strobe high_p high_n eritau_comparator
xlow vdd 0 vbp vdd enb vthn cm strobe low_p low_n eritau_comparator

.control
save v(clk) v(strobe) v(vdd_strobe) i(vdd_strobe)
* steps of 1 ns at most, since 20 ns steps shorten the width by up to 10 ns at the ramp threshold
tran 1n 37u 0 1n
let half = v(vdd_strobe)[0]/2
meas tran edge0 when v(clk)=$&half rise=1
meas tran edge1 when v(clk)=$&half rise=2
let period = edge1 - edge0

* rising crossings of the strobe, in all and within 150 ns after an edge where a pulse belongs
let n = length(v(strobe))
let before = v(strobe)[0,n-2]
let after = v(strobe)[1,n-1]
let moment = time[1,n-1]
let rises = (before lt half) and (after ge half)
let expected = 0*moment
let k = 3
while k le 10
  let edge = edge0 + k*period
  let expected = expected + ((moment gt edge) and (moment lt edge + 150n))
  let k = k + 1
end
let k = 6
while k le 9
  let edge = edge0 + (k + 0.5)*period
  let expected = expected + ((moment gt edge) and (moment lt edge + 150n))
  let k = k + 1
end
let pulses = floor(mean(rises)*length(rises) + 0.5)
let placed = floor(mean(rises and expected)*length(rises) + 0.5)
let extra = pulses - placed
let missing = 12 - placed

* widths of the pulse at rising edge 4 and at the falling edge after edge 7
let rise_edge = edge0 + 4*period - 10n
meas tran width_start when v(strobe)=$&half rise=1 td=$&rise_edge
meas tran width_end when v(strobe)=$&half fall=1 td=$&width_start
let fall_edge = edge0 + 7.5*period - 10n
meas tran fall_start when v(strobe)=$&half rise=1 td=$&fall_edge
meas tran fall_end when v(strobe)=$&half fall=1 td=$&fall_start
let width = (width_end - width_start)*1e9
let width_fall = (fall_end - fall_start)*1e9

* supply current over one period of rising-edge strobes, of strobes on both edges, and disabled
let from_rise = edge0 + 4*period - 10n
let to_rise = from_rise + period
let from_both = edge0 + 8*period - 10n
let to_both = from_both + period
let from_idle = edge0 + 12*period + 100n
let to_idle = from_idle + period
meas tran supply_rise avg i(vdd_strobe) from=$&from_rise to=$&to_rise
meas tran supply_both avg i(vdd_strobe) from=$&from_both to=$&to_both
meas tran supply_idle avg i(vdd_strobe) from=$&from_idle to=$&to_idle
let current = -supply_rise*1e9
let current_both = -supply_both*1e9
let current_idle = -supply_idle*1e9

echo "strobe_width_ns = $&width"
echo "strobe_width_fall_ns = $&width_fall"
echo "strobe_pulses = $&placed"
echo "strobe_extra = $&extra"
echo "strobe_missing = $&missing"
echo "strobe_current_na = $&current"
echo "strobe_current_both_na = $&current_both"
echo "strobe_idle_na = $&current_idle"
.endc
.end
