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

Figures come from the schematic (with junction areas and estimated wire loads); nothing is drawn or extracted yet. Each figure names the run that made it: "sim" is `signoff sim signoff/eritau.toml BENCH --corner CORNER` in this session, "CI" is the `signoff run` of `make check`.

RESULTS_TABLE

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
