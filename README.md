# Eritau

Eritau is a logarithmic slope ADC on SKY130 for one channel of a wearable ECG and EMG chip. It turns a sample of 1 to 80 mV of either sign from the channel's front end into a sign bit and a 7-bit log code at 2.5 kS/s, from 1.8 V and a 1.0 V reference. The sample is held on a 5 pF MIM capacitor (C_A) and grown by an OTA wired as a negative conductance, so that it rises as exp(t/tau) with tau = C_A/Gm, about 40 us. A 400 kHz counter, 16 counts per tau, stops when either of two clocked comparators sees the sample leave cm +- 100 mV, which makes the code 16 ln(100 mV/|vin|): 74 at 1 mV and 11 at 50 mV. An auxiliary OTA input stores the offset on C_AZ before each amplification, and a start-up search sets the OTA's 4-bit tail trim from two ladder taps.

```
            vref (1.0 V)
              |
        +-----------+  cm, vthp, vthn, tap16, tap128
        |  ladder   |------------------------------------------+
        +-----------+                                          |
 vin --[select]--S_smp--+-- va ----+------------------------- | --> preamp + StrongARM (va > vthp) --+
   tap16, tap128        |          |                           |                                      |
   (vin referred      C_A  S_rst--cm   +--> OTA inp             +--> preamp + StrongARM (va < vthn) --+
    to the cm pin)      |               |   OTA inn = cm                                              |
                       vss   OTA out --S_amp-- va                                                     v
                             OTA out --S_az--- vaz (C_AZ) = OTA azn, azp = cm                   controller
                             OTA out --S_ocm-- cm                                               (d_cosim in
        +-----------+                                                    strobe one-shot        ngspice)
        |   bias    |--> vbp (OTA tail slices, auxiliary tail, preamplifiers)
        +-----------+
```

## Results

Figures come from the clean-clone CI run of commit 06f42a7 ("CI"), where every deck that instantiates the core simulates its extraction (capacitance only) and the other blocks their schematics. That run ended in SIGNOFF OPEN: every row that failed is on the pending list. The drawn core passed its own configuration (SIGNOFF PASS).

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| function at typical: worst code error after the trim search, +-1 and +-80 mV | 6 counts | 2 | | | met | extracted core |
| function at every corner | 6 counts | 2 | 1 | 4 | met | extracted core |
| tau at the trim code | 36.8 to 43.2 us | 39.1 | 39.3 | 38.5 | met | extracted core |
| log conformity, +-2, 5, 20, 50 mV | 1.0 dB | 0.27 | 0.11 | 0.02 | met | extracted core |
| offset in the repeating state, mean and 3 sigma, 30 samples, 70 C | +-150 uV | -54 to 114 | | | met | extracted core |
| noise, estimate from .noise and kT/C, 70 C | 80 uV | 97.8 | 95.0 | 100.5 | not met | schematic |
| power with the controller and the ladder, 1 mV | 4 uW | 3.03 | | | met | extracted core |
| Gm flatness over +-100 mV (worse of output held and following) | 5% | 3.7 | 5.7 | 4.0 | not met | schematic |
| trim range down / up | 30% each | 57.5 / 43.4 | 58.0 / 42.2 | 56.8 / 38.0 | met | schematic |
| auto-zero loop phase margin | 50 deg | 88.5 | 88.8 | 88.2 | met | schematic |
| bias start-up after a supply ramp | 100 us | 39.3 | 46.2 | 30.0 | met | schematic |
| OTA gain (offset budget, project's own) | 80 dB | 78.9 | 81.1 | 75.7 | not met | schematic |
| auto-zero residual after one frame (project's own) | 1% | 0.28 | 1.25 | 0.05 | not met | schematic |
| +-1 mV after a standby with vaz 0.5 V off, then -0.6 and 0.12 mV (project's own) | 6 counts | | | 4 | met | extracted core |
| change of the offset after a +-80 mV frame, 70 C (project's own) | 15 uV | 2.74 | 3.09 | 2.13 | met | extracted core |
| change of the offset after an undecided +-0.15 mV frame, 70 C (project's own) | 15 uV | 1.14 | 0.61 | 3.60 | met | extracted core |
| comparator threshold, mean and 3 sigma, 30 samples, threshold bench (project's own) | +-9 mV | -6.3 to 7.9 | | | met | schematic |
| comparator decisions that differ from a 50 ps step, 48 decisions (project's own) | 0 | 0 | 0 | 0 | met | schematic |
| reference decisions 2 and 20 mV past a threshold without the input's sign, 32 (project's own) | 0 | 0 | 0 | 0 | met | schematic |
| comparator output pulses and differing decisions with va 5, 20 and 80 mV from cm (project's own) | 0 | 0 | 0 | 0 | met | schematic |
| strobe width (project's own) | 50 to 100 ns | 67.7 | 85.7 | 57.6 | met | schematic |
| ladder current (project's own) | 1.2 uA | 0.98 | 0.90 | 1.08 | met | schematic |
| Gm/gm_aux of the drawn core at code 8 (project's own, signoff/eritau_core.toml) | 7 to 10.5 | 7.41 | 7.64 | 7.19 | met | extracted core |

The start-up search chose codes 8, 11 and 6 at tt, ss_cold and ff_hot, the codes that the convert bench chose from its own tau runs. After the search a whole-frame auto-zero at the final code comes before the first conversion. At tt +1, -1, +80 and -80 mV read 72, -72, 4 and -4, at ss_cold 73, -73, 5 and -5, and at ff_hot 70, -71, 4 and -4. After the standby at ff_hot +1, -1 and -0.6 mV read 70, -71 and -79, and 0.12 mV read no decision (code 96). The comparators' outputs move 59, 71 and 91 ns after the clock edge of their strobe at ff_hot, tt and ss_cold (decision bench, CI).

Each frame parks the OTA's output on cm for 16 clocks before the auto-zero, so that the OTA recovers from a growth that ended undecided (doc/controller.md). The offset bench measures the state that repeats from frame to frame, and doc/offset_budget.md splits that offset into its measured parts. The OTA's nMOS loads and mirrors have long triode bottoms, its slices on at code 8 four times their first area, and its output 15 fF, so the raw offset fell from 5.4 mV sigma to about 3.4 mV, the groups' parts over 20 seeds added in quadrature (by hand), and the repeating-state offset follows 40 uV + 0.92 uV per mV of vaz - cm (doc/offset_budget.md). doc/noise_estimate.md derives the noise estimate and gives its split by device group; the bias feeds the OTA's vbp through a low-pass, so its noise no longer reaches the output.

The core is drawn by layout/eritau_core.tcl: 54,415 um2 (313.7 by 173.4 um), with DRC clean in Magic and KLayout and LVS matching (signoff/eritau_core.toml, CI). The three output switches sit beside the OTA's output cascodes, so the output net carries 6.4 fF of wiring. doc/eritau_core_layout.png shows it.

![eritau_core layout](doc/eritau_core_layout.png)

`make crossings` ran each block's shortest bench at the six crossings of the specification's ranges outside CI; doc/crossings.md gives every figure, and the rows missed there are listed.

Rows that are not met, and the parts of the specification that are not built yet, are listed in signoff/pending with their reasons. CI prints that list.

## Use

| Command | What it does |
|---|---|
| `make convert` | the whole converter at typical: reset, start-up trim search, then +1, -1, +80 and -80 mV, printing sign and code of each |
| `make check` | pytest, then `signoff run signoff/eritau.toml` and `signoff run signoff/eritau_core.toml` (DRC, LVS and extraction of the drawn core, and its own row), whole |
| `make all` | builds the controller for d_cosim, its Yosys netlist and its OpenSTA power, and draws the core (`make layout`, build/layout/eritau_core.gds, Magic DRC must be 0) |
| `make crossings` | outside CI: each block's shortest bench at the six crossings of the specification's ranges (sweeps/crossings.toml), results in doc/crossings.md |
| `make layout-png` | renders the drawn core to doc/eritau_core_layout.png with KLayout |

`make check` is the project's test command, and `.ci/run` installs what it needs and runs it. The sign-off tool `signoff` is a tool that the project needs and does not ship. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one subcircuit per file: eritau_ota, eritau_tg, eritau_tg_a, eritau_core, eritau_bias, eritau_comparator, eritau_strobe, eritau_ladder, eritau_analog |
| layout/ | Magic script that draws eritau_core, and a KLayout script that renders it to a PNG (doc/eritau_core_layout.png, generated) |
| rtl/ | the conversion controller and its d_cosim wrapper |
| benches/ | one ngspice deck or script per bench, and the controller's d_cosim instance |
| measure/ | measurement code used by the benches |
| tests/ | pytest tests, the controller's Icarus testbench, cases and planted faults |
| flow/ | Yosys and OpenSTA scripts of the controller |
| signoff/ | the sign-off configurations, the copied limits and the pending list |
| sweeps/ | the configuration of the crossings and the scripts of the offset analysis, which CI does not run |
| doc/ | design review, design notes, controller reference, crossings, offset budget, noise estimate, layout picture |

## Run time

The clean-clone CI run of eb36734, with an empty HOME, passed in 67 minutes 29 seconds on this machine with eight cores and 432.9 minutes of CPU (25,851 s user and 125 s system, /usr/bin/time -v), over the 30 and 150 minutes aimed at, and that is listed in signoff/pending. The function bench took 61 to 62 minutes at each corner, and its 14 frames set the whole check's wall time. The table gives each bench's CPU time in that run, taken as the wall time of its run folders, since every simulation is one single-threaded process, and the CPU minutes of the run of 06f42a7 beside it.

| Bench | Runs | CPU minutes, eb36734 | CPU minutes, 06f42a7 |
|---|---|---|---|
| function | 3 | 184.1 | 101.9 |
| convert | 3 | 63.0 | 30.5 |
| decision | 3 | 40.3 | 15.8 |
| standby | 1 | 33.4 | 18.6 |
| offset | 30 | 25.5 | 12.7 |
| offset_after | 3 | 22.0 | 10.8 |
| ota | 3 | 20.7 | 10.3 |
| threshold | 30 | 17.1 | 10.0 |
| power | 1 | 13.0 | 7.0 |
| strobe | 3 | 9.5 | 4.3 |
| loop, noise, ladder, startup, the core's DRC, LVS, extraction and own row, and the planted faults | | 1.0 at most each | under 1 each |

The run of 06f42a7 took 35 minutes 43 seconds and 224.5 minutes of CPU. The machine ran about twice as slow for the runs of 9d8a1a6 and eb36734, with the same time points and iterations in two function frames run by hand (doc/design_notes.md). The run of 9d8a1a6 took 63 minutes 23 seconds and 430.7 minutes of CPU and failed because the function bench at tt and the standby bench had not ended within their time limits of 60 and 30 minutes, which are now 100 and 60 minutes (signoff/eritau.toml).

The threshold bench runs only the comparator's ramp for its 30 mismatch samples, the decision bench's reference runs set a breakpoint every 90 ps, which holds their step to 48 ps, the offset bench runs with a 0.25 us step limit, since it holds the clock and strobes off, and the ota bench turns off each OTA instance in the sweeps that do not read it. Each took 43 to 55% off its runs (design notes); the comparator bench keeps its delays, kickback and currents for make crossings and is not run in CI.

A frame with the clock, the strobes and the controller running costs about ten times a frame without them. Most of its time points follow the clock's edges: the pulse source sets four breakpoints a period and the step grows again after each. A clock without breakpoints, ngspice's minbreak option and a step limit of 0.25 us were each tried on two frames by hand, and ngspice's bypass option and no step limit on three, and none was kept (doc/design_notes.md). The converter decks use gear integration, reltol of 1e-3, KLU and a step limit of 0.1 us, and those with the controller in d_cosim set xtrtol to 7 (ngspice otherwise drops trtol to 1 when XSPICE devices are present, which nearly doubles the time points). The convert bench runs without the controller. Each of its eight conversions is a transient of its own, which starts from a solved auto-zero at the chosen code, follows the controller's phases from slot 59 and stops one clock after the first comparator decision, and its tau runs hold the clock and the strobes off.
