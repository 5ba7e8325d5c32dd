# Offset budget

The offset row is judged in the state that repeats from frame to frame. Each auto-zero phase leaves vaz - cm at Gm/gm_aux times the OTA's raw offset, az then closes onto the output parked on cm, and the phase keeps a share r of the error that the closure makes. The repeating-state offset of every mismatch sample therefore lies near a line in vaz - cm. The budget has three measured parts: that line, the raw offset that sets the spread of vaz - cm, and the systematic terms that make the line's intercept.

Every figure below is at tt and 70 C, code 8, with the 16-clock park and the 108.75 us auto-zero phase of the Frame section of the architecture, on the drawn core. The switch and OTA cells are those of commit 9a4e878.

## Offset against vaz - cm

The offset bench prints vaz_cm_mv, the voltage on C_AZ less cm at the settled auto-zero from which each sample starts, beside vos_uv. The 30 samples below come from `signoff sim signoff/eritau.toml offset --corner tt -j 2` (seeds 1 to 30, extracted core, 12.5 minutes of CPU). Their mean is -9.2 uV and their sigma 156.8 uV, so mean and 3 sigma reach -479.7 uV against the row's 150 uV.

| Seed | vos_uv | vaz_cm_mv | retention | az_ratio |
|---|---|---|---|---|
| 1 | -239.8 | -97.0 | 0.305 | 8.68 |
| 2 | 46.4 | 10.9 | 0.244 | 7.84 |
| 3 | -112.4 | -66.4 | 0.284 | 8.22 |
| 4 | -96.8 | -63.1 | 0.291 | 8.55 |
| 5 | 26.1 | -15.0 | 0.292 | 8.09 |
| 6 | 52.6 | 5.1 | 0.296 | 8.44 |
| 7 | 30.4 | -2.8 | 0.282 | 8.23 |
| 8 | 81.6 | 22.2 | 0.279 | 8.06 |
| 9 | 57.6 | 19.0 | 0.296 | 8.32 |
| 10 | -27.1 | -39.5 | 0.297 | 8.29 |
| 11 | 65.9 | 14.1 | 0.261 | 8.04 |
| 12 | 88.1 | 30.7 | 0.303 | 8.37 |
| 13 | 150.7 | 80.6 | 0.306 | 9.23 |
| 14 | -28.7 | -47.1 | 0.310 | 8.28 |
| 15 | 94.4 | 33.9 | 0.306 | 8.41 |
| 16 | -149.8 | -78.3 | 0.298 | 8.68 |
| 17 | 7.0 | -21.7 | 0.268 | 8.02 |
| 18 | -706.1 | -145.4 | 0.427 | 11.06 |
| 19 | 84.7 | 31.4 | 0.302 | 8.23 |
| 20 | 57.7 | 11.3 | 0.311 | 8.34 |
| 21 | 39.5 | -1.7 | 0.281 | 8.12 |
| 22 | 11.2 | -25.9 | 0.286 | 8.31 |
| 23 | -53.2 | -43.4 | 0.289 | 8.21 |
| 24 | -19.7 | -32.7 | 0.292 | 8.05 |
| 25 | 52.8 | 11.3 | 0.304 | 8.44 |
| 26 | 36.3 | 0.3 | 0.306 | 8.40 |
| 27 | 20.8 | -12.5 | 0.325 | 8.48 |
| 28 | 91.9 | 33.4 | 0.286 | 8.11 |
| 29 | -76.5 | -51.6 | 0.266 | 7.95 |
| 30 | 138.4 | 66.9 | 0.332 | 9.03 |

vaz - cm has 48.4 mV sigma. Fits of vos_uv in vaz_cm_mv:

| Samples | Fit | Intercept (uV) | Slope (uV/mV) | Sigma about the fit (uV) |
|---|---|---|---|---|
| 27 with vaz - cm within 80 mV | line | 34.0 | 1.89 | 14.8 |
| 27 with vaz - cm within 80 mV, below cm | line | 55.7 | 2.41 | |
| 27 with vaz - cm within 80 mV, above cm | line | 38.7 | 1.53 | |
| all 30 | line | 26.4 | 2.87 | 74.4 |
| all 30 | quadratic, -0.0193 uV/mV² | 60.6 | 1.85 | 34.0 |

The line holds within 80 mV of cm. Beyond it the samples bend away below cm, and seed 18, with vaz at 0.357 V near the output floor, has r of 0.43 and Gm/gm_aux of 11.1 and reads -706 uV. That one sample sets the 30-sample line, so the budget uses the 27-sample line.

The slope splits as follows (27 samples). The closure leaves 0.73% of vaz - cm on vaz when az opens (0.54% above cm, 0.95% below), and at about 119 uV of input per mV of vaz error (1/az_ratio) that is 0.87 uV/mV in the frame itself. The repeating state adds r/(1 - r) of it, 0.37 uV/mV at r of 0.29. The frame's offset without its closure error rises a further 0.66 uV/mV with vaz - cm. The OTA's gain of about 78 dB accounts for 0.13 uV/mV of that, and the rest has not been traced. Before the park r was about 0.22 and the slope 1.35 uV/mV, so most of the rise follows r/(1 - r). Read as charge sharing, a closure error of r C_out/C_AZ = 0.73% is an effective C_out of about 38 fF on 1.5 pF, which counts the OTA's own response to the closure as well as the node's capacitance (about 33 fF, below).

## Raw offset by device group

The raw offset is the main input that nulls the OTA's output current with the output held at cm (0.5 V) and code 8, as vos_raw_mv of the ota bench. sweeps/ota_offset_split.py runs the schematics of eritau_ota and eritau_bias alone at tt and 70 C (by hand, seeds 1 to 20) and finds that input, the vaz that nulls the current with the main input at cm, and Gm/gm_aux, by secant steps on operating points.

The kit gives each MOSFET instance a threshold mismatch of AGAUSS(0,1,1) scaled by 1/sqrt(l w mult), and mult appears nowhere else in the device's subcircuit. Every device outside the chosen group is therefore given mult=1e12. It still draws its number, so the devices of the group get exactly the draws of the run with every device on, while every other draw is scaled by 1e-6. Two checks confirm the method. With every device given mult=1e12 the 20 seeds read 0.000 mV sigma. Seed by seed, the offsets of the groups add up to the offset with every device on within 0.09 mV, and their variances sum to 30.9 mV² against 29.0 mV², within the spread of a variance taken from 20 seeds (about ±32%).

| Group | Instances in eritau_ota | Sigma (mV) | Share of variance |
|---|---|---|---|
| every device | all, with the bias cell | 5.39 | 1.00 |
| slices on at code 8 | xppb, xpnb, xpp3, xpn3 | 3.66 | 0.46 |
| base slice alone | xppb, xpnb | 1.50 | 0.08 |
| trim3 slice alone | xpp3, xpn3 | 2.63 | 0.24 |
| nMOS loads and mirrors | xnld, xnrd, xnlm, xnrm | 4.00 | 0.55 |
| loads alone | xnld, xnrd | 1.29 | 0.06 |
| mirror outputs alone | xnlm, xnrm | 4.05 | 0.56 |
| pMOS return mirror | xpmd, xpmo | 1.20 | 0.05 |
| cascodes | xncl, xncr, xpcd, xpco | 0.019 | 0.000 |
| auxiliary pair | xpa | 0.285 | 0.003 |
| tails | xqtm, xqta | below 0.001 | 0.000 |
| the rest | slices off at code 8, drain steering and dump, cascode bias, the bias cell | 0.003 | 0.000 |

The shares add up to 1.07 because the groups' draws are not exactly uncorrelated over 20 seeds. The base and trim3 slices happen to correlate by 0.53 over these seeds, so the on slices read 3.66 mV where their parts add in quadrature to 3.03 mV and the kit's coefficient (about 9.79 mV um per pfet_01v8_lvt device) gives about 3.25 mV. The nMOS part is almost all in the mirror outputs, whose single finger has a quarter of the load's area.

Gm/gm_aux at code 8 is 8.47 without mismatch and 8.05 to 8.78 over the 20 seeds (OTA alone, output held at cm). vaz - cm then has 47.3 mV sigma, against 48.4 mV in the offset bench, whose extracted core orders its devices differently and so draws other numbers. The offset bench's az_ratio, measured on the whole frame, ran from 7.84 to 11.06 with a mean of 8.42.

## Systematic terms

sweeps/offset_sources.py takes the deck and extracted netlist of seed 1 from the run above, turns mismatch off, and removes one source at a time in a copy of the core (by hand, tt, 70 C). A switch made ideal loses its two devices and its dummies to an ngspice switch on the same enable (5 kOhm on, 1e15 Ohm off), which carries no channel charge, overlap or leakage. A dummy adds half-size devices (w 0.42, l 0.25, as in eritau_tg) on the output side. Phase coupling removes the extracted wiring capacitors between the phase lines and va, vaz, the output and vsel. Junction leakage sets to zero the junction areas of every switch terminal on va and vaz. The term of a source is the base offset less the offset with that source removed.

| Run | vos_uv | Term (uV) | Output - cm before az closes (mV) | left_mv |
|---|---|---|---|---|
| base | 43.1 | | -19.3 | 0.002 |
| S_amp ideal | -59.1 | 102.2 | -19.6 | 0.003 |
| S_ocm ideal | 121.2 | -78.1 | -1.2 | 0.111 |
| S_ocm with an output-side dummy | 128.9 | -85.8 | 1.3 | 0.125 |
| S_az ideal | 87.8 | -44.7 | -19.5 | -0.108 |
| S_smp ideal | 26.1 | 17.1 | -19.3 | 0.002 |
| S_rst ideal | 27.5 | 15.6 | -19.3 | 0.003 |
| select switch of vin ideal | 23.7 | 19.5 | -19.3 | 0.002 |
| phase coupling removed | 35.5 | 7.7 | -19.9 | 0.001 |
| junction leakage removed | 43.2 | 0.0 | -19.3 | 0.003 |
| every switch ideal | -3.6 | 46.7 | -1.1 | 0.001 |
| S_ocm and S_amp with output-side dummies | 9.8 | 33.3 | 1.1 | 0.124 |
| S_ocm with an output-side dummy, S_amp ideal | 27.1 | 16.1 | 1.3 | 0.125 |

The intercept is a small difference of large terms of both signs. S_amp makes the largest, +102 uV. It closes at 64.5 T, so its channel charge and that of its dummy on va, which opens on the same edge, land on C_A. S_ocm leaves the output 19.3 mV below cm when it opens at 16 T, before az closes, and its opening at 64 T leaves the same charge, which S_amp shares onto C_A half a clock later. Its term is -78 uV. Only about -13 uV of it passes through vaz (0.11 mV on vaz at 119 uV/mV), because in the base S_az's own closing charge cancels most of the closure error that the 19 mV step makes. With S_az ideal the phase leaves -0.108 mV, close to the 0.14 mV that the closure slope gives for that step. The other 97 uV or so reaches va directly. With 6.6 pF on va (tau of 38.7 us times the Gm of 171 nS that the split's deck gives without mismatch), that is 19.3 mV on about 33 fF, the output node's own capacitance. S_az's term of -45 uV includes its closing charge, about 13 uV of it through left_mv as above, and its opening at 60 T, which moves vaz by a further 0.06 mV after left_mv is read. The rest of it was not separated. The sample path (S_smp, S_rst and the select switch) adds about +17 uV each, and the wiring from the phase lines +8 uV. The individual terms add up to +31 uV where all switches together make +47 uV, because S_ocm, S_az and S_amp act on the same nodes in the same half clocks. With every switch ideal the OTA and the rest leave -3.6 uV.

Junction leakage moves the offset by 0.02 uV. The comparators make no kickback in this bench, because it holds the clock and strobe_en at 0 V. The design notes record that the 30 samples of the earlier bench, which started from a settled auto-zero, moved by 0.05 uV at most with both running through the growth.

## Consequences for the planned changes

The figures below scale the measured parts and were not simulated. Area is taken to scale a group's sigma by its inverse square root, and the parts of the 20-seed split (base and trim3 slices, loads, mirror outputs, return mirror, auxiliary pair) are added in quadrature, which gives 5.36 mV where the run with every device gave 5.39 mV.

| Change | Raw offset sigma (mV) |
|---|---|
| none | 5.36 |
| slices on at code 8 at four times their area | 4.68 |
| nMOS loads and mirror outputs at four times their area | 3.90 |
| both | 2.88 |
| both, and the return mirror at twice its area | 2.76 |

The slices and the nMOS mirror outputs are where the area pays. Four times the area of both brings the raw offset near the 3.3 mV of the budget. The nMOS mirror outputs carry 4.05 mV where the loads carry 1.29 mV, so the mirror outputs need the area most, and they are the largest noise term as well (Budgets section of the architecture). The return mirror carries only 1.20 mV, so a larger return mirror buys little, and its pole above 25 kHz need not be spent on the offset. The budget's reading that about 3.3 mV sits in the return mirror and elsewhere does not hold. Everything outside the slices and the nMOS devices carries 1.24 mV.

At Gm/gm_aux of 8.47, 2.88 mV gives vaz - cm of 24.4 mV sigma, and at 7.5 it gives 21.6 mV. Either keeps 3 sigma of vaz within about 75 mV of cm, where the line holds and seed 18's bend does not occur.

The slope is the harder part. Of its 1.89 uV/mV, the closure makes 1.24 uV/mV. Scaling the closure with C_out from today's 33 to 38 fF down to 15 fF leaves 0.5 to 0.56 uV/mV, and with the untraced 0.66 uV/mV the slope would be about 1.2 uV/mV, not the 0.7 of the budget. The larger r that came with the park raises the closure's share, and a Gm/gm_aux nearer 7 narrows the spread of vaz - cm but leaves the slope. The extraction couples vaz to the auxiliary tail by 83 fF, the largest of its couplings after vss, but removing that capacitor moved the two-seed slope only from 1.88 to 1.86 uV/mV (seeds 3 and 30, by hand).

A dummy on S_ocm's output side alone makes the intercept worse, 129 uV against 43 uV, because S_ocm's charge on the output, which the dummy takes back, was cancelling most of S_amp's. With a half-size dummy on S_amp's output side as well, the intercept reads 9.8 uV. Both dummies add capacitance to the output. The same script with the mismatch of seeds 3 and 30 kept (vaz - cm of -66 and +67 mV, by hand) gives a two-seed slope of 2.02 uV/mV with both dummies against 1.88 uV/mV without, and moves the offset at the line's centre by -33 uV, as without mismatch. With mismatch kept, only runs that add devices at the end of the core or remove capacitors compare the same sample, because removing a device shifts every later draw. Devices added at the end shift only the comparators' draws, which do not act on va while the strobes are held off.

With a raw offset of 2.88 mV, Gm/gm_aux of 8, a slope of 1.2 uV/mV, 14.8 uV of scatter and an intercept of 10 uV, vaz - cm has 23 mV sigma and the offset reaches about 104 uV as mean and 3 sigma, taking vaz - cm to centre on cm. With today's slope of 1.89 uV/mV it reaches about 148 uV, and with today's slope and the line's intercept of 34 uV about 172 uV.

## What was not run

Every figure is at tt and 70 C. The split and the systematic terms were not run at ss_cold or ff_hot, the systematic terms only on the netlist of seed 1 with mismatch off, and none of the planned changes was built or simulated. Slower phase edges and a run with the strobes on were not tried, and the source of the 0.66 uV/mV was not found.

## Present OTA

The OTA now has nMOS loads and mirrors with long triode bottoms, the slices on at code 8 at four times their area, the auxiliary pair sliced on every bit and C_out of 15 fF (design notes). The 20-seed split of its first version put 1.35 mV in the slices on at code 8, 2.67 mV in the nMOS loads and mirrors (2.25 mV with the larger top segments kept since) and 2.02 mV in the return mirror, 3.59 mV in all. The offset bench on the drawn core (`signoff sim signoff/eritau.toml offset --corner tt -j 8`, commit 246747d, 30 samples at 70 C) reads a mean of 30.1 uV and a sigma of 28.1 uV, so mean and 3 sigma reach 114.5 uV against the row's 150 uV. The samples follow 40.0 uV + 0.92 uV per mV of vaz - cm, with 6.5 uV sigma about that line, and vaz - cm has 29.9 mV sigma (-50.4 to +107.9 mV). r runs from 0.19 to 0.44, the highest in the one sample with vaz - cm beyond 100 mV, which reads 140.6 uV. The intercept, mostly the charge of S_amp and S_ocm (above), is now the larger part of the row.

sweeps/offset_sources.py on seed 1 of the CI run of 06f42a7, with mismatch off (by hand, tt, 70 C), shows that the switch terms have grown with the smaller C_out. S_ocm's opening now leaves the output 41.8 mV below cm before az closes, where it left 19.3 mV with the earlier output node, and output-side dummies on S_ocm and S_amp together take the offset without mismatch from 41.1 to 6.4 uV.

| Run | vos_uv | Term (uV) | Output - cm before az closes (mV) |
|---|---|---|---|
| base | 41.1 | | -41.8 |
| S_ocm ideal | 114.7 | -73.6 | -3.6 |
| S_ocm with an output-side dummy | 122.1 | -81.0 | 0.9 |
| S_amp ideal | -62.5 | 103.6 | -43.1 |
| S_az ideal | 80.1 | -39.0 | -42.9 |
| every switch ideal | -14.3 | 55.4 | -3.6 |
| S_ocm and S_amp with output-side dummies | 6.4 | 34.7 | 0.8 |
| S_ocm with an output-side dummy, S_amp ideal | 19.1 | 22.0 | 0.9 |
