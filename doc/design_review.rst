Design review
=============

The plan was reviewed before design by three reviewers who took no part in it, working from the specification
and the plan by hand calculation. Their nine faults were fixed in the plan. A second reading of the plan and the
specification raised five more cases, numbered R1 to R5 below. Each case has the test or run that covers it, and
the result of that run on the first-cut circuits. Results name the bench and corner; "sim" runs were made with
``signoff sim`` and "CI" results come from ``make check``.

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
     - offset bench prints cm when az opens (0.4995 V at tt, 70 C, sim). The variant with a +-80 mV frame before
       the measured one is not built yet and is listed.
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
