eritau decision: comparator decisions at the converter benches' settings against a 50 ps step
.include ../cells/eritau_comparator.spice
.include ../cells/eritau_strobe.spice
.include ../cells/eritau_ladder.spice
.include ../cells/eritau_bias.spice

.param delta = 0
.param jump = 0
.param far = 0
.param shift = 0

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* 400 kHz clock with 5 ns edges through the pad, buffered as in eritau_analog
* edges at 1 us + k 1.25 us, so the strobes come on both edges
.param clock_edge = 5n
vclk clk_src 0 pulse(0 {vdd} 1u {clock_edge} {clock_edge} {1.25u - clock_edge} 2.5u)
rclk clk_src clk 1k
xclk clk 0 0 vdd vdd clk_buf sky130_fd_sc_hd__buf_1

* strobe_en, strobe_both and the ladder enable through kit inverters, as from the controller
venable enable_request 0 {vdd}
xenb enable_request 0 0 vdd vdd enable_b sky130_fd_sc_hd__inv_1
xen enable_b 0 0 vdd vdd enable sky130_fd_sc_hd__inv_1
xstrobe vdd 0 clk_buf enable enable strobe eritau_strobe

xbias vdd 0 vbp vbp_comparator eritau_bias
xladder vref 0 enable enable_b cm vthp vthn tap16 tap128 eritau_ladder
cwvthp vthp 0 20f
cwvthn vthn 0 20f

* each comparator sees its own held input: delta above vthp for the high one, delta below vthn
* for the low one, both through 100 kOhm onto 5 pF; jump moves both between the first two strobes
* with far = 1 both inputs sit shift from cm instead, as va does in the converter
ehigh high_src 0 value = {v(vthp) + far * (v(cm) - v(vthp))}
vhigh high_in high_src pwl(0 {delta + shift} 1.6u {delta + shift} 1.61u {delta + shift + jump})
rhigh high_in va_high 100k
xcahigh va_high 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
elow low_src 0 value = {v(vthn) + far * (v(cm) - v(vthn))}
vlow low_src low_in pwl(0 {delta - shift} 1.6u {delta - shift} 1.61u {delta - shift + jump})
rlow low_in va_low 100k
xcalow va_low 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xhigh vdd 0 vbp_comparator enable enable_b va_high vthp strobe hi_p hi_n eritau_comparator
xlow vdd 0 vbp_comparator enable enable_b vthn va_low strobe lo_p lo_n eritau_comparator
xbhi hi_p 0 0 vdd vdd cmp_hi sky130_fd_sc_hd__buf_1
xblo lo_p 0 0 vdd vdd cmp_lo sky130_fd_sc_hd__buf_1
xloadhi cmp_hi 0 0 vdd vdd load_hi sky130_fd_sc_hd__inv_1
xloadlo cmp_lo 0 0 vdd vdd load_lo sky130_fd_sc_hd__inv_1

* breakpoints that hold the reference run's step to 50 ps while a strobe and its latch act: after each
* breakpoint the step restarts at a tenth of the gap and doubles, so a 90 ps grid gives steps of 48 ps
* at most and 20 ps on average, at half the points of a 50 ps grid
vstep step 0 pwl(0 0 1 0)
rstep step 0 1meg

* the converter benches' settings; with no XSPICE device here trtol keeps its default of 7, as
* xtrtol restores it in those benches
.options reltol=1e-3 method=gear klu

.control
save v(cmp_hi) v(cmp_lo) v(clk)
* vectors made before the first analysis live in the constant plot and outlast each run
let half = 0
let differ = 0
let wrong = 0
let wrong_past = 0
let strobes = 4
let windows = 1000
let coarse_hi = vector(strobes)
let coarse_lo = vector(strobes)
let reference_hi = vector(strobes)
let reference_lo = vector(strobes)
let shifts = vector(6)
let far_pulses = 0
let far_differ = 0
let far_index = 0
let far_strobes = 3
let pass = 0

* 90 ps breakpoints over 90 ns from each of the four clock edges
let index = vector(2 * windows * strobes)
let point = floor(index / 2)
let window = floor(point / windows)
let fine = (1 - index % 2) * (1u + window * 1.25u + (point - window * windows) * 90p)

* for the far runs only over the first 30 ns of each strobe, where it starts and decides, to save CPU time
* a decision lost at the strobe's end still shows as a pulse in either run
let far_windows = 334
let index = vector(2 * far_windows * far_strobes)
let point = floor(index / 2)
let window = floor(point / far_windows)
let far_fine = (1 - index % 2) * (1u + window * 1.25u + (point - window * far_windows) * 90p)

let deltas = vector(6)
let deltas[0] = 0.5m
let deltas[1] = -0.5m
let deltas[2] = 2m
let deltas[3] = -2m
let deltas[4] = 20m
let deltas[5] = -20m
let count = 0
while count lt length(deltas)
  let value = deltas[count]
  alterparam delta = $&value
  reset
  tran 0.1u 5.8u
  let half = vecmax(v(clk)) / 2
  let k = 0
  while k lt strobes
    let at = 2u + k * 1.25u
    meas tran level_hi find v(cmp_hi) at=$&at
    meas tran level_lo find v(cmp_lo) at=$&at
    let coarse_hi[k] = level_hi gt half
    let coarse_lo[k] = level_lo gt half
    let k = k + 1
  end
  alter @vstep[pwl] = fine
  tran 0.1u 5.8u
  let k = 0
  while k lt strobes
    let at = 2u + k * 1.25u
    meas tran level_hi find v(cmp_hi) at=$&at
    meas tran level_lo find v(cmp_lo) at=$&at
    let fine_hi = level_hi gt half
    let fine_lo = level_lo gt half
    let step_hi = coarse_hi[k]
    let step_lo = coarse_lo[k]
    let differ = differ + (fine_hi ne step_hi) + (fine_lo ne step_lo)
    let wrong = wrong + (fine_hi ne (value gt 0)) + (fine_lo ne (value gt 0))
    let wrong_past = wrong_past + ((fine_hi ne (value gt 0)) + (fine_lo ne (value gt 0))) * (abs(value) gt 1m)
    let millivolts = value * 1000
    echo "strobe $&k at $&millivolts mV, high and low: $&step_hi $&step_lo at the benches' step, $&fine_hi $&fine_lo at 50 ps"
    let k = k + 1
  end
  let count = count + 1
end

* inputs far inside the window, where neither output may rise at all
* three strobes a run, each followed by a clock period that holds the next strobe's start
* a period in which an output rises anywhere counts once, and so does a stuck output
* the third run of each input has 90 ns clock edges, which make the steps across each strobe start
* about 6 ns long at the benches' settings, longer than the 2.4 to 3.1 ns seen in a converter frame at
* ff_hot (by hand). Without the latch's current limit the comparator decided crossings in such runs.
alterparam far = 1
alterparam delta = 0
alterparam jump = 0
let shifts[0] = 5m
let shifts[1] = -5m
let shifts[2] = 20m
let shifts[3] = -20m
let shifts[4] = 80m
let shifts[5] = -80m
while far_index lt length(shifts)
  let value = shifts[far_index]
  alterparam shift = $&value
  let pass = 0
  while pass lt 3
    if pass eq 2
      alterparam clock_edge = 90n
    end
    reset
    if pass eq 1
      alter @vstep[pwl] = far_fine
    end
    tran 0.1u 4.55u
    let k = 0
    while k lt far_strobes
      let from = 1.2u + k * 1.25u
      let to = from + 1.25u
      if to gt 4.55u
        let to = 4.55u
      end
      * a failed measurement counts as a pulse
      let top_hi = 2 * half
      let top_lo = 2 * half
      meas tran top_hi max v(cmp_hi) from=$&from to=$&to
      meas tran top_lo max v(cmp_lo) from=$&from to=$&to
      let far_pulses = far_pulses + (top_hi gt half) + (top_lo gt half)
      let at = 2u + k * 1.25u
      meas tran level_hi find v(cmp_hi) at=$&at
      meas tran level_lo find v(cmp_lo) at=$&at
      if pass eq 1
        let reference_hi[k] = level_hi gt half
        let reference_lo[k] = level_lo gt half
        let far_differ = far_differ + (reference_hi[k] ne coarse_hi[k]) + (reference_lo[k] ne coarse_lo[k])
      else
        let coarse_hi[k] = level_hi gt half
        let coarse_lo[k] = level_lo gt half
      end
      if pass eq 2
        let far_differ = far_differ + (reference_hi[k] ne coarse_hi[k]) + (reference_lo[k] ne coarse_lo[k])
      end
      let k = k + 1
    end
    let pass = pass + 1
  end
  alterparam clock_edge = 5n
  let millivolts = shifts[far_index] * 1000
  echo "far $&millivolts mV: $&far_pulses periods with an output up, $&far_differ decisions differ, so far"
  let far_index = far_index + 1
end

* delay from a clock edge to the outputs, both inputs moving from 2 mV short to 2 mV past
* the preamplifier takes a few strobes to follow, so the edge is the last one before the change
alterparam far = 0
alterparam shift = 0
alterparam delta = -2m
alterparam jump = 4m
reset
alter @vstep[pwl] = fine
tran 0.1u 5.8u
meas tran change_hi when v(cmp_hi)=$&half rise=1 td=1.6u
meas tran change_lo when v(cmp_lo)=$&half rise=1 td=1.6u
let before_hi = change_hi - 1.25u
let before_lo = change_lo - 1.25u
meas tran edge_hi when v(clk)=$&half cross=1 td=$&before_hi
meas tran edge_lo when v(clk)=$&half cross=1 td=$&before_lo
let delay_hi = (change_hi - edge_hi) * 1e9
let delay_lo = (change_lo - edge_lo) * 1e9

* a comparator that never decides, or reverses from strobe to strobe, must fail even when both
* runs agree, so the reference's decisions 2 mV and more past a threshold are held to the input
let decisions = 2 * strobes * length(deltas)
echo "decisions = $&decisions"
echo "decisions_differ = $&differ"
echo "decisions_off_sign = $&wrong"
echo "decisions_off_sign_past_2mv = $&wrong_past"
echo "cmp_output_delay_hi_ns = $&delay_hi"
echo "cmp_output_delay_lo_ns = $&delay_lo"
let far_outputs = far_pulses + far_differ
echo "far_pulses = $&far_pulses"
echo "far_decisions_differ = $&far_differ"
echo "far_outputs = $&far_outputs"
.endc
.end
