# Design notes

Each entry is a failure met while designing, with its cause and the fix that was made. Figures name the bench and corner that showed them.

## OTA

**Wide tail sources carried a quarter of their current.** A single pfet_01v8 of w=12 l=4 at vbp conducted 26 nA, where twelve units of w=1 conduct 120 nA (ota bench operating point, tt). The kit's pfet_01v8 has a strong narrow-width threshold shift, so a w=1 unit and a wide device do not mirror. Every current source is now built from repeated w=1 l=4 units (or w=n with nf=n, which also copies the unit), and the bias block's interface says so.

**Gm flatness was 5.1% at tt.** The first main pair (l = 16.8 um x 12/units, B = 0.222) ran at gm/Id near 5.6, and the incremental Gm fell by 5.1% at the ends of the +-100 mV window (ota bench, tt). The pair was lengthened by 1.5 times for more overdrive, and B was raised to 1/3 to restore Gm. Flatness is now 3.9% at tt.

**Trim slices starved the tail at ff_hot.** Minimum-size switches that steer each slice's tail gate leaked several nA from vdd into vbp at ff and 70 C, and the unit current fell from 10 nA to 3.5 nA (ota bench, ff_hot, stand-in reference). The steering devices are now 2 um long. A first attempt with a long hvt pMOS pass alone could not pass vbp at ss_cold, where vbp sits only 0.66 V above ground, so the steering is a transmission gate of long regular devices with a long pull-up.

**Gain was 68.6 dB.** Cascodes of w=2 l=1 were too short for the output resistance that 80 dB needs (ota bench, tt). They are now w=4 l=4, which gives 75 dB at tt and 69 dB at ff_hot. The 80 dB target of the offset budget is not met yet.

## Benches

**The loop bench read a loop gain of 0 dB.** A 1 MH break inductor was a short against the auxiliary input's impedance at 0.01 Hz. It is now 1e15 H, with the sweep from 0.1 Hz.
