.subckt eritau_comparator vdd vss vbp en enb inp inn strobe outp outn

* tail gate, passed from vbp or pulled to vdd
* nmos pass because vbp sits only 0.66 V above vss at ss_cold, too low for a pmos pass
xtg_pass vbp en tail_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hvt and long so that its leakage into vbp stays in the picoamps at ff_hot
xtg_off tail_gate en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamplifier tail, three unit sources of 10 nA
xtail1 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail2 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail3 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 90 um2 each, because the pair sets most of the threshold sigma (3 mV or less)
* lvt for headroom at 1.62 V with the input at 0.65 V, wide so that they sit deep in weak inversion
xinp casp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
xinn casn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascodes with the gate at vss
* they hold the input drains still while the latch kicks the load nodes, so little charge reaches inp
* long enough that the input drains sit about 0.6 V up, clear of the load nodes
xcasp pre_p vss casp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasn pre_n vss casn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, four diode units against three cross-coupled units for a gain of about 5
* equal units so that the 4:3 ratio holds
* 4.5 um2 units trade load mismatch against a settling time constant of about 2 us
xdiodep1 pre_p pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiodep2 pre_p pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiodep3 pre_p pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdiodep4 pre_p pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossp1 pre_p pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossp2 pre_p pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossp3 pre_p pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdioden1 pre_n pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdioden2 pre_n pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdioden3 pre_n pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdioden4 pre_n pre_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossn1 pre_n pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossn2 pre_n pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcrossn3 pre_n pre_p vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* latch clock, low while strobe and en are both high
* double width so that the output latch closes and evaluation starts within a nanosecond of the strobe edge
xclk_a latch_clock strobe vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_b latch_clock en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_c latch_clock strobe clock_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_d clock_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* strongarm clock, two inverters behind the latch clock
* the strongarm can start evaluating only after the output latch has closed, and it is reset only after
* the output latch has opened, whatever the corner
* minimum size, since latch_clock_b drives one gate
xclkb_p latch_clock_b latch_clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkb_n latch_clock_b latch_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up and pull-down as strong as the clock gate's, since it drives the tail and the four resets
xarm_p arm_clock latch_clock_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm_n arm_clock latch_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm latch, pmos inputs on the low preamplifier outputs
* current limit with its gate at vss, so it never switches
* 4 um long so that the decide nodes part over several nanoseconds and a time step of 3 to 6 ns across
* the strobe start leaves the decision to the inputs; without it, or with a 1 um tail, such steps decided
* crossings 96 mV inside the window (45 and 90 ns clock edges, ff_hot, by hand)
xlatch_limit tail_top vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_tail latch_tail arm_clock tail_top vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um2 each, so the latch adds under 1 mV after the preamplifier gain
xlatch_inp drain_p pre_p latch_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_inn drain_n pre_n latch_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regenerating pair, 1 um2 a device: with 35 fF on the decide nodes and minimum devices here the
* threshold sigma was 3.3 mV, at 1 um2 it is 2.5 mV (comparator bench, tt)
xlatch_pp decide_p decide_n drain_p vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_pn decide_n decide_p drain_n vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_np decide_p decide_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_nn decide_n decide_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset to vss, minimum size
xreset_dp drain_p arm_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_dn drain_n arm_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_p decide_p arm_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n decide_n arm_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 35 fF on each decide node, so that its charge is well above chgtol and the simulator's truncation
* error follows the decision at the converter benches' step
xcdecide_p decide_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcdecide_n decide_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* set and reset inputs, active low, minimum size and equal loads on both sides
xset_p set_b decide_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_n set_b decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_p reset_b decide_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_n reset_b decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand sr latch, minimum size
* en is a third input on the hold_b side, so the latch reads no crossing while disabled
* and an operating point solved with en low cannot leave it metastable
xq_pa hold set_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_pb hold hold_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_na hold set_b q_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_nb q_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_pa hold_b reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_pb hold_b hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_pc hold_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_na hold_b reset_b qb_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_nb qb_mid hold qb_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqb_nc qb_low en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 35 fF on each side for the same reason: without it the simulator took the reset at the end of a
* strobe in one step of several nanoseconds and the latch could lose its decision
xchold hold vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xchold_b hold_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* output latch, open while latch_clock is high (strobe low)
* the outputs move only at the end of a strobe, so a clock edge always reads the strobe before it
* gated nand latch: the clock reaches only the two input gates, so the held pair has no clocked device
* and no second clock phase whose skew could open it during a strobe
* hold and hold_b each drive one gate, so the output latch cannot disturb the sr latch
* minimum size, since each drives one gate and the 35 fF below sets its edges
xol_sp1 open_set_b hold vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_sp2 open_set_b latch_clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_sn2 open_set_b latch_clock ol_set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_sn1 ol_set_mid hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_rp1 open_reset_b hold_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_rp2 open_reset_b latch_clock vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_rn2 open_reset_b latch_clock ol_reset_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_rn1 ol_reset_mid hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qp1 shown open_set_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qp2 shown shown_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qn1 shown open_set_b ol_shown_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qn2 ol_shown_mid shown_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qbp1 shown_b open_reset_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qbp2 shown_b shown vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qbn1 shown_b open_reset_b ol_shown_b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xol_qbn2 ol_shown_b_mid shown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 35 fF on both sides of the held pair, for the same reason as on hold
xcshown shown vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcshown_b shown_b vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* outputs, both low while disabled
* nor gates of kit-like strength to drive the wire to the controller
xoutp_pa outp_mid enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp_pb outp shown_b outp_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp_na outp shown_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp_nb outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn_pa outn_mid enb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn_pb outn shown outn_mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn_na outn shown vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutn_nb outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
