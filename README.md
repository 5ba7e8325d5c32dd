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

Figures come from the clean-clone CI run of commit 006efa6 ("CI"), where every deck that instantiates the core simulates its extraction (capacitance only) and the other blocks their schematics. That run ended in SIGNOFF OPEN: every row that failed is on the pending list. The drawn core passed its own configuration (SIGNOFF PASS).

| Row | Limit | tt | ss_cold | ff_hot | Status | Netlist |
|---|---|---|---|---|---|---|
| function at typical: worst code error after the trim search, +-1 and +-80 mV | 6 counts | 3 | | | met | extracted core |
| function at every corner | 6 counts | 3 | 2 | 2 | met | extracted core |
| tau at the trim code | 36.8 to 43.2 us | 38.7 | 40.0 | 40.9 | met | extracted core |
| log conformity, +-2, 5, 20, 50 mV | 1.0 dB | 0.36 | 0.15 | 0.46 | met | extracted core |
| offset in the repeating state, mean and 3 sigma, 30 samples, 70 C | +-150 uV | -309 to 351 | | | not met | extracted core |
| noise, estimate from .noise and kT/C, 70 C | 80 uV | 121.7 | 121.5 | 124.2 | not met | schematic |
| power with the controller and the ladder, 1 mV | 4 uW | 3.02 | | | met | extracted core |
| Gm flatness over +-100 mV (worse of output held and following) | 5% | 3.5 | 5.7 | 3.1 | not met | schematic |
| trim range down / up | 30% each | 57.3 / 47.1 | 58.2 / 48.0 | 56.4 / 45.6 | met | schematic |
| auto-zero loop phase margin | 50 deg | 87.8 | 88.1 | 87.5 | met | schematic |
| bias start-up after a supply ramp | 100 us | 9.5 | 10.4 | 7.6 | met | schematic |
| OTA gain (offset budget, project's own) | 80 dB | 77.7 | 79.0 | 75.2 | not met | schematic |
| auto-zero residual after one frame (project's own) | 1% | 0.67 | 2.06 | 0.17 | not met | schematic |
| +-1 mV after a standby with vaz 0.5 V off (project's own) | 6 counts | | | 3 | met | extracted core |
| change of the offset after a +-80 mV frame, 70 C (project's own) | 15 uV | 3.8 | | 2.1 | met | extracted core |
| comparator threshold, mean and 3 sigma, 30 samples (project's own) | +-9 mV | -6.4 to 8.6 | | | met | schematic |
| comparator decisions that differ from a 50 ps step, 48 decisions (project's own) | 0 | 0 | 0 | 0 | met | schematic |
| reference decisions 2 and 20 mV past a threshold without the input's sign, 32 (project's own) | 0 | 0 | 0 | 0 | met | schematic |
| strobe width (project's own) | 50 to 100 ns | 70.7 | 80.2 | 67.6 | met | schematic |
| ladder current (project's own) | 1.2 uA | 0.98 | 0.90 | 1.08 | met | schematic |
| Gm/gm_aux of the drawn core at code 8 (project's own, signoff/eritau_core.toml) | 7 to 10.5 | 8.55 | 8.40 | 8.56 | met | extracted core |

The start-up search chose codes 8, 11 and 5 at tt, ss_cold and ff_hot, the codes that the convert bench chose from its own tau runs. After the search a whole-frame auto-zero at the final code comes before the first conversion. At tt +1, -1, +80 and -80 mV read 71, -72, 4 and -4, at ss_cold 74, -75, 5 and -5, and at ff_hot 74, -76, 4 and -4. The comparators' outputs move 69, 73 and 84 ns after the clock edge of their strobe at ff_hot, tt and ss_cold (decision bench, CI).

The offset bench measures the state that repeats from frame to frame: it starts at clock 0 of a conversion frame and adds the error that each frame's auto-zero leaves on vaz. That state misses the offset limit, and a six-frame run at zero input showed a larger effect that the bench does not see, in which a frame that does not decide disturbs cm just before the next auto-zero. Both are listed in signoff/pending, and doc/design_notes.md gives the runs.

The core is drawn by layout/eritau_core.tcl: 51,059 um2 (295.7 by 172.7 um), with DRC clean in Magic and KLayout and LVS matching (signoff/eritau_core.toml, CI). The three output switches sit beside the OTA's output cascodes, so the output net carries 8.8 fF of wiring. doc/eritau_core_layout.png shows it.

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
| sweeps/ | the configuration of the crossings, which CI does not run |
| doc/ | design review, design notes, controller reference, crossings, layout picture |

## Run time

The clean-clone CI run of 006efa6 took 27 minutes 20 seconds on this machine with eight cores, inside the 30 minutes, but 175.5 minutes of CPU (10,444 s user and 86 s system), over the 150 minutes aimed at, and that is listed in signoff/pending. The clean-clone run of 4b07cb5, which changed only two benches' guards and comments, gave the same verdict and figures but took 38 minutes 4 seconds and 238 minutes of CPU, with no other work of this project running on the machine, so the run time of the same work varies by about a third here. By the run folders, function took 57 minutes, convert 50, offset 14, comparator 14, decision 13, ota 8, standby 7, power 4 and every other bench 3 or less. A converter frame costs about 80 s of CPU, most of it in the time points at the clock edges and at the 0.1 us step limit. The converter decks use gear integration, reltol of 1e-3, KLU and a step limit of 0.1 us, and those with the controller in d_cosim set xtrtol to 7 (ngspice otherwise drops trtol to 1 when XSPICE devices are present, which nearly doubles the time points). The convert bench runs without the controller. Each of its eight conversions is a transient of its own, which starts from a solved auto-zero at the chosen code, follows the controller's phases from slot 59 and stops one clock after the first comparator decision.
