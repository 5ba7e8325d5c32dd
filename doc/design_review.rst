Design review
=============

The plan was reviewed before design by three reviewers who took no part in it, working from the specification
and the plan by hand calculation. Their nine faults were fixed in the plan. A second reading of the plan and the
specification raised five more cases, numbered R1 to R5 below. A review of the first-cut circuits and of the
revised plan added cases 10 to 20, and a review of the drawn core's results added cases 21 to 30. Each case has
the test or run that covers it, and the result of that run.
Results name the bench and corner; "sim" runs were made with ``signoff sim`` and "CI" results come from
``make check``. Where a case is not closed, its row says what is open and where it is listed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - vaz drove the auxiliary input of the same sense as inp, so the auto-zero loop was positive feedback and a
       +1 mV sample read about 16.
     - breaks function
     - vaz drives azn and azp is tied to cm.
     - loop bench checks the sign at 0.1 Hz before it reports margin: negative feedback and 87.9, 88.4 and 87.3
       degrees at tt, ss_cold and ff_hot (sim). A closed loop started with vaz 50 mV off keeps 2.9% of the error
       after one whole auto-zero frame at tt (sim), against the 1% the review expected; listed as a miss.
   * - 2
     - A plain one-stage OTA gain of 150 to 400 left 140 to 410 uV of the raw offset after auto-zero.
     - misses offset
     - Cascoded output branches, budget line 10 vos/A.
     - ota bench prints the gain and raw offset: 74.9 dB at tt, 78.3 dB at ss_cold, 68.8 dB at ff_hot (sim),
       short of the 80 dB of the budget; listed as a miss. The offset bench with 30 samples at 70 C gives a
       mean of 30.7 uV and a sigma of 29.3 uV, -57 to 119 uV at 3 sigma (sim), within 150 uV.
   * - 3
     - StrongARM inputs on va kicked 0.5 to 0.7 fC into C_A every period, 95 to 130 uV of offset.
     - misses offset
     - Preamplifier between va and each latch, latch evaluating only during a short strobe.
     - offset bench prints the offset with the strobes running and held off: 31.569 and 31.572 uV at tt, 70 C,
       without mismatch (sim).
   * - 4
     - Minimum-area comparator inputs gave about 20 mV threshold sigma.
     - misses function on real parts
     - Preamplifier input pair sized for 3 mV sigma or less.
     - comparator bench with 30 mismatch samples, row comparator_threshold of the project's own: sigma 1.97 mV,
       -5.5 to 6.4 mV at 3 sigma (sim, tt), with input devices of 90 um2 because the measured Avt of the lvt
       pMOS is about 11.5 mV um.
   * - 5
     - The noise budget used xi = 1.2; for a symmetrical OTA xi is 3.2 to 4.1.
     - margin too thin
     - nMOS mirrors at r_n near 1, pMOS return mirror at high overdrive, C_AZ = 1.5 pF.
     - noise bench prints xi and each term at 70 C: xi = 6.2 and 96.8 uV at tt (sim), against 80 uV. The
       first-cut mirrors run at gm/Id near 8 (r_n about 2) to keep the output sink out of triode at 0.4 V; listed
       as a miss.
   * - 6
     - A ladder switched off after each decision let cm sag, and S_az leaked with 0.5 V across it.
     - misses offset
     - Ladder on for the whole frame while en is 1.
     - offset_after bench: a frame that converts +80 or -80 mV, then the measured frame. cm when az closes read
       499.55 mV at tt and 499.47 mV at ff_hot after either and after 0 mV, and the offset moved by 3.8 uV at tt
       and 2.1 uV at ff_hot, 70 C
       (CI of 006efa6), against 15 uV in the row offset_after_80mv. A frame that ends undecided,
       with about 80 mV left on va, leaves cm 5.6 mV high or 14 mV low when az closes and moved the next frame's
       offset by -370 and +425 uV (by hand, seed 1, tt, 70 C). Listed as undecided_frame.
   * - 7
     - A tail current linear in the code gave uneven steps and tau 6.7 to 11.7% low at the fast corner.
     - misses tau, trim_up
     - Sliced main pair at equal current density, taps in half counts, ties to the later code.
     - ota bench: trim_up 33.6, 35.3 and 30.1% and trim_down 40.4, 41.1 and 39.4% at tt, ss_cold and ff_hot (sim).
       The trim sweep on the model is not built yet and is listed.
   * - 8
     - After standby, leakage moved vaz and the first frames after en rose carried 1 to 14 mV of offset.
     - breaks function
     - Reset closes rst, ocm and az; two whole-frame auto-zero frames follow en rising.
     - controller tests in Icarus (reset state, standby, the two frames after en rises) pass. The function bench
       variant with a standby is not built yet and is listed.
   * - 9
     - The benches needed 170 to 215 CPU minutes at 60 s a frame.
     - margin too thin
     - One frame per offset sample, short benches for faults, the longest run timed.
     - The time of one frame and of the whole CI are recorded in the README.
   * - R1
     - The converter's zero was a private ladder midpoint, so ladder mismatch moved it by 0.5 mV while the
       offset bench, with vin at cm, could not see it.
     - misses offset
     - cm is a port of eritau_analog, the front end's reference, loaded only by high impedance.
     - Every bench drives vin from a controlled source referred to the cm pin through 10 kOhm (function, offset,
       power, convert).
   * - R2
     - Releasing reset with en low gave either a false trim or a deadlock; en falling mid-search was undefined.
     - breaks function
     - The search runs after reset whatever en is, with the ladder and comparators on until trimmed rises.
     - controller tests: reset released with en low, and en falling during the search, both pass.
   * - R3
     - The offset bench started from a settled auto-zero and missed the error that builds up over frames.
     - misses offset
     - Measure in the repeating state.
     - Not built yet: the offset bench is still one frame from the operating point. Listed.
   * - R4
     - Gm flatness was measured with the output at cm, while the output follows the input during growth.
     - misses gm flatness
     - Sweep the output with the input; size the nMOS mirrors for the swing and recompute the noise.
     - ota bench reports the worse of both: 3.9% at tt, 6.0% at ss_cold and 6.5% at ff_hot (sim); the corners miss
       and are listed. The noise was recomputed (case 5).
   * - R5
     - Nothing held log conformity to the extracted core.
     - misses conformity
     - Convert instantiates the extracted core at every corner.
     - Not built yet: the core has no layout. The conformity row stays open until that run exists.
   * - 10
     - The StrongARM's decisions depended on the simulator's step: 1010101010 at the function bench's settings
       against 1111111111 with a 50 ps step for a steady 2 mV overdrive, so the start-up search chose the wrong
       code at every corner.
     - breaks function
     - 35 fF on the decide nodes and on both sides of the SR latch and of the output latch's keeper, so the
       truncation error follows each decision (cause in the design notes).
     - decision bench, row comparator_step of the project's own: 0 of 48 decisions differ at tt, ss_cold and ff_hot (CI).
       Row comparator_sign holds the reference's 32 decisions at +-2 and +-20 mV to the input's sign, so a
       comparator that never decides cannot pass: 0 at ff_hot (sim), and all 48 took the sign at every corner (CI). function bench: the search chose 9, 15 and 4 at tt, ss_cold and ff_hot, the codes whose measured tau is nearest 40 us, and tt reads +-1 and +-80 mV within 2 counts (CI); ss_cold and ff_hot miss for other reasons and are listed.
   * - 11
     - The slices are scaled by length, so the gate area on va grows with the code and tau falls by 23.6% where Gm
       rises by 35%.
     - misses tau
     - Drain-steering slices that stay on at every code (plan).
     - Built. convert bench, extracted core: tau at the chosen code 38.7, 40.0 and 40.9 us at tt, ss_cold and
       ff_hot (CI of 3b09962), tau row met. It characterises codes 1, 4, 8, 12 and 15 only, so bits 0 and 1 are
       not seen alone in CI; a by-hand run at tt saw them move tau by 5.6 and 11.3%.
   * - 12
     - tau at code 8 runs from 33 to 57 us over the corners, beyond the trim's reach at ss_cold.
     - misses tau
     - Trim of +50% and -30% measured on tau, or a bias that narrows the spread (plan).
     - Trim of -57% and +47% in DC, +43% on tau at tt (by hand), short of +50%. tau at code 8 now spans 28.6 to
       45.4 us over the corners (schematic core, by hand), and the search chose codes 5 to 11 of 1 to 15 (CI).
   * - 13
     - The auxiliary tail is fixed, so Gm/gm_aux is 13.5 at code 15 and the output must reach its floor during
       auto-zero for a 3-sigma part.
     - margin too thin
     - Auxiliary tail sliced on the trim bits (plan).
     - Built as case 19. The offset bench prints the lowest output during auto-zero: with mismatch at ss_cold,
       0 C and code 11, the code the search chose there, 0.410 V in the lowest of 30 samples, against the 0.391 V
       floor (sim, first layout of the core).
   * - 14
     - xi is 6.8, so the noise estimate is 100 uV against 80.
     - misses noise
     - Lower mirror gm/ID, smaller B, larger C_AZ and C_cm (plan).
     - B is 1/4 and C_cm 15.5 pF, C_AZ stays 1.5 pF. Noise rose to 121.5 to 124.2 uV, xi 10.3 to 10.8 (noise
       bench, CI of 3b09962); two attempts broke the headroom (design notes). Listed.
   * - 15
     - The convert bench characterises tau on the core alone, without the comparators on va.
     - misses tau
     - Characterise on eritau_analog with the comparators strobing (plan).
     - Built: convert_tau grows the sample on eritau_analog with both comparators strobing on both edges. The
       function bench's search chose the convert bench's code at every corner (8, 11 and 5, CI of 3b09962).
   * - 16
     - After a standby with vaz 0.5 V off, the warm-up leaves about 1 mV of offset in the first valid frames.
     - breaks function
     - Warm-up long enough for the C_AZ chosen (plan).
     - standby bench and row function_standby at ff_hot: 10 counts in CI of 3b09962, because it held the
       pre-layout code 4 where the search chose 5; at code 5 it reads 3 counts (CI of 006efa6). The two warm-up
       frames after en were kept. After the search a whole-frame auto-zero at the final code now precedes the
       first conversion, which took +1 mV at tt from 66 to 71 (function bench, CI of 006efa6).
   * - 17
     - az closing onto the parked output pulls vaz by C_out/C_AZ of 10 vos each frame, and the offset bench does
       not see the build-up.
     - misses offset
     - Small C_out, offset measured in the repeating state (plan).
     - The output switches carry dummies on their far side only (eritau_tg_a) and sit beside the output
       cascodes, so the output net has 8.8 fF of wiring (56 fF before). The offset bench starts at clock 0 and
       reports the repeating state from the frame's own error and r: 351 uV, mean and 3 sigma at tt, 70 C
       (CI of 006efa6), against 150 uV. Listed, with the attempts in the design notes. The six-frame run at seed 1 did not
       confirm the bench: its frames alternated between -194 and +395 uV where the bench gave -131 uV, through
       the case of row 6 (design notes).
   * - 18
     - xi of 4 is out of reach at this output floor and power.
     - misses noise
     - The lowest xi the floor and 4 uW allow, with the analysis recorded (plan).
     - Analysis in the design notes: the auto-zero term is xi kT/(Gm tau_AZ), so the auto-zero residual row holds
       it at 50 to 60 uV whatever C_AZ is. Listed.
   * - 19
     - Slicing the auxiliary tail alone does not keep gm_aux at Gm/10.
     - misses offset
     - Auxiliary pair sliced like the main pair on trim3 and trim2 (plan).
     - Built: Gm/gm_aux 7.3 to 10.5 over codes and corners (by hand), 8.4 to 8.5 at code 8 (noise bench, CI).
       The lowest output during auto-zero at ss_cold and code 11 is 0.410 V (case 13).
   * - 20
     - In the search frames a decision read half a period after its strobe is read at the edge that fires the
       next strobe, and the new decision reached cmp_hi within a few ns of that edge.
     - margin too thin
     - Output latch, transparent while the strobe is low, so the outputs move only at the end of a strobe.
     - decision bench prints the delay from a clock edge to an output change: 69, 73 and 84 ns at ff_hot, tt and ss_cold (CI). The flow's input delays
       come with the flow, which is not built yet.
   * - 21
     - A frame that reaches count 96 undecided leaves the OTA off balance when the next auto-zero starts; -0.9 mV
       read -68 after an undecided frame of +0.12 mV, and six frames at zero input alternated between -194 and
       +395 uV.
     - breaks function
     - az closes only after the OTA and cm have recovered: the output is parked on cm for 16 slots (40 us) and
       az closes at 16.5 T.
     - offset_after bench with a frame before of +0.15 and -0.15 mV that grows to its end undecided, row
       offset_after_undecided of the project's own (15 uV): 1.65, 1.83 and 1.85 uV at tt, ss_cold and ff_hot
       at 70 C (sim), 559 uV with the old park of 2 slots (by hand, tt). The six-frame run at seed 1 now reads
       -270, -257, -258, -258, -255 and -255 uV, against -240 uV from the offset bench for that seed (by hand).
   * - 22
     - The repeating-state offset was 50 uV + 1.35 uV per mV of vaz - cm, with vaz - cm of 48 mV sigma: 351 uV
       against 150.
     - misses offset
     - Cut the raw offset and the slope, trace the intercept (plan).
     - The offset bench prints vaz - cm beside each sample, and the line, the split of the raw offset and the
       trace of the intercept are in doc/offset_budget.md. The nMOS loads and mirrors with long triode bottoms,
       the slices on at code 8 at four times their area and C_out of 15 fF bring the row to -54 to 114 uV,
       40 uV + 0.92 uV per mV of vaz - cm with vaz - cm at 29.9 mV sigma (CI of 06f42a7); met.
   * - 23
     - The noise split puts 5.8 of xi = 10.3 in the nMOS mirror outputs and 1.5 to 1.8 in the bias's noise
       through vbp.
     - misses noise
     - Judge every change on the measured split (plan).
     - The noise bench prints the split by device group and the flicker part at every corner at 70 C, and the
       band follows the derivation in doc/noise_estimate.md. A low-pass on the OTA's vbp took the bias's
       share from 1.75 to 2.2 down to 0.004 to 0.03, and nMOS stacks with long triode bottoms took the mirror
       outputs from 5.2 to 6.0 down to 3.3 to 3.8: xi 5.7 to 6.3, 95.0 to 100.5 uV (CI of 06f42a7). Three
       attempts are in the design notes; the row is listed with that figure.
   * - 24
     - B of 0.1 does not fit 4 uW (4.21 uW at constant Gm).
     - misses power
     - B of 0.15 or more (plan).
     - No change of B was made; B stays 0.25, since 0.15 needs about 28 more tail units for about 0.4 of xi.
       Power is judged by the power bench at tt: 3.03 uW (CI of 06f42a7).
   * - 25
     - The raw offset's parts were assumed, not measured, and Gm/gm_aux reached 10.5 over the codes.
     - misses offset
     - Mismatch on one device group at a time over 20 seeds; Gm/gm_aux of 8 or less (plan).
     - Split over 20 seeds by hand (doc/offset_budget.md): 3.7 mV from the slices on at code 8, 4.0 mV from
       the nMOS loads and mirrors, 1.2 mV from the return mirror, of 5.4 mV in all. The auxiliary pair is now
       sliced on every trim bit: core_az_ratio 7.19 to 7.64 at code 8 (CI of 06f42a7), and 6.25 to 8.47 over
       the codes and corners (OTA alone, by hand), so 7 to 8 is not held at every code and corner; the offset
       row is met.
   * - 26
     - A 30 us park leaves 1.8 to 4.0% of the dump into cm, 14 to 31 uV after an 80 mV frame.
     - margin too thin
     - Park sized on the measured recovery (plan).
     - The recovery was measured after an undecided frame at ss_cold and 0 C with pg, cm, the output and vaz
       saved (by hand, design notes): cm was 5 mV high when az closed after a 2-slot park and back within
       0.1 mV 40 us after rst closed. The offset after a +-80 mV frame moves by 2.55, 2.94 and 1.98 uV at tt,
       ss_cold and ff_hot at 70 C with the 16-slot park, row offset_after_80mv, now at every corner (sim).
   * - 27
     - The function and convert benches carried 132 of the 219 CPU-minutes of CI.
     - margin too thin
     - Cut the converter frames (plan).
     - The convert bench converts each sample from a solved auto-zero and stops a clock after its decision,
       without the controller, and characterises tau at codes 1, 8 and 15 and the chosen one: 362 s of CPU at
       tt against 753 s (sim); its tau runs hold the clock and strobes off, which moved tau at code 8 by
       0.0009% and cost a fifth (by hand). The mismatch and reference runs were cut by 43 to 55% (design notes).
       The clean-clone CI run of 06f42a7 took 35.7 minutes and 224.5 CPU-minutes (function 101.9) on a machine
       that ran slower than for the run of 7499650 (173.8), with unchanged time points; listed, and each bench's
       time is in the README.
   * - 28
     - The path of case 21: the return mirror's gate pg, pulled 65 mV off balance by the growth, recovers with
       about 5.3 us, and the output floated on it for the half clock before az closed.
     - breaks function
     - Park of case 21.
     - Recovery record in the design notes: after a 2-slot park vaz rose by 4.4 mV during the auto-zero phase
       and kept 1.3 mV, after a 16-slot park it moved by 0.3 mV (by hand, ss_cold, 0 C).
   * - 29
     - S_ocm's opening leaves the output 19 mV below cm just before az closes onto it.
     - misses offset
     - A dummy on S_ocm's output side, or the charge cancelled another way (plan).
     - Seen again after the 16-slot park: the output sat 18.1 mV below cm just before az closed (by hand,
       ss_cold, 0 C). Not mended. Its charge partly cancels others': with S_ocm made an ideal switch the offset
       without mismatch rose from 43 to 121 uV, and with an output-side dummy to 129 uV (by hand, seed 1's
       netlist, doc/offset_budget.md), so a dummy alone does not help; listed.
   * - 30
     - A comparator decided a crossing with va 96 mV below vthp, and an output pulsed for 53 ns at the start of
       a strobe.
     - breaks function
     - The false decision's cause found and mended, and an output latch that cannot move while the strobe is
       high.
     - Both false outputs were the time step's (by hand, design notes). The output latch is now a gated NAND
       latch whose held pair has no clocked device, and the StrongARM's tail runs through a 4 um limit, so steps
       of 3 and 6 ns across a strobe's start leave the decision to the inputs. The decision bench holds va 5,
       20 and 80 mV from cm on each side against a 50 ps step, row comparator_far of the project's own: 0 at
       tt, ss_cold and ff_hot (CI). The standby bench at ff_hot converts 0.12 mV after -0.6 mV, which decides late (CI). The
       one-shot's short strobe at falling edges is listed.
