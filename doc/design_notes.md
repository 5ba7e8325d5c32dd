# Design notes

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and corner that showed them.

## OTA

**Wide tail sources carried a quarter of their current.** A single pfet_01v8 of w=12 l=4 at vbp conducted 26 nA, where twelve units of w=1 conduct 120 nA (ota bench operating point, tt). The kit's pfet_01v8 has a strong narrow-width threshold shift, so a w=1 unit and a wide device do not mirror. Every current source is now built from repeated w=1 l=4 units (or w=n with nf=n, which also copies the unit), and the bias block's interface says so.

**Gm flatness was 5.1% at tt.** The first main pair (l = 16.8 um x 12/units, B = 0.222) ran at gm/Id near 5.6, and the incremental Gm fell by 5.1% at the ends of the +-100 mV window (ota bench, tt). The pair was lengthened by 1.5 times for more overdrive, and B was raised to 1/3 to restore Gm. Flatness is now 3.9% at tt.

**Trim slices starved the tail at ff_hot.** Minimum-size switches that steer each slice's tail gate leaked several nA from vdd into vbp at ff and 70 C, and the unit current fell from 10 nA to 3.5 nA (ota bench, ff_hot, stand-in reference). The steering devices are now 2 um long. A first attempt with a long hvt pMOS pass alone could not pass vbp at ss_cold, where vbp sits only 0.66 V above ground, so the steering is a transmission gate of long regular devices with a long pull-up.

**Gain was 68.6 dB.** Cascodes of w=2 l=1 were too short for the output resistance that 80 dB needs (ota bench, tt). They are now w=4 l=4, which gives 75 dB at tt and 69 dB at ff_hot. The 80 dB target of the offset budget is not met yet.

**Trim by slice length moved tau by less than Gm.** The first cut switched each slice's tail and scaled the slices by length, so code 15 added 0.28 to 0.44 pF of gate on va and gave only 23.6% more regeneration Gm than code 8 (convert bench, tt). Every slice now runs at every code on one shared tail, and its trim bit steers its drain currents into the loads or into a dump of two load-like diodes, so the gate on va does not change with the code. With a base of 6 units and steps of 1, tau on the whole converter runs from 71.6 us at code 1 to 25.0 us at code 15, 35.8 us at code 8 (convert bench by hand, tt, schematic core), and the spread of tau at code 8 over the corners narrowed from 33 to 57 us to 28.6 to 45.4 us, so the search chose codes 4, 7 and 10 with codes to spare at both ends.

**The mirrors left saturation at code 15, and trim_up read 32%.** With loads of l = 71 um the nMOS mirror sat 0.25 V beside its cascode and its gate rose with the steered current, so Gm at code 15 was 20.7 against 23.5 expected (ota bench, tt). The loads and mirrors are now 35.5 um long, and the cascode bias replica is 1.5 times the mirror's length at 50 nA, which leaves the mirror 0.27 to 0.32 V and the output its 0.39 V floor. trim_up is 47%, 48% and 46% in DC at tt, ss_cold and ff_hot, and 43% on tau at tt, against the 50% planned. A longer replica (l = 71 or 106 um with the longer mirrors) lifted the mirror's source to 0.35 to 0.43 V, above the output floor, and was not kept.

**A longer cascode lost gain.** Cascodes of w=8 l=16 raised their own vgs, pushed the mirror towards triode and gave 2.7 dB less than w=8 l=8 (ota bench by hand, tt). Gain is 77.7 dB at tt, 79.0 dB at ss_cold and 75.2 dB at ff_hot, against the 80 dB of the offset budget.

**Gm flatness at ss_cold is held by the tail's headroom.** At 1.62 V and 0 C the shared tail sits 0.10 V below vdd when the input is at 0.6 V. With an ideal tail the pair alone loses 4.2% at +-100 mV, and the real tail adds 2.2% at the top of the window (ota bench by hand, ss_cold). Pair units of l = 132, 161, 189, 227 and 240 um gave 6.1, 5.8, 6.5, 9.8 and 11.6% at ss_cold, so 160.6 um is kept: 3.5% at tt, 5.7% at ss_cold and 3.0% at ff_hot with the present mirrors (held output, by hand). A tail of wider units does not help, since it already runs in weak inversion at 0.1 V.

**The auxiliary gm now follows the code.** The auxiliary pair is a fixed part and two slices on trim3 and trim2 on one tail of two units, so Gm/gm_aux runs from 7.3 to 10.5 over the codes (ota bench by hand, tt; 8.5 at code 8 in the noise bench at 70 C). Three tail units gave 5.5 to 7.9. The auto-zero residual after one whole frame is 0.67% at tt (loop bench), so C_AZ stays at 1.5 pF.

**Noise rose to 122 uV.** The noise bench gives xi = 10.3 at tt and 70 C against 6.8 in the first cut: regeneration 99, auto-zero 62, sampling 31 and cm 16 uV. The shorter nMOS mirrors run at a higher gm/Id, the pair's lower gm/Id (for flatness) raises every term against it, and the auxiliary pair's higher share adds to the auto-zero term. The load pole is 251 kHz and the return mirror's 37 kHz, fitted to the OTA's Gm against frequency. A return mirror of l = 160 um, for a lower gm/Id, left its gate 0.39 V above ground at ss_cold, too little for the cascode beside it, and longer nMOS mirrors broke the output floor (above), so the row stays listed. The auto-zero term is set by tau_AZ alone, since it is xi kT/(Gm tau_AZ): with the auto-zero residual held to 1% a frame it cannot fall below about 50 uV, whatever C_AZ is.

**The repeating-state offset read -480 uV and the noise 121 to 124 uV.** The raw offset of 5.39 mV sigma sat in the slices on at code 8 (3.66 mV) and the one-finger nMOS mirror outputs (4.05 mV), and the mirror outputs also gave 5.2 to 6.0 of xi (doc/offset_budget.md, doc/noise_estimate.md). Each nMOS load and mirror is now a saturated top segment of l = 5 um over three l = 17.75 um segments in triode, 53 um at w = 0.42, the mirror one finger with a top of w = 0.84 and the load four. The long triode bottom doubles the area and halves the noise per current, and the top keeps the output resistance in the 0.3 V beside the cascode. With these models more segments read quieter, not noisier: xi of the mirror outputs was 10.9 for one l = 20 device, 5.3 for four of 5 um and 3.1 for four of 17.75 um at the same W/L (noise bench by hand, tt, 70 C; the models use tnoimod=1). The slices on at code 8 are at w = 0.84 and twice their length. The auxiliary pair is sliced on all four bits, so Gm/gm_aux is 7.38 to 7.49 over the codes at tt and 27 C, 7.87 to 8.47 at ss_cold and 6.25 to 7.95 at ff_hot (OTA alone); the weak-inversion auxiliary pair against the moderate-inversion main pair spreads it by about 15% over the corners, wider than 7 to 8. The return mirror is 4 x 20 um, which moves its pole from 37 to 78 kHz at tt, and the nMOS cascodes are w = 4 l = 4, since a long cascode near its triode edge added several fF of gate-drain capacitance to the output (3.3 to 12.1 fF for w = 4 l = 8). C_out fell from 30.6 to 15.0 fF at 100 kHz, the output wiring to 6.4 fF, and the core is 54,415 um2 with the same 277 MOSFETs.

Three attempts were run on the drawn core (signoff sim, tt and 70 C unless named). The first, with one-segment tops, cut the raw offset to 3.59 mV (slices on 1.35, nMOS 2.67, return mirror 2.02 mV over 20 seeds), the offset row to 107.0 uV (mean 30.8, sigma 25.4 uV, 35.7 uV + 0.90 uV per mV of vaz - cm with vaz - cm at 27.1 mV sigma) and the noise to 101.9, 98.8 and 104.8 uV at tt, ss_cold and ff_hot. The second put the nMOS tops at four times their area, since the load's top segment sets the mirror's gate (nMOS part 2.25 mV), and read 137.5 uV on another draw of the mismatch, one sample with vaz - cm at +99.8 mV reading 147 uV. The third kept those devices and rearranged the nMOS rows so that the core keeps its width, and reads 107.8 uV (mean 37.7, sigma 23.3 uV, vaz - cm -56 to +43 mV, r 0.19 to 0.28), which meets the row. Each layout change reorders the extracted devices and so draws another set of 30 samples. Bottoms of four 17.75 um segments gave xi of about 6.0 but 71 dB of gain at ff_hot and were not kept, and load fingers of w = 0.84 moved B by -15% at ss_cold. With the low-pass on vbp (Bias and ladder, below) the noise reads 97.8, 95.0 and 100.5 uV (xi 6.0, 5.7 and 6.3, of which the mirror outputs give 3.3 to 3.8 and the return mirror 1.2; noise bench, signoff sim). B of 0.15 was not tried: about -0.4 of xi for 0.35 to 0.5 uW more, and 28 more tail units.

## Benches

**A whole-converter frame took 180 s of CPU.** With reltol of 1e-4 a 450 us run of the function deck took 30,878 time points (profile with rusage). reltol of 1e-3 halves the points, and the converter decks use it with gear integration. KLU took a further third off (808 against 1183 s for three frames at tt), and the transient decks use it, except the power deck: with KLU its operating point failed through gmin and source stepping, ngspice fell back to a transient operating point, and the run had not ended after 15 minutes of CPU, where it ends in about 3 minutes with the sparse solver. The offset bench checks its own tolerance: reltol of 1e-3 moved vos by 0.9 uV against 1e-4 at tt and 70 C without mismatch (30.2 against 29.3 uV), a thirtieth of its margin. Each converter bench was run once by hand with reltol at 5e-4 and the step limit at 0.05 us, on the same extracted netlist as a run at the benches' own settings. The function bench at tt chose code 8 again and read +1, -1, +80 and -80 mV as 70, -73, 4 and -4 against 71, -73, 4 and -4 (31 against 18 minutes of CPU). The standby bench at ff_hot read +1 and -1 mV as 74 and -77 against 74 and -75 (14 against 9 minutes). The convert bench at tt gave tau 38.742 us at code 8 both ways, and the eight conversions matched except +2 and -2 mV, which read 60 and 62 against 61 and 61, so conformity was 0.31 against 0.27 dB (30 against 19 minutes). These three ran on the first layout of the core. One offset sample (seed 1, tt, 70 C) read -125.6 against -131.0 uV for the repeating state, and the offset_after bench at tt, 70 C read a shift of 3.904 against 3.900 uV, while its offset itself moved from 62.4 to 69.2 uV. The offset bench's own check is above.

**The offset bench measured a settled auto-zero, not the repeating state.** Its operating point was solved with rst and az closed, 15 us before az opened, so it never saw az close onto the output that S_ocm had parked on cm. That closure pulls vaz towards cm by C_out/(C_AZ + C_out) of vaz - cm, where vaz - cm is Gm/gm_aux times the raw offset, and the 135 us auto-zero phase keeps a share r of the error. Each offset sample now starts at clock 0 of a conversion frame from the settled auto-zero, runs the frame with the controller's edges, and runs it again with 8 mV pushed onto vaz during the park and again after az opens. The first run gives the frame's offset and the error e that it leaves on vaz, the second gives r and the input-referred offset of a vaz error, and the repeating state's offset adds e r/(1 - r) of that. The offset is d in va - cm = v_eq + d exp(t/tau), with tau from three points of the pushed run, since near zero offset the old two-point fit read tau as 22 to 355 us (ss_cold, code 11). With the first layout of the core the 30 samples read -131 to 327 uV (mean and 3 sigma 361 uV, r 0.20 to 0.34), against -20 to 117 uV from the settled auto-zero (signoff sim, tt, 70 C). The output net then carried 56 fF of wiring, and e was 1.3 to 1.4% of vaz - cm.

**Six frames at zero input alternate instead of settling.** benches/offset_frames.sp runs the whole converter with the controller from reset at code 8, the input at cm and the comparators strobing, and turns two points of each frame's growth into its offset with tau from the offset bench. Run by hand on the offset bench's netlist of seed 1 (tt, 70 C, the drawn core with the short output net), where the bench gave -100 uV for the frame from a settled auto-zero and -131 uV for the repeating state, the six frames read -153, +279, -147, +260, -194 and +395 uV, and vaz when az opened alternated between 402.8 and 399.1 mV. With an offset this small no frame decides, so va still holds about 80 mV of growth when the next frame starts, and the reset dumps C_A's charge into cm just before az closes. A variant of the offset_after bench whose frame before grows +-0.15 mV to the frame's end showed it: cm was 5.6 mV high or 14.2 mV low when az closed, vaz moved by about 0.8 of that in the first 14 us of auto-zero, and the next frame's offset moved from 63 to -307 and +488 uV (by hand, same netlist). Keeping amp closed until rst and ocm had closed changed nothing, and C_AZ with its bottom plates on cm (netlist edited by hand) took only 7% off, so neither was kept. The offset bench starts from a settled cm and does not see this. The park below mends it.

**An undecided frame moved the next frame's offset by 559 uV.** The offset_after deck was run with a frame before of +0.15 mV that grew to its end undecided, and the OTA's inner nodes saved (by hand, extracted core, code 8, no mismatch). At the end of such a growth the OTA drives about 15 nA into C_A, so the return mirror's gate pg is pulled off balance and recovers with about 5 us. With a park of 2 slots, ocm opened while pg was still 28 mV from its settled value (ss_cold, 0 C), the output floated on the unbalanced mirror for the half clock before az closed, and vaz then rose by 4.4 mV during the auto-zero phase and kept 1.3 mV of it when az opened. cm, into which rst dumps C_A, was also 5 mV high when az closed, and came back within 0.1 mV of its settled value 40 us after rst closed. The next frame's offset moved by 559 uV at tt and 70 C. The controller now parks the output on cm for 16 slots (40 us) before az closes, and the auto-zero phase is 108.75 us. A park of 6, 10, 14 and 22 slots left 40.9, 11.0, 3.3 and 0.3 uV at ss and 70 C (by hand), and 16 slots leave 1.65, 1.83 and 1.85 uV at tt, ss_cold and ff_hot at 70 C and 1.30 uV at ss_cold and 0 C (signoff sim, row offset_after_undecided). With 16 slots vaz moves by 0.3 mV during the phase. The six frames at zero input of benches/offset_frames.sp (seed 1, tt, 70 C, by hand) now read -270, -257, -258, -258, -255 and -255 uV, where they alternated between -194 and +395 uV, and the offset bench gives -240 uV for the repeating state of that seed. The shorter auto-zero phase keeps a larger share of each closure error (r of 0.31 at seed 1 against 0.2 to 0.3 before), which the offset row pays for. The sample phase is 6.25 us, which settles 5 pF through the select and sample switches and the front end's 10 kOhm many times over.

**The converter benches' front end returned its current through cm.** The front-end source was a voltage source from cm to the front end's resistor, so the charge of the select and sample switches flowed back through cm. With the sample phase cut to 6.25 us, cm still carried 50 to 70 uV of that kick when smp opened, the offset_after bench read a shift of 15.5 uV after a +-80 mV frame, and its offset read 94 uV (by hand, tt, 70 C). A front end's output stage draws its current from its own supply and only its reference follows cm, so every converter bench now drives the sample from a ground-referred copy of cm, as the offset bench already did. The same run then read 2.55 uV and 46 uV.

**The shorter sample phase starts the growth late.** With smp closed for 6.25 us the return mirror's gate pg has not settled to the sample when amp closes: 651.1 mV against 643.7 mV with the previous 16.25 us sample phase, about 641 mV settled (by hand, tt, convert bench's deck). The OTA then first gives less than Gm times the sample, so 50 mV crossed 100 mV 28.7 us after amp closed instead of 25.2 us. With the ground-referred front end the convert bench reads 61, 47, 26 and 12 at 2, 5, 20 and 50 mV of both signs at tt (ideal 63, 48, 26 and 11, signoff sim), where the previous frame read 11 at 50 mV with the front end of that time (by hand). The shift is common to the taps, so it cancels in the search's difference, and the conformity's best-fit line takes up most of it. A longer sample phase would shorten the auto-zero phase again, so the frame is kept and the case is listed until the return mirror's pole is raised. The return mirror of 4 x 20 um raised the pole from 37 to 78 kHz at tt, and the convert bench now reads 61, 47, 26 and 11 at 2, 5, 20 and 50 mV of both signs at tt (CI of 06f42a7), so the case is closed. pg's settling was not rerun by hand.

**A clock without breakpoints stepped over the strobes.** A whole-converter frame spends most of its time points at the clock's edges: the pulse source sets four breakpoints a period, and after each the step starts small again. Two frames with the clock's pulse replaced by a squared sine (tanh of a sine, 5.5 ns edges, no breakpoints) took 59 s of CPU and 4,068 points against 142 s and 17,350 (by hand, tt, step limit 0.25 us). The function bench with it read every conversion as code 0: the simulator took the clock's edges 0.1 to 0.3 us late at trtol 7, and the one-shot fired once in a frame. The benches keep the pulse clock. ngspice's minbreak option of 10 and 50 ns took 40 to 55% of the points off the same two frames, but both comparators then rose together and +1 mV read 69 and 21 where 71 was right, and a step limit of 0.25 us against 0.1 us saved 8% with the one-shot of that time (by hand), so neither was kept.

**The offset_after bench passed with the amplifier switch held open.** With amp never closing, its shift read 3.57 uV, inside the row, because a sample that does not grow still gives two equal points (by hand, tt, 70 C). Both offset benches now void their run through an undefined vector when the sample does not regenerate (growth of less than tenfold over 130 us in offset_after, a ratio of successive growth steps under 1.5 in the offset bench's pushed run), and with amp held open both then ended in an ngspice error.

**The offset samples ran with the strobes and the clock held off.** The 30 samples of the settled-auto-zero bench read the same with both held off as with both running through the growth, within 0.049 uV (by hand, tt, 70 C), and a sample then took 17 s of CPU against 103 s. The offset bench holds them off. reltol of 1e-3 moved that bench's figure by 0.9 uV against 1e-4 (tt, 70 C, no mismatch).

**The offset bench read 1.2 V of growth.** Its front-end source was written as cm plus cm, so the sample was 0.5 V. It now copies cm through a controlled source.

**The post scripts could not import the measurement package.** They ran as files from the project root, so measure/ was not on the path. They run as modules (python3 -m measure.NAME).


**The loop bench read a loop gain of 0 dB.** A 1 MH break inductor was a short against the auxiliary input's impedance at 0.01 Hz. It is now 1e15 H, with the sweep from 0.1 Hz.

**Tau missed at ss_cold.** In the first cut code 15 gave only 23.6% more Gm than code 8 in regeneration, and ss_cold reached only 44.7 us. The cause was the slices' gate on va, which grew with the code; drain steering mended it (OTA, above).

**tau was characterised without the comparators.** The convert bench now grows a 4 mV sample on eritau_analog with both comparators strobing on both edges, as in the search frames, at codes 1, 4, 8, 12 and 15, and at the chosen code when it is not among them. Codes 9 and 10 were dropped to save CPU time once the extracted core made every run a quarter longer; with them, bits 0 and 1 moved tau by 5.6% and 11.3% at tt (33.8 and 31.8 us against 35.8 us at code 8). Each run stops when va passes cm + 1.1 (tap16 - cm) ("stop when" in ngspice takes a node against a level, not an expression of two nodes, which first let every run go to its end). Seven codes took 190 to 300 s of CPU a corner with the schematic core. The convert bench now characterises codes 1, 8 and 15 and the chosen code, and holds the clock and the strobes off in those runs: with the comparators strobing on both edges tau at code 8 read 38.7262 us, held off 38.7259 us (by hand, tt), and a run took five times the CPU time.

**The start-up search chose the wrong code.** In the first cut the search chose codes 2, 10 and 8 at tt, ss_cold and ff_hot, where tau is nearest 40 us at 9, 15 and 4, because the comparators decided by the time step (see below). With the repaired comparator it chose 9, 15 and 4 (function bench, CI). At tt it read +-1 mV as 75 and -75 and +-80 mV as 4 and -4. At ss_cold tau at code 15 is still 44.7 us, so +-1 mV read 82 and -83. At ff_hot +1 mV read sign 0, code 79 and -1 mV code 70, 153 counts off, which no single offset explains. That case is open.

## Comparator and strobe

**The plan's 3 um2 input pair gave 6.6 mV of threshold sigma.** The pair-difference Avt of pfet_01v8_lvt measured here is about 11.5 mV um, so the input devices are w=30 l=3 (90 um2), which gives 1.97 mV sigma over 30 samples at tt (comparator bench). Each input adds about 133 fF to va, which the trim absorbs.

**The preamplifier had no headroom at ss_cold.** A pfet_01v8 input needs about 0.93 V of Vsg at 15 nA, which put its source at 1.58 V with a 1.62 V supply. The input pair is lvt.

**The comparator drew 33 uA when disabled at ff_hot.** An operating point solved with the latch disabled left the SR latch at its metastable point. en is now an input of the SR latch, so a disabled comparator reads "no crossing".

**Minimum logic devices leaked 27 nA at ff_hot and 0.58 nA into vbp.** The logic pMOS devices are hvt, and the tail-gate pull-up is hvt and 0.8 um long. A pfet_01v8_hvt of w=0.42 l=0.5 falls in a model bin whose Dsub and Pclm go negative at ss, so 0.5 um is avoided for that device, and the kit's dlygate4sd3_1, which uses it, is not used.

**Comparator decisions depended on the time step.** With va held 2 mV above vthp and the real one-shot strobing both edges, the first-cut comparator decided 1010101010 at the function bench's settings and 1111111111 with the step held to 50 ps. The latch nodes were saved at both settings. ngspice's charge tolerance (chgtol, 10 fC by default) is larger than every charge in the latch, so the truncation error of its small devices never limits the step. The StrongARM's regeneration and the reset at the end of a strobe were each taken in one step of 3 to 5 ns, and Newton settled the decide nodes and the SR latch on either side. At ss_cold the SR latch lost its decision in a single 4.7 ns step across the end of a strobe. That is the false decision of both comparators at once that the first cut saw 70 ns after a clock edge.

A slower latch alone did not cure it. Tails of l = 2 to 8 um with cross-coupled pairs of l = 1 to 2 um still gave alternating decisions at +-0.3 to +-0.5 mV at one corner or another, because the truncation error follows the slower waveform and the steps grow with it. chgtol of 0.1 fC did cure it: with the first-cut latch and an output latch, every decision at +-0.1, +-0.3 and +-0.5 mV took the sign of the input, 6 strobes each, both comparators, three corners. It raised the points of a converter frame 2.5 times (1183 against 475 s of CPU for three frames at tt), which the CI time cannot carry.

The fix is in the circuit. Each decide node, each side of the SR latch and each side of the output latch's keeper carries 35 fF of MIM, so their charge is above chgtol and the simulator follows every change of state. With 35 fF on the decide nodes the minimum-size cross-coupled pair set the threshold (3.3 mV sigma over 30 samples at tt against 2.5 mV with the first-cut latch and the output latch), so it is now 1 um2 a device, which gives 2.5 mV again (8.6 mV at 3 sigma, comparator bench, tt). The decision bench holds the result at the converter benches' own settings against a 50 ps step. The controller keeps its rule that both comparators at once are no decision, as a guard only: the sample can't be above vthp and below vthn together.

**A keeper in the output latch flipped at the start of a strobe.** The output latch is a clocked inverter with a clocked keeper. Without capacitance on the keeper loop, its output rose at the start of a strobe with hold low and fell again at the end, which read as a crossing 36 us into a tap128 frame whose sample was still 19 mV (three frames at tt saved with the comparator nodes). A dynamic latch without the keeper and with 35 fF on the held node passed the decision bench at the three corners, but the three-frame run with it had taken over 14 minutes of CPU when it was stopped, against 4 minutes with the keeper, so the keeper stays with 35 fF on both of its nodes. The same three frames then gave no false pulse, and a tap16 to tap128 difference of 67.0 half counts where va's own crossings give 67.4.

**The output latch's keeper flipped inside one time step.** In converter frames at ff_hot a step of 2.4 to 3.1 ns sometimes crossed the start of a strobe, and within it the clocked inverter, the keeper and the StrongARM all switched, so the keeper loop came out in its other state with hold unchanged: cmp_hi was high for 54 ns with va 83 mV below vthp (by hand, ff_hot, code 5, -0.6 mV then +0.12 mV, drawn core, controller in d_cosim). 10 of 365 strobe starts in those two frames were crossed by such steps. The 35 fF on the keeper's nodes had not prevented it. The output latch is now a gated NAND latch whose held pair has no clocked device, and the StrongARM is clocked two inverters behind the latch's own clock, so it evaluates only after the latch has closed and is reset only after it has reopened.

**The StrongARM was decided by the time step.** With the clock's edges slowed to 45 and 90 ns, so that steps of 3 and 6 ns crossed each strobe's start, the comparator decided a crossing at every rising-edge strobe with va 20 to 96 mV inside the window, in both comparators, while a 50 ps step decided right (by hand, ff_hot). The preamplifier was clean (233 to 287 mV out of 96 to 104 mV in, with the right sign) and va moved by under 1 uV of kickback. The StrongARM came out of one long step with decide_p at 0.96 V against 0.02 V although its inputs favoured the other side by 0.23 V. Its tail now runs through a 4 um long device with its gate on vss, so the decide nodes part over several nanoseconds and steps of 3 and 6 ns leave the decision to the inputs at the three corners. The decision bench holds va 5, 20 and 80 mV from cm on each side at the converter benches' settings, with 5 ns and with 90 ns clock edges, against a 50 ps step (row comparator_far). The comparator's charge per strobe rose by 6.8% and the threshold reads 7.93 mV at 3 sigma (comparator bench, tt, 30 samples).

**The comparator bench read wrong trips with steps of 0.5 us.** With the ramps' step limit raised from 20 ns to 0.5 us to save time, the hysteresis read -8.6 mV in one sample and the 1 mV decisions failed in 11 of 30. With 0.1 us, the step limit of the function bench, the figures agree with 20 ns (0.80 mV offset and 0.98 mV hysteresis in sample 1 at both). The convert bench's conversion frames had a step limit of 0.25 us, and at ff_hot both comparators then gave false pulses every 5 us in a -2 mV frame, which read +2 mV. With 0.1 us the same two frames gave only the two true decisions, at the same CPU time, so every converter deck now uses 0.1 us.

**The first strobe one-shot drew 0.26 to 1.1 uA and its width spread 2.1 times over corners.** Slow RC edges drove crossover current in the receivers, whose thresholds moved with the corner. The one-shot now clears its ramp at once and senses it with an inverter that is current-starved by a 0.5 MOhm resistor, whose threshold follows the corner. The width is 70, 80 and 68 ns at tt, ss_cold and ff_hot (strobe bench), and 55 to 92 ns at the crossings.

**The strobe width depended on the time step.** The ramp trip fell inside a 20 ns step (59 against 73 ns). The strobe bench limits the step to 1 ns.

**The strobe width left 50 to 100 ns where the passives go against the transistors.** make crossings read 47.6 ns at ss with res and cap low and 105.8 ns at ff with res and cap high. The sense inverter's threshold had been set to cancel the RC spread when process and passives move together, so the two spreads added when they moved apart, and the MIM ramp's time to half of vdd spread from 22.6 to 43.7 ns between those two crossings (by hand). The width is now a rising ramp followed by a falling ramp, each sensed by the same kind of starved inverter, so a threshold shift lengthens one and shortens the other, and both ramps are timed by gate oxide, which does not follow the MIM corner. The width reads 57.2 to 85.7 ns over the three corners and the six crossings (strobe bench, signoff sim), and the one-shot draws 123 nA while strobing at tt against 88 nA before.

**The one-shot fires a short strobe at every falling clock edge at the converter benches' step.** Its rising-edge request is an and gate of the clock and a flag, and the flag is cleared by the inverted clock. At the converter benches' step the flag cleared before the and gate saw the clock fall, so two conversion frames at tt carried 146 strobes where 73 were due, the extra ones 1 to 1.4 ns long (by hand, function bench settings, with the single-ramp one-shot; the two-ramp one-shot keeps the same requests and was not run for this). Each such strobe starts the StrongARM (decide_n reached 0.73 V) and resets it again. The strobe bench, with 1 ns steps, shows none, so the race is the time step's. Requests from two kit flops with asynchronous reset, cleared when the falling ramp trips, removed the short strobes and took 14% off a conversion frame's CPU time (by hand), but with the limited StrongARM below the decision bench then read 2 of 48 decisions that differed from a 50 ps step and 8 far outputs at tt, and a convert run at ff_hot stopped on an output that was no decision (signoff sim). The flag version is kept, with which the decision bench reads 0 on every row at the three corners (CI of 7499650), and the short strobes are listed. A second look with 10 ps steps found no race in the circuit: the one-shot's gates see the clock after the analog block's buffer, and at a falling edge the and gate sees the clock fall 130 ps before the flag's clear reaches it (tt, by hand). At the converter benches' step the NOR flag latch instead flips by itself in the one step in which the pad's clock ramp crosses about 1.14 V (1.25 V at ff_hot), 1.3 ns before the buffered clock falls, with both its inputs low: Newton settles the bistable on its other side, since its nodes hold little charge. 35 fF of MIM on both flags and a gated NOR latch for the enable in place of the kit latch removed the short strobes at tt (96 strobes where 96 were due in two conversion frames, 5.7% fewer time points), but at ff_hot the flag still flipped from 1.98 to 0.38 V in one step and 96 short strobes remained, and the current while strobing rose by 21%, so that version was not kept either (by hand and signoff sim of the strobe, decision and convert benches). The same study found why the flop requests had failed: the comparator decided right during the strobe, but the strobe's end fell in one 2.8 ns step in which the StrongARM reset and the SR latch's hold flipped back. The flag version also takes its strobe end in steps of 2.6 to 3.1 ns and passes the decision bench by where its steps fall.

## Bias and ladder

**The bias started without its start-up circuit.** During the supply ramp pbias lagged vdd through xnwide's drain capacitance, which started the core (about 45 us at ff_hot). A 1 pF MIM from pbias to vdd keeps the core gates on vdd during supply steps, so the start-up circuit is what starts the bias.

**The ladder drew 1.208 uA at ss with res and cap low.** That crossing puts res_high_po at its low corner with slow transistors (make crossings). Its units are 31.2 um long instead of 30.5 um, and it then draws 1.182 uA there and 0.90 to 1.08 uA at the locked corners (ladder bench, signoff sim).

**The ladder's cm took 44 us to recover from the 5 pF dump.** The first decoupling (10 pF on cm and 5 pF on each threshold) was too large against the 250 kOhm source. It is now 6.3 pF on cm and 2 pF on each threshold, and cm recovers in 25 to 37 us, well before the next auto-zero ends.

**+1 mV read 66 at tt after the search.** With the drawn core the search chose code 8 at tt, and the first conversion read +1 mV as 66 against 74, while -1, +80 and -80 mV read -74, 4 and -4 (function bench, CI of 3b09962). The final code was applied in slot 1 of that conversion frame, which has one auto-zero phase of 135 us, and changing the code moves the OTA's offset. The controller now runs a whole-frame auto-zero at the final code before the first conversion (frame 9), and `signoff sim` of the function bench at tt then read +1, -1, +80 and -80 mV as 71, -73, 4 and -4 after the search chose 8 (3 counts). The first conversion still reads 3 counts short, as if 0.2 mV were added, and the second reads right. The frame costs 400 us more in the function bench and in every start-up.

**The standby bench held a stale code.** It sets the trim through trim_ovr to the code that the search chooses at ff_hot. That was 4 before the core was drawn and 5 after, so both +-1 mV read long (80 and -83, CI of 3b09962). It now holds 5, and reads 74 and -75 (signoff sim, ff_hot).

**The standby bench read -1 mV twice.** Its +1 mV was set 50 us into the frame before the first conversion, and that frame only auto-zeroes. Each value is now set 50 us into its own frame, before its sample phase.

**The bias's noise reached the OTA's output through vbp.** The tails take their gates from the bias's diode, and its noise is common to both sides, but one side passes the return mirror's 37 kHz pole and the other does not, so it gave 1.75 to 2.2 of xi (noise bench, 70 C). The OTA's vbp now comes from the diode through a low-pass of 14 lvt pMOS in triode (w 0.42, l 20, gates on vss, well on the diode's node so that no junction on vbp is reverse-biased) into 6 pF of MIM to vdd, with its corner at 1.8 kHz at ff_hot, 1 kHz at tt and 130 Hz at ss_cold. The comparators keep the diode's own line, so their enable and strobe kicks stay off the OTA's. The bias share of xi fell to 0.02 to 0.09, and the noise to 111.1, 107.8 and 114.6 uV at tt, ss_cold and ff_hot (noise bench, signoff sim), with the tail current within 0.15% of the diode's at every corner up to 100 C. The first version failed the start-up row: after the supply ramp the 6 pF held vbp near vdd, and the 40 nA branch took 142 and 216 us to pull it down at tt and ss_cold. A boost of 320 nA while a 0.3 pF timer discharges, a pMOS bypass until a second timer charges, and an lvt nMOS bypass that opens 130 to 260 us after the core starts (a plain nMOS left vbp 460 uV off at ss_cold) bring the start to 39.3, 46.2 and 30.0 us (startup bench, signoff sim). The timers mirror the core, so they stay off when the core does not start, and the planted start-up fault still reads 291 us.

## Layout

**The drawn core added 300 uV of offset.** With the extracted core the offset bench read 346 uV where the schematic core reads 37 uV (tt, 70 C, no mismatch, by hand). Deleting groups of coupling capacitors from the extraction showed the phase lines at fault, and among them smp and smpb (374 uV with only their couplings kept, 130 uV with only their couplings to vsel). smp and the select switch open on the same edge, so vsel floats while the sample switch turns off, and the skewed smp and smpb edges kick it through about 3.5 fF each.

**The OTA output carried 56 fF of wiring.** In the first layout the three output switches sat with the other switches, and the output net ran from the cascodes to them past vss straps and a trim line (26 fF to vss, 6.8 fF to trim0). Every frame's closure of az onto the parked output then left about 1.4% of vaz - cm on vaz after the auto-zero phase (offset bench, above). S_amp, S_az and S_ocm now sit in two rows beside the output cascodes, whose drains are aligned, and va, vaz and cm carry the length. The output net has 8.8 fF of wiring, e falls to about 0.4% of vaz - cm, and the core is 51,059 um2 (extraction by signoff). The repeating-state offset still read -477 to 131 uV (mean and 3 sigma 351 uV, signoff sim, tt, 70 C), a different draw of the mismatch because the extracted devices come in another order. The samples far from the mean are those with vaz - cm beyond about 80 mV, where e and r both grow: at -145 mV e was 1.9% and r 0.36. The raw offset is 5.3 mV sigma (OTA alone, 20 seeds, tt, 70 C, by hand). A 1 mV step on each gate in turn, weighted by an assumed Pelgrom coefficient of 4.5 to 5 mV um, put two thirds of it in the nMOS mirrors, but mirrors and loads of four times the area gave only 4.8 mV sigma in the same 20 seeds, and 189 uV for the repeating state with the schematic core (signoff sim), so the estimate does not hold for the kit's mismatch model and the change was not kept. The row stays listed.

**The extracted core costs a quarter more CPU.** A tau run at code 8 took 34.4 s with the extracted core against 27.4 s with the schematic (tt). Dropping the 1,148 coupling capacitors under 1 fF saved nothing; the added time points and the drawn devices' own diffusions account for it. The kit's MIM units extract with 55 fF each between their plates besides the device, 219 fF of the 409 fF of wiring on va, which lengthens tau by about 4% at every code.

**The mismatch and reference runs spent CPU on figures that nothing read.** The comparator bench ran its whole deck, 562 us of ramps, the delay runs and the disabled run, for each of the 30 mismatch samples, though only the high comparator's threshold has a row. The threshold bench now runs that ramp alone, 18 s a sample against 33 s, with the same figures (-6.3 to 7.9 mV at tt, signoff sim), and the comparator bench keeps the rest for make crossings. The decision bench's reference runs set a breakpoint every 50 ps, and after each breakpoint ngspice restarts the step at a tenth of the gap and doubles it, so the reference took steps of 11 ps on average and 27 ps at most, 41.8 s a run. A 90 ps grid gives steps of 20 ps on average and 48 ps at most in 20.5 s, and the decision bench at tt still reads 0 on its three rows (signoff sim). The offset bench holds the clock and strobes off, so no decision rests on its step, and a step limit of 0.25 us against 0.1 us moved vos by 0.06 uV at seed 1 and 0.007 uV at seed 18 (tt, 70 C, by hand) in 55% of the time. The ota bench's DC sweeps go through gmin stepping at most points, and each of its three OTA instances now has its own supply, turned off in the sweeps that do not read it: 92 s against 143 s at tt with the same figures.

**The CI run of 06f42a7 took 224.5 CPU-minutes where the run of 7499650 took 173.8.** Every converter bench took about half as long again, function 101.9 against 63.9 minutes, although no deck changed its frames. Two function frames of the earlier cells and of the present cells, run alone by hand after that CI run, took 188 to 222 s of CPU, where the earlier cells took 153 s the same morning, and all of them had the same 19,354 to 19,358 time points and 92,164 to 92,289 iterations. The machine ran slower, not the circuits: neither the OTA with its long nMOS stacks nor the bias with its low-pass added time points or iterations, and the bias's 123 more equations were lost in the run-to-run spread. The CPU time of one CI run on this machine therefore says little about a change of under a third, and the benches are compared by their time points and iterations.

**The function bench at tt had not ended after 60 minutes in the CI run of 9d8a1a6.** That run took 63 minutes 23 seconds and 430.7 CPU-minutes, and the standby bench at ff_hot had not ended after its 30. The machine ran about twice as slow as for the run of 06f42a7: three function frames from reset (auto-zero, tap16 and tap128) took 573 s of wall time alone and 629 s of analysis time with three other decks running, 30,922 time points and 157,871 iterations, and two frames took 370 s with two other decks running, where they took 188 to 222 s alone before, with the same 19,358 points and 92,282 iterations (by hand, tt). An idle slot takes 57 time points, about 16 after each clock edge as the step doubles back from a tenth of a nanosecond and 25 under the 0.1 us step limit. Two settings were tried on those three frames and were not kept. ngspice's bypass option took 27% of the CPU time off, but vaz ended the first auto-zero frame at 254 mV where it settles at 506 mV, and the tap128 frame's sample had grown to 36.7 mV 80 us after amp closed against 50.9 mV. Without the step limit the frames took 16% less, but the one-shot gave 84 strobes where 110 were due, missing one at every second clock in the tap128 frame, and that frame decided a half period late. Both together took 39% off with the same faults. A larger DC iteration limit in the ota bench (itl2 of 500) left 48 of its 143 gmin-stepping starts, but the bench took longer than twice its time and was stopped. The function bench now has 100 minutes and the standby bench 60, and the clean-clone CI run of eb36734 passed with them in 67 minutes 29 seconds, its function bench taking 61 to 62 minutes a corner. The CI time stays listed.

## Controller

**The controller drew 1.6 uW.** Every one of its 91 flops was clocked at 400 kHz. Registers that change a few times a frame now run on latch-based gated clocks, and the controller draws 0.37 uW at tt (OpenSTA on the Yosys netlist, with the activity of one conversion frame).
