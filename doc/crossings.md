# Crossings

The locked corners move process, supply, temperature and the passives together. ss_cold is slow at 1.62 V and 0 C with res_high_po and MIM high, and ff_hot is fast at 1.98 V and 70 C with both low. The crossings take each block to the other combinations that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C) and set the passives against the transistors. `make crossings` runs each block's shortest bench once at each crossing, outside CI.

## Conditions

| Crossing | Process | vdd (V) | Temperature (C) | res and cap |
|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 | 0 | typical |
| ff_1v62_70c | ff | 1.62 | 70 | typical |
| ss_1v62_70c | ss | 1.62 | 70 | typical |
| ff_1v98_0c | ff | 1.98 | 0 | typical |
| ss_rc_low | ss | 1.8 | 27 | low |
| ff_rc_high | ff | 1.8 | 27 | high |

Every crossing has vref = 1.0 V and fclk = 400 kHz. The last two hold the supply and temperature at nominal, so that the passives alone are set against the transistors, in the pairing opposite to ss_cold and ff_hot.

sweeps/crossings.toml includes signoff/eritau.toml and adds the six corners and the convert_tau bench. The cells, the extracted core, the [spice] options, the benches and the rows are therefore those of the sign-off configuration, and `signoff sim` judges each printed figure against the rows that its bench feeds. `make check` does not run this configuration.

## Benches

| Block | Bench | Netlist | Rows |
|---|---|---|---|
| OTA | ota (benches/ota.sp) | schematic of eritau_ota and eritau_bias | gm_flatness, trim_down, trim_up, ota_gain |
| comparator | comparator (benches/comparator.sp) | schematic of eritau_comparator | none at one sample |
| strobe one-shot | strobe (benches/strobe.sp) | schematic of eritau_strobe, two comparators as load | strobe_width, strobe_misplaced |
| bias | startup (benches/startup.sp) | schematic of eritau_bias | bias_startup |
| ladder | ladder (benches/ladder.sp) | schematic of eritau_ladder and eritau_tg | ladder_tap_ratio, ladder_current |
| auto-zero loop | loop (benches/loop.sp) | schematic of eritau_ota, eritau_tg and eritau_bias with MIM units for C_A and C_AZ | az_phase_margin, az_residual |
| converter | convert_tau (benches/convert_tau_code.py) | eritau_analog with the extracted core | none |

The comparator bench stands for the comparator because one run of it took 25 to 29 s of CPU, against 273 s for the decision bench at ss_1v62_0c (by hand, below). It shows a working decision in cmp_polarity (each output on the right side of its threshold) and cmp_1mv_ok (decisions 1 mV either side of each threshold within a 50 ns strobe). It runs without mismatch (`--samples 0`), so comparator_threshold, a 3 sigma row over 30 samples, is not judged at the crossings.

The loop bench builds the auto-zero loop from the OTA schematic, transmission gates and MIM units, not from the drawn core.

The convert_tau bench runs the convert bench's tau characterisation at code 8 alone. The tau row holds tau at the code that the convert bench chooses from five codes, so this run shows the spread that the trim search must take up and judges no row. benches/convert.py is unchanged.

## Results

Figures are from `make crossings` on commit 6853028, with the first layout of the core, before its output switches moved beside the OTA. Each run is `signoff sim -j 1 --samples 0` of one bench at one crossing. build/crossings/ keeps each run's printed output (BENCH.CROSSING.txt), the figures from its log (BENCH.CROSSING.figures), its CPU time and its run folder. Met and missed are signoff's own verdicts. The tables give every figure that a deck prints under its own name, and the measures behind them stay in the run records.

Every run ended with figures, and every block kept working at every crossing: the comparators took the input's polarity and decided 1 mV either side of each threshold, the one-shot gave all 12 pulses and no misplaced one, the bias started, and the auto-zero loop kept negative feedback.

### OTA

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| gm_flat_pct | gm_flatness | at most 5 % | **6.121** missed | 3.206 | 4.836 | 3.961 | 3.157 | 3.73 |
| trim_down_pct | trim_down | at least 30 % | 58.17 | 56.43 | 57.79 | 56.51 | 57.94 | 56.49 |
| trim_up_pct | trim_up | at least 30 % | 47.74 | 45.79 | 36.08 | 46.28 | 47.66 | 46.18 |
| gain_db | ota_gain | at least 80 dB | **78.94** missed | **75.62** missed | **76.61** missed | **76.22** missed | **78.05** missed | **76.3** missed |
| gm8_ns |  |  | 162.1 | 163.6 | 163.6 | 177.6 | 187.9 | 156.8 |
| gm_held_flat_pct |  |  | 6.12 | 3.158 | 4.836 | 3.955 | 3.157 | 3.723 |
| gm_follow_flat_pct |  |  | 6.121 | 3.206 | 4.835 | 3.961 | 3.157 | 3.73 |
| vos_raw_mv |  |  | 0.0085 | -0.0127 | 0.0692 | -0.0621 | -0.0033 | -0.0422 |

### Comparator

The comparator rows are from the comparator of commit c3ad182, with the gated NAND output latch and the StrongARM's tail through a 4 um limit. Only the comparator bench was rerun for them, as `signoff sim -j 1 --samples 0 sweeps/crossings.toml comparator --corner CROSSING`. At ss_1v62_0c the bench's 1 mV decisions, each in a 50 ns stand-in strobe (the shortest width that strobe_width allows), left no output edge, so cmp_1mv_ok and the delays were not measured there. The same deck rerun by hand with the stand-in widened shows why: the StrongARM's decide nodes reached only 0.58 and 0.38 V within 50 ns, the six decisions at 1 mV (and 10 mV) came out right with 72 ns, and with 64 ns the two decisions that had to reverse the output latch were still missing. The converter's own one-shot gives 72.8 ns at that crossing (strobe bench, make crossings), so a 1 mV decision there fits in its strobe with under 9 ns to spare, and one that does not fit leaves the previous output and delays the count by one clock. The case is listed. The one-shot gives 86 ns at ss_cold, where the decision bench decides every case (signoff sim).

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| cmp_polarity |  |  | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_1mv_ok |  |  | not found | 1 | 1 | 1 | 1 | 1 |
| cmp_delay_ns |  |  | not found | 53.4 | 54.64 | 52.9 | 53.7 | 53.3 |
| cmp_delay_rise_ns |  |  | not found | 53.4 | 54.64 | 52.86 | 53.7 | 53.25 |
| cmp_delay_fall_ns |  |  | not found | 52.68 | 53.32 | 52.33 | 52.8 | 52.56 |
| cmp_offset_mv |  |  | 5.00e-05 | -5.00e-05 | 5.00e-05 | -1.00e-04 | -5.55e-14 | -5.00e-05 |
| cmp_offset_lo_mv |  |  | 5.00e-05 | -5.00e-05 | 5.00e-05 | -5.00e-05 | -2.78e-14 | -2.78e-14 |
| cmp_hysteresis_mv |  |  | 1.78 | 0.9799 | 0.9801 | 0.9802 | 0.9982 | 0.9609 |
| cmp_threshold_hi_v |  |  | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| cmp_threshold_lo_v |  |  | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| cmp_trip_up_hi_v |  |  | 0.6009 | 0.6005 | 0.6005 | 0.6005 | 0.6005 | 0.6005 |
| cmp_trip_down_hi_v |  |  | 0.5991 | 0.5995 | 0.5995 | 0.5995 | 0.5995 | 0.5995 |
| cmp_inn_hi_v |  |  | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| cmp_kick_low_fc |  |  | -1.37e-04 | -5.93e-04 | -2.40e-04 | -4.67e-04 | -2.95e-04 | -4.71e-04 |
| cmp_kick_fc |  |  | 1.42e-04 | 5.93e-04 | 2.40e-04 | 5.12e-04 | 3.18e-04 | 4.71e-04 |
| cmp_kick_net_fc |  |  | 4.17e-05 | 9.50e-05 | 6.96e-05 | 8.70e-05 | 7.06e-05 | 7.77e-05 |
| cmp_current_na |  |  | 77.1 | 95.11 | 83.5 | 111.3 | 86.64 | 107.9 |
| cmp_preamp_gain |  |  | 5.21 | 5.585 | 5.656 | 5.179 | 5.477 | 5.38 |
| cmp_preamp_lag_us |  |  | 1.709 | 1.979 | 2.022 | 1.653 | 1.815 | 1.776 |
| cmp_disabled_na |  |  | 0.05797 | 0.1416 | 0.07031 | 0.07755 | 0.06946 | 0.06246 |
| cmp_disabled_out_v |  |  | 6.37e-07 | 4.34e-07 | 8.02e-07 | 3.71e-07 | 6.77e-07 | 3.41e-07 |

Two runs at ss_1v62_0c by hand, `signoff sim sweeps/crossings.toml comparator --corner ss_1v62_0c` with its 30 samples and `signoff sim sweeps/crossings.toml decision --corner ss_1v62_0c`, met comparator_threshold with a mean and 3 sigma from -5.37 to 7.50 mV, and comparator_step and comparator_sign with 0 of 48 and 0 of 32 decisions.

### Strobe one-shot

The strobe rows are from the one-shot of commit a5014e1, which times its pulse with a rising and a falling ramp on gate oxide. Only the strobe bench was rerun for them, as `signoff sim -j 1 --samples 0 sweeps/crossings.toml strobe --corner CROSSING`, and the other blocks' rows are still those of commit 6853028.

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| strobe_width_ns | strobe_width | 50 to 100 ns | 72.89 | 68.22 | 71.08 | 65.8 | 57.19 | 79.58 |
| strobe_extra | strobe_misplaced | at most 0 pulses | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_width_fall_ns |  |  | 72.9 | 67.23 | 71.16 | 66.75 | 57.21 | 79.59 |
| strobe_pulses |  |  | 12 | 12 | 12 | 12 | 12 | 12 |
| strobe_missing |  |  | 0 | 0 | 0 | 0 | 0 | 0 |
| strobe_current_na |  |  | 107.6 | 115.6 | 110.2 | 136.5 | 115.7 | 135.3 |
| strobe_current_both_na |  |  | 210.8 | 212.9 | 214.0 | 274.7 | 226.9 | 263.1 |
| strobe_idle_na |  |  | 5.247 | 6.744 | 5.704 | 6.826 | 5.449 | 9.097 |

### Bias

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| start_us | bias_startup | at most 100 us | 10.72 | 8.626 | 7.905 | 9.773 | 6.177 | 12.06 |
| unit_na |  |  | 8.778 | 10.44 | 11.03 | 9.438 | 12.01 | 8.552 |
| startup_leak_na |  |  | 4.06e-04 | 0.01057 | 0.0101 | 0.001212 | 9.74e-04 | 0.001137 |
| bias_na |  |  | 119.1 | 136.9 | 146.2 | 118.8 | 157.3 | 109.9 |

### Ladder

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| tap_ratio | ladder_tap_ratio | 7.99 to 8.01 | 7.99999 | 7.99999 | 7.99999 | 7.99998 | 7.99999 | 7.99998 |
| ladder_ua | ladder_current | at most 1.2 uA | 1.044 | 0.9417 | 1.007 | 0.9762 | **1.208** missed | 0.847 |
| cm_err_mv |  |  | -0.05543 | -0.00677 | -0.002503 | -0.06235 | -0.07161 | -0.03626 |
| vthp_err_mv |  |  | -0.1601 | -0.09067 | -0.1145 | -0.1335 | -0.1915 | -0.1032 |
| vthn_err_mv |  |  | 0.04889 | 0.0767 | 0.1091 | 0.008168 | 0.04786 | 0.03008 |
| tap16_err_mv |  |  | -0.1208 | -0.05917 | -0.07245 | -0.1068 | -0.1465 | -0.07805 |
| tap128_err_mv |  |  | -0.06359 | -0.01331 | -0.01123 | -0.06788 | -0.08096 | -0.04146 |
| ladder_settle_us |  |  | 45.74 | 47.74 | 46.32 | 50.93 | 35.88 | 63.05 |
| ladder_off_na |  |  | 2.21e-04 | 0.001674 | 5.84e-04 | 7.35e-05 | 1.47e-04 | 2.23e-04 |
| cm_dump_mv |  |  | 20.71 | 21.26 | 20.44 | 22.37 | 21.01 | 22.11 |
| cm_recover_us |  |  | 44.61 | 49.55 | 46.33 | 48.78 | 34.33 | 62.55 |
| sample_err_uv |  |  | 23.51 | 36 | 24.75 | 36.93 | 9.897 | 70.39 |
| cm_sample_uv |  |  | -524.7 | -711.9 | -589.2 | -634.1 | -196.1 | -1247 |

### Auto-zero loop

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| pm_deg | az_phase_margin | at least 50 deg | 87.81 | 87.83 | 87.23 | 87.88 | 87.4 | 88.15 |
| az_residual_pct | az_residual | at most 1 % | 0.8341 | 0.853 | 0.7183 | 0.569 | 0.1729 | **1.751** missed |
| loop_negative |  |  | 1 | 1 | 1 | 1 | 1 | 1 |
| dc_gain_db |  |  | 52.99 | 51.44 | 52.16 | 50.92 | 53.15 | 51.26 |
| ugf_hz |  |  | 1969 | 1980 | 2017 | 2140 | 2635 | 1671 |

### Converter

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| tau_code8_us |  |  | 40.09 | 41.48 | 40.7 | 38.38 | 31.58 | 47.54 |
| cpu_tau_s |  |  | 45.34 | 41.84 | 34.21 | 36.99 | 29.15 | 46.63 |

## Misses

| Row | Crossing | Figure | Limit | signoff/pending |
|---|---|---|---|---|
| ota_gain | all six | 75.62 to 78.94 dB | at least 80 dB | listed for the locked corners |
| gm_flatness | ss_1v62_0c | 6.12 % | at most 5 % | listed for ss_cold |
| strobe_width | ss_rc_low | 47.6 ns | 50 to 100 ns | mended: 57.19 ns |
| strobe_width | ff_rc_high | 105.8 ns | 50 to 100 ns | mended: 79.58 ns |
| ladder_current | ss_rc_low | 1.208 uA | at most 1.2 uA | mended: 1.182 uA |
| az_residual | ff_rc_high | 1.75 % | at most 1 % | listed for ss_cold, and this case under crossings |

Gm flatness at ss_1v62_0c is the headroom case of ss_cold, where the shared tail has little room left at the top of the window. At 70 C and the same supply it reads 4.84 %.

The first one-shot's ramp was an RC of res_high_po and MIM, and its sense inverter's threshold was set to offset the RC's spread when process and passives move together, as at ss_cold and ff_hot. At ss_rc_low and ff_rc_high they move apart and the two spreads added. The one-shot now runs a rising ramp and then a falling one, each sensed by the same kind of starved inverter, so a shift of the threshold lengthens one ramp and shortens the other. Its ramps are timed by gate oxide, because MIM goes low and high with res_high_po. A MIM ramp took 22.6 to 43.7 ns to reach half of vdd from ss_rc_low to ff_rc_high, and the gate-oxide ramp takes 21.9 to 34.3 ns (by hand). The width now reads 57.19 to 79.58 ns at the crossings and 67.67, 85.67 and 57.54 ns at tt, ss_cold and ff_hot (strobe bench, signoff sim). The second ramp and its sensor raise the current while strobing, to 123.3 nA at tt against 88.0 nA with the single ramp (strobe bench, signoff sim).

The ladder drew 0.7 % more than its limit at ss_rc_low, with res_high_po at its low corner. Its units are now 31.2 um long instead of 30.5 um, and `signoff sim sweeps/crossings.toml ladder --corner ss_rc_low,tt,ss_cold,ff_hot --samples 0` then read 1.182 uA at ss_rc_low and 0.976, 0.897 and 1.080 uA at tt, ss_cold and ff_hot, with the tap ratio at 8.000. The other crossings of the ladder were not rerun.

The auto-zero residual misses at ff_rc_high, where C_AZ is at its high corner and the bias unit current is 8.55 nA, the lowest of the six crossings (startup bench).

Tau at code 8 runs from 31.58 us at ss_rc_low to 47.54 us at ff_rc_high. Whether the trim search reaches the tau row's 36.8 to 43.2 us there is not shown by these runs.

## Run time

`make crossings` took 1,423 s of CPU (1,409.5 s user and 14.0 s system) and 14 minutes 34 seconds of wall time, in two lanes on a machine shared with other work.

| Bench | CPU for six runs (s) | Longest run (s) |
|---|---|---|
| ota | 599.7 | 224.8 at ff_1v62_70c |
| strobe | 320.8 | 55.0 at ff_1v98_0c |
| convert_tau | 265.6 | 52.1 at ff_rc_high |
| comparator | 158.3 | 28.6 at ss_1v62_0c |
| loop | 50.6 | 9.9 at ss_1v62_70c |
| ladder | 19.8 | 3.5 at ff_1v98_0c |
| startup | 8.1 | 1.5 at ss_1v62_0c |

## Present OTA and bias

The OTA with long nMOS stacks, larger slices, the sliced auxiliary pair and the faster return mirror, and the bias with its low-pass on vbp, changed the ota, loop, startup and convert_tau benches' blocks, and those four were run again at the six crossings on commit 4f27299 (the cells of 06f42a7), each as `signoff sim -j 1 --samples 0 sweeps/crossings.toml BENCH --corner CROSSING` (build/cross2/, 17.3 minutes of CPU in all). The comparator, strobe and ladder blocks did not change and were not rerun. Every run ended with figures. gm_flatness misses at ss_1v62_0c as at ss_cold, and ota_gain misses at four crossings; az_residual, which missed at ff_rc_high before, is met at every crossing, though it still misses at the locked corner ss_cold (1.25%, with res and cap high), and the bias starts within 50 us everywhere.

| Figure | Row | Limit | ss_1v62_0c | ff_1v62_70c | ss_1v62_70c | ff_1v98_0c | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| gm_flat_pct | gm_flatness | at most 5 % | **5.764** missed | 3.823 | 3.71 | 4.116 | 3.328 | 3.951 |
| trim_down_pct | trim_down | at least 30 % | 57.96 | 56.85 | 57.86 | 56.89 | 57.83 | 56.91 |
| trim_up_pct | trim_up | at least 30 % | 42.02 | 41.28 | 40.43 | 44.96 | 41.19 | 44.78 |
| gain_db | ota_gain | at least 80 dB | 81.02 | **76.14** missed | **78.77** missed | **77.13** missed | 80.1 | **77.08** missed |
| gm8_ns |  |  | 172.7 | 160.4 | 171.3 | 175.2 | 197.4 | 154.8 |
| pm_deg | az_phase_margin | at least 50 deg | 88.53 | 88.48 | 88.35 | 88.54 | 88.12 | 88.73 |
| az_residual_pct | az_residual | at most 1 % | 0.4021 | 0.3632 | 0.2331 | 0.264 | 0.04115 | 0.9741 |
| start_us | bias_startup | at most 100 us | 36.4 | 38.49 | 37 | 38.77 | 30.3 | 49.04 |
| tau_code8_us |  |  | 38.84 | 42.98 | 39.32 | 39.49 | 31.08 | 48.78 |
