# Conversion controller

The controller (rtl/eritau_controller.sv) sequences the switches of the core, strobes the two comparators, counts the regeneration time and runs the start-up trim search. It is one clock domain at 400 kHz (T = 2.5 us). A slot counter divides the clock into frames of 160 slots. Every switch is driven by the AND of a rising-edge register and a falling-edge register that copies it, so a switch opens on the rising edge that starts a slot and closes on the falling edge in the middle of that slot. Two switches that share a node are therefore never closed together, and every transition leaves half a clock period with both open.

Registers that change only a few times per frame run on gated clocks. Each gate is a latch and an AND (or an OR, for the falling-edge group) in the RTL, which Yosys maps to dlxtn/dlxtp and a simple gate. Only the slot counter and the reset synchronizer see every clock edge.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 400 kHz conversion clock |
| rst_n | in | 1 | asynchronous reset, active low, released through a two-stage synchronizer |
| en | in | 1 | 1 converts continuously, 0 stands by after the search |
| trim_ovr | in | 1 | 1 uses trim_in and skips the search |
| trim_in | in | 4 | trim code used while trim_ovr is 1 |
| cmp_hi | in | 1 | latched decision, sample above vthp |
| cmp_lo | in | 1 | latched decision, sample below vthn |
| ladder_en | out | 1 | ladder on |
| rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp | out | 1 each | switch closed when 1 |
| strobe_en | out | 1 | comparator strobes enabled |
| strobe_both | out | 1 | strobes on both clock edges (search frames) |
| trim | out | 4 | trim code in use |
| sign | out | 1 | 1 when cmp_hi decided |
| code | out | 7 | count of the last conversion, 96 when no decision |
| valid | out | 1 | one clock wide, result of the previous frame |
| trimmed | out | 1 | 1 once the trim code is final |

## Frame

Slot s starts on a rising edge at s T after the frame start and contains one falling edge at (s + 0.5) T. The table gives the switches closed in the second half of each slot.

| Slots | Closed | Conversion and search frames |
|---|---|---|
| 0 to 15 | ocm, rst | output parked while the OTA and cm recover from the growth |
| 16 to 59 | rst, az | reset of C_A and auto-zero (az closes at 16.5 T) |
| 60 | rst, ocm | auto-zero ends |
| 61 to 63 | smp, ocm and one select | sel_in, or sel_t16 or sel_t128 in search frames (6.25 us) |
| 64 to the decision | amp | amp closes at 64.5 T |
| after the decision | rst, ocm | until the end of the frame |

The park of 16 slots (PARK_END) is set by the recovery of the OTA after a frame that grew to its end undecided. The OTA then drives about 15 nA into C_A, the return mirror's gate is pulled off balance and recovers with about 5 us, and cm recovers from the charge that rst dumps into it. With a park of 2 slots the output floated on the unbalanced mirror for the half clock before az closed, and the next frame's offset moved by 559 uV after a frame of +0.15 mV (offset_after bench by hand, tt, 70 C). 6, 10 and 14 slots left 40.9, 11.0 and 3.3 uV at ss and 70 C (by hand); 16 slots keep the auto-zero phase as long as this allows. An auto-zero frame keeps ocm and rst for slots 0 to 15 and rst and az from slot 16 to the end of the frame. A standby frame keeps rst and ocm closed throughout.

| Output | Changes on |
|---|---|
| switches | open on a rising edge, close on the next falling edge |
| ladder_en | falling edge of slot 0 of the first standby frame (off) or of the first frame after standby (on) |
| strobe_en | rises on the falling edge of slot 64, falls on the falling edge after the decision was registered, or on the falling edge of slot 0 of the next frame |
| strobe_both | falling edge of slot 0 of the first search frame and of the frame after the search |
| sign, code, valid | rising edge that starts slot 1 of the next frame; valid falls one clock later |
| trim (search) | 8 from the start of frame 1, then the rising edge that starts slot 1 of frames 3, 5, 7 and 9 |
| trim (trim_ovr) | rising edge that starts a frame |
| trimmed | start of slot 1 of frame 9 after a search, start of frame 1 with trim_ovr |

## Counting

During amplification the comparators are strobed shortly after each rising edge, from slot 65 up to and including the first rising edge of the next frame (slot 160 counted from this frame). The SR latch output of a rising-edge strobe is captured on the following falling edge and acted on at the next rising edge, where amp opens. rst and ocm close half a clock later.

The strobe at the rising edge of slot k gives code = k - 65, which is the number of whole clock periods from amp closing (64.5 T) to that strobe. Because the deciding strobe comes (code + 0.5) T after amp closes, the code is the crossing time rounded to the nearest clock period. For a comparator that decides at the first strobe past its threshold, the residual latency against the ideal count 16 ln(100 mV/|v|) at tau = 40 us is 0 counts on average, with a quantisation error within ±0.5 count. A strobe delay δ after the edge moves every threshold by δ/T, which is 0.04 count for 100 ns. The comparators' preamplifiers lag the growing sample (the comparator bench prints the preamplifier's time constant, from the pole of its small-signal gain at the threshold, as cmp_preamp_lag_us), so on transistors the deciding strobe comes later and the code reads above 16 ln(100 mV/|v|).

| Case | sign | code |
|---|---|---|
| cmp_hi at the strobe of slot k | 1 | k - 65 |
| cmp_lo at the strobe of slot k | 0 | k - 65 |
| first strobe (slot 65), input beyond the window | its sign | 0 |
| strobe at the first edge of the next frame | its sign | 95 |
| no decision | 0 | 96 |

The counting law's readings at tau = 40 us, for a comparator that decides at the first strobe past its threshold: 1 mV gives 74, 10 mV gives 37, 50 mV gives 11, 80 mV gives 4, 0.264 mV gives 95, and 0.25 mV or less gives 96.

In search frames the comparators are also strobed after each falling edge, and the count is kept in half periods. The count h of a strobe is the number of whole half periods from amp closing to it. The strobe at 64.5 T coincides with amp closing and is not read, so h runs from 1 (rising edge of slot 65) to 191 (first rising edge of the next frame), and 192 means no decision. A falling-edge strobe is read straight from the latch at the next rising edge. The half count rounds the crossing time up, which adds half a half period on average, and this offset cancels in the difference of two counts.

## Start-up and trim search

The first frame after reset is a whole-frame auto-zero with valid low. Frames 1 to 8 form a successive-approximation search from the MSB, whatever en is, with the ladder and the comparators running.

| Frames | Select | Trim |
|---|---|---|
| 1, 2 | sel_t16, sel_t128 | 8 |
| 3, 4 | sel_t16, sel_t128 | bit 3 decided, bit 2 set |
| 5, 6 | sel_t16, sel_t128 | bit 2 decided, bit 1 set |
| 7, 8 | sel_t16, sel_t128 | bit 1 decided, bit 0 set |

For each trial the difference d = h(tap128) - h(tap16) is taken at the start of the next frame. The bit under trial is kept when d > 66 (tau too long, so more Gm is needed) and cleared otherwise. The final code is the trial whose |d - 66| was smallest, and of two equal trials the later one is kept. The search never tries code 0, so it never chooses it. The final code is applied, and trimmed rises, at the start of slot 1 of frame 9. With en high, frame 9 is a whole-frame auto-zero at the final code, because changing the code moves the OTA's offset and one auto-zero phase does not take up the step, and conversions start with frame 10. With en low, frame 9 is the first standby frame.

## Enable, override and reset

| Condition | Behaviour |
|---|---|
| en = 0 after the search | standby frames: ladder_en = 0, strobe_en = 0, rst and ocm closed, no valid |
| en falls during a conversion frame | that frame completes and its result is delivered in slot 1 of the first standby frame |
| en rises | two whole-frame auto-zero frames with valid low, then conversions |
| en changes during the search | ignored until the search is done |
| trim_ovr = 1 at the end of frame 0 | no search, trimmed rises at the start of frame 1, conversions (or standby) follow |
| trim_ovr = 1 after trimmed | trim takes trim_in at every frame boundary |
| trim_ovr rises during the search | takes effect at the first frame boundary after the search |
| rst_n low | rst, ocm and az closed, ladder_en = 1, all else open and low, trim = 8 |
| rst_n rises | frame 0 starts at the third rising edge after the release |

en, trim_ovr and trim_in are sampled at frame boundaries. The assertion of rst_n is asynchronous and is the one case where switches change without the half-period gap. When rst_n is already low at time zero, the outputs are unknown until the first rising clock edge, which resets the synchronizer and through it every register.

## Comparator interface

The decision of a rising-edge strobe must be settled at the next falling edge, 1.25 us later. In search frames the decision of a falling-edge strobe is read at the next rising edge, so the latch must not change before the flip-flop hold time has passed after that edge. The comparator's output latch gives that margin: its outputs move only at the end of a strobe, 69 to 84 ns after the clock edge (decision bench, ff_hot to ss_cold, CI). In search frames strobe_en rises and falls on falling edges, which are also strobe edges there, so the one-shot may cut those two strobes short. Neither decision is read.

## Co-simulation in ngspice

rtl/eritau_controller_cosim.sv wraps the controller in one packed input and one packed output for d_cosim with Icarus. `make rtl` compiles it to build/rtl/eritau_controller.vvp. Bits are listed most significant first, in the order d_cosim maps the instance's nodes.

| Vector | Bits, most significant first |
|---|---|
| inputs[9:0] | clk, rst_n, en, trim_ovr, trim_in[3], trim_in[2], trim_in[1], trim_in[0], cmp_hi, cmp_lo |
| outputs[24:0] | ladder_en, rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp, strobe_en, strobe_both, trim[3], trim[2], trim[1], trim[0], sign, code[6], ..., code[0], valid, trimmed |

benches/controller.inc defines the subcircuit eritau_controller with adc bridges at vdd/2 on the inputs and dac bridges (0 and vdd, 1 ns edges) on the outputs. Its ports are analog nets named as the controller's ports, with buses split into trim_in3 to trim_in0, trim3 to trim0 and code6 to code0. The model's sim_args is $ROOT/build/rtl/eritau_controller.vvp. A deck that defines the parameter vdd uses it as follows.

```
.include ../benches/controller.inc
xctl clk rst_n en trim_ovr trim_in3 trim_in2 trim_in1 trim_in0 cmp_hi cmp_lo
+ ladder_en rst smp sel_in sel_t16 sel_t128 az ocm amp strobe_en strobe_both
+ trim3 trim2 trim1 trim0 sign code6 code5 code4 code3 code2 code1 code0 valid trimmed
+ eritau_controller
```

An undefined output is driven to vdd/2. ngspice lowers the case of the sim_args path, so the path must stay in lower case wherever $ROOT is not replaced by a link.

## Synthesis and power

`make synth` maps the RTL to sky130_fd_sc_hd at tt_025C_1v80 with Yosys (flow/controller_synth.tcl) and writes build/rtl/eritau_controller.synth.v. The lpflow cells are excluded. The netlist has about 500 cells and 4660 um2.

`make controller-power` simulates the netlist in Icarus with the PDK's cell models (FUNCTIONAL, UNIT_DELAY = #1) from reset with trim_ovr = 1, checks that frame 1 reads +1 mV as code 74, and dumps frame 2, a complete conversion frame at +1 mV, to a VCD. OpenSTA (flow/controller_power.tcl) reads the netlist, the tt Liberty, a 400 kHz clock and that activity, and prints controller_uw. The figure at tt is 0.37 uW, of which about 85% is the clock-pin energy of the flip-flops and latches.

## Tests

tests/test_controller.py runs tests/controller_tb.sv in Icarus with a behavioural sample node and clocked comparators. The node samples vin, tap16 (62.5 mV) or tap128 (7.8125 mV), grows with tau(code) = tau8/(1 + 0.05 (code - 8)) while amp is closed, and the comparators latch v > 100 mV or v < -100 mV at each strobe. The tests check the frame table on both edges of every slot, the edges of every switch and of strobe_en, the count law against the strobe that saw the crossing, the search for tau8 of 28, 40 and 52 us and a tied case, trim_ovr, reset in mid-frame, release with en low, en falling during the search, standby and the auto-zero frames after en rises, and the width of valid. A last test runs tests/cases/cosim_smoke.sp in ngspice, two frames with trim_ovr = 1 and a +5 mV stand-in sample, and checks code 48, trim, and the times at which amp closes and opens and valid is asserted. `make test-controller` runs them. The tests fail when iverilog, vvp or ngspice is missing.
