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

Figures come from the schematic (with junction areas and estimated wire loads); nothing is drawn or extracted yet. Each figure names the run that made it: "CI" is the `signoff run` of `make check` on a clean clone of this revision.

| Row | Limit | tt | ss_cold | ff_hot | Status | Run |
|---|---|---|---|---|---|---|
| function at typical: worst code error after the trim search, +-1 and +-80 mV | 6 counts | 2 | | | met | CI |
| function at every corner | 6 counts | 2 | 10 | 153 | not met | CI |
| tau at the trim code | 36.8 to 43.2 us | 40.4 | 44.7 | 38.2 | not met | CI |
| log conformity, +-2, 5, 20, 50 mV | 1.0 dB | 0.27 | 0.24 | 0.48 | met on the schematic, extracted core still to come | CI |
| offset after auto-zero, mean and 3 sigma, 30 samples, 70 C | +-150 uV | -51 to 115 | | | met | CI |
| noise, estimate from .noise and kT/C, 70 C | 80 uV | 100.3 | 98.6 | 102.4 | not met | CI |
| power with the controller and the ladder, 1 mV | 4 uW | 2.70 | | | met | CI |
| Gm flatness over +-100 mV (worse of output held and following) | 5% | 3.9 | 6.0 | 6.5 | not met | CI |
| trim range down / up | 30% each | 40.4 / 33.6 | 41.1 / 35.3 | 39.4 / 30.1 | met | CI |
| auto-zero loop phase margin | 50 deg | 87.9 | 88.4 | 87.3 | met | CI |
| bias start-up after a supply ramp | 100 us | 9.5 | 10.4 | 7.6 | met | CI |
| OTA gain (offset budget, project's own) | 80 dB | 74.9 | 78.3 | 68.8 | not met | CI |
| auto-zero residual after one frame (project's own) | 1% | 2.9 | 8.1 | 0.8 | not met | CI |
| comparator threshold, mean and 3 sigma, 30 samples (project's own) | +-9 mV | -6.4 to 8.6 | | | met | CI |
| comparator decisions that differ from a 50 ps step, 48 decisions (project's own) | 0 | 0 | 0 | 0 | met | CI |
| reference decisions 2 and 20 mV past a threshold without the input's sign, 32 (project's own) | 0 | 0 | 0 | 0 | met | CI |
| strobe width (project's own) | 50 to 100 ns | 70.7 | 80.2 | 67.6 | met | CI |

The start-up search chose codes 9, 15 and 4 at tt, ss_cold and ff_hot, the codes whose tau the convert bench puts nearest 40 us. At tt +1 and -1 mV read 75 and -75 and +-80 mV read 4 and -4. At ss_cold tau at code 15 is still 44.7 us, so +-1 mV read 82 and -83 and +80 mV read 0. At ff_hot +1 mV read sign 0 with code 79 and -1 mV code 70, which no single offset explains, and that case is open. The comparators' outputs move 69, 73 and 84 ns after the clock edge of their strobe at ff_hot, tt and ss_cold (decision bench, CI).

Power splits into 1.33 uW from the analog supply and 1.00 uW from the reference (ngspice, one conversion frame at +1 mV, code 8), and 0.37 uW for the controller, which is an OpenSTA estimate on the Yosys netlist at tt with the switching activity of one conversion frame from a gate-level Icarus run. The supply share was 1.15 uW with the first-cut comparator. The 35 fF now charged on each decide node at every strobe is the likely cause of the rise, which was not split out by a measurement. The trim search row, the model's agreement, the logic bench and the controller's flow have no bench yet.

Rows that are not met, and the parts of the specification that are not built yet, are listed in signoff/pending with their reasons. CI prints that list.

## Use

| Command | What it does |
|---|---|
| `make convert` | the whole converter at typical: reset, start-up trim search, then +1, -1, +80 and -80 mV, printing sign and code of each |
| `make check` | pytest, then `signoff run signoff/eritau.toml`, whole |
| `make all` | builds the controller for d_cosim, its Yosys netlist and its OpenSTA power |

`make check` is the project's test command, and `.ci/run` installs what it needs and runs it. The sign-off tool `signoff` is a tool that the project needs and does not ship. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one subcircuit per file: eritau_ota, eritau_tg, eritau_core, eritau_bias, eritau_comparator, eritau_strobe, eritau_ladder, eritau_analog |
| rtl/ | the conversion controller and its d_cosim wrapper |
| benches/ | one ngspice deck or script per bench, and the controller's d_cosim instance |
| measure/ | measurement code used by the benches |
| tests/ | pytest tests, the controller's Icarus testbench, cases and planted faults |
| flow/ | Yosys and OpenSTA scripts of the controller |
| signoff/ | the sign-off configuration, the copied limits and the pending list |
| doc/ | design review, design notes, controller reference |

## Run time

The function bench is the longest deck: its 13 frames at ss_cold took 656 s in CI, about 50 s a frame on one core, with gear integration, reltol of 1e-3, KLU, a step limit of 0.1 us and xtrtol of 7 (ngspice otherwise drops trtol to 1 when XSPICE devices are present, which nearly doubles the time points). The convert bench's frames took 52 s each at ss_cold. The clean-clone CI run of this revision took 19 minutes 7 seconds on this machine with eight cores and 136 minutes of CPU, within the 30 minutes and 150 minutes of CPU aimed at. One offset sample took 118 s when run by hand, so the offset bench's 30 samples are about 60 of those minutes.
