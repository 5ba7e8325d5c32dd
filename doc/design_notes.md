# Design notes

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and corner that showed them.

## OTA

**Wide tail sources carried a quarter of their current.** A single pfet_01v8 of w=12 l=4 at vbp conducted 26 nA, where twelve units of w=1 conduct 120 nA (ota bench operating point, tt). The kit's pfet_01v8 has a strong narrow-width threshold shift, so a w=1 unit and a wide device do not mirror. Every current source is now built from repeated w=1 l=4 units (or w=n with nf=n, which also copies the unit), and the bias block's interface says so.

**Gm flatness was 5.1% at tt.** The first main pair (l = 16.8 um x 12/units, B = 0.222) ran at gm/Id near 5.6, and the incremental Gm fell by 5.1% at the ends of the +-100 mV window (ota bench, tt). The pair was lengthened by 1.5 times for more overdrive, and B was raised to 1/3 to restore Gm. Flatness is now 3.9% at tt.

**Trim slices starved the tail at ff_hot.** Minimum-size switches that steer each slice's tail gate leaked several nA from vdd into vbp at ff and 70 C, and the unit current fell from 10 nA to 3.5 nA (ota bench, ff_hot, stand-in reference). The steering devices are now 2 um long. A first attempt with a long hvt pMOS pass alone could not pass vbp at ss_cold, where vbp sits only 0.66 V above ground, so the steering is a transmission gate of long regular devices with a long pull-up.

**Gain was 68.6 dB.** Cascodes of w=2 l=1 were too short for the output resistance that 80 dB needs (ota bench, tt). They are now w=4 l=4, which gives 75 dB at tt and 69 dB at ff_hot. The 80 dB target of the offset budget is not met yet.

## Benches

**A whole-converter frame took 180 s of CPU.** With reltol of 1e-4 a 450 us run of the function deck took 30,878 time points (profile with rusage). reltol of 1e-3 halves the points, and the converter decks use it with gear integration. A check that the codes hold when reltol is halved has not been run yet.

**The offset bench read 1.2 V of growth.** Its front-end source was written as cm plus cm, so the sample was 0.5 V. It now copies cm through a controlled source.

**The post scripts could not import the measurement package.** They ran as files from the project root, so measure/ was not on the path. They run as modules (python3 -m measure.NAME).


**The loop bench read a loop gain of 0 dB.** A 1 MH break inductor was a short against the auxiliary input's impedance at 0.01 Hz. It is now 1e15 H, with the sweep from 0.1 Hz.

**Tau misses at ss_cold.** In regeneration, code 15 gives only 23.6% more Gm than code 8 at tt and bit 0 only 0.8 to 2.4%, against 35% and 5% by design (convert bench, tau against code), although the ota bench's DC trim_up is 30 to 35%. At ss_cold code 8 gives 56.6 us and code 15 only 44.7 us, against 43.2 us. The cause is not checked yet. A likely one is the gate capacitance of the long series stacks on va, which grows as slices turn on, so that tau = (C_A + C_par)/Gm moves less than Gm. This is open.

## Comparator and strobe

**The plan's 3 um2 input pair gave 6.6 mV of threshold sigma.** The pair-difference Avt of pfet_01v8_lvt measured here is about 11.5 mV um, so the input devices are w=30 l=3 (90 um2), which gives 1.97 mV sigma over 30 samples at tt (comparator bench). Each input adds about 133 fF to va, which the trim absorbs.

**The preamplifier had no headroom at ss_cold.** A pfet_01v8 input needs about 0.93 V of Vsg at 15 nA, which put its source at 1.58 V with a 1.62 V supply. The input pair is lvt.

**The comparator drew 33 uA when disabled at ff_hot.** An operating point solved with the latch disabled left the SR latch at its metastable point. en is now an input of the SR latch, so a disabled comparator reads "no crossing".

**Minimum logic devices leaked 27 nA at ff_hot and 0.58 nA into vbp.** The logic pMOS devices are hvt, and the tail-gate pull-up is hvt and 0.8 um long. A pfet_01v8_hvt of w=0.42 l=0.5 falls in a model bin whose Dsub and Pclm go negative at ss, so 0.5 um is avoided for that device, and the kit's dlygate4sd3_1, which uses it, is not used.

**Both comparators took false decisions together at the end of a strobe.** In the whole converter at tt, cmp_hi and cmp_lo rose in the same instant, 70 ns after a clock edge (the end of a strobe), with va at cm or near 45 mV, and the controller stopped the count early (function bench and shorter runs of three frames with the override code). The time of the event moved with the integration settings: gear, trapezoidal with a 20 ns step limit, and reltol of 5e-4 each put it in another frame, and one three-frame run with gear had none. Gating the SR latch's set and reset inputs with the strobe did not remove it either, so that change was taken out again. The cause is not found yet. The controller now takes a strobe at which both comparators report a crossing as no decision, because the sample can't be above vthp and below vthn together, and the next strobe decides again (controller test test_both_comparators_at_once_is_no_decision).

**The whole converter misreads +-1 mV.** At tt the function bench read +1 mV as sign 0, code 93 and -1 mV as sign 1, code 32, while +-80 mV read exactly 4. At ss_cold +-1 mV read 88 and 87, which with 5 at 80 mV puts tau near 47 us after the search chose code 13, and at ff_hot +1 mV read sign 0, code 79. These runs came before the controller's rule above. In CI, after the rule and with xtrtol set, the start-up search chose codes 2, 10 and 8 at tt, ss_cold and ff_hot, where the convert bench's characterisation of tau against the code puts 40 us at codes 9, 15 and 4, and the conversions after it saturate or miss accordingly. With the code forced (convert bench) the same converter reads +-2 to +-50 mV within 0.61 dB of the log law at every corner. The search frames, which strobe on both clock edges and count half periods, are the suspect. This is open.

**The first strobe one-shot drew 0.26 to 1.1 uA and its width spread 2.1 times over corners.** Slow RC edges drove crossover current in the receivers, whose thresholds moved with the corner. The one-shot now clears its ramp at once and senses it with an inverter that is current-starved by a 0.5 MOhm resistor, whose threshold follows the corner. The width is 70, 80 and 68 ns at tt, ss_cold and ff_hot (strobe bench), and 55 to 92 ns at the crossings.

**The strobe width depended on the time step.** The ramp trip fell inside a 20 ns step (59 against 73 ns). The strobe bench limits the step to 1 ns.

## Bias and ladder

**The bias started without its start-up circuit.** During the supply ramp pbias lagged vdd through xnwide's drain capacitance, which started the core (about 45 us at ff_hot). A 1 pF MIM from pbias to vdd keeps the core gates on vdd during supply steps, so the start-up circuit is what starts the bias.

**The ladder's cm took 44 us to recover from the 5 pF dump.** The first decoupling (10 pF on cm and 5 pF on each threshold) was too large against the 250 kOhm source. It is now 6.3 pF on cm and 2 pF on each threshold, and cm recovers in 25 to 37 us, well before the next auto-zero ends.

## Controller

**The controller drew 1.6 uW.** Every one of its 91 flops was clocked at 400 kHz. Registers that change a few times a frame now run on latch-based gated clocks, and the controller draws 0.37 uW at tt (OpenSTA on the Yosys netlist, with the activity of one conversion frame).
