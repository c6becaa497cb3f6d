Design review findings
======================

The plan was reviewed before design work by reviewers who had no part in it, working from the
requirements and the plan by reading and hand calculation. A second review of the plan and the
specification, also by reading, added cases S1 to S4. A review of the first whole circuit, from its
netlists and waveforms, added F1 to F5, and a reading of the updated plan added F6 to F9. A review
of the second landing, from its netlists, run folders and a CI run, added F10 to F13, and a reading
of the plan's new parts added G1 to G4. G2 and G3 stay open until the decimation filter and the
drawn clkgen exist. Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A pfet_01v8 pair at 1 uA needs about 0.95 V of Vsg at ss_cold. With the OTA inputs at VCM the
       tail keeps 0.15 V, and as a follower at 0.7 V only 0.05 V.
     - high
     - Both virtual grounds sit at VREFN. The pair's n-well is tied to its common source, with a
       single-device tail, and the pair is short and wide (L = 0.5 um).
     - ``make ota-follower-op`` (follower input swept 0.2 to 0.8 V at ss_cold and ss_hot),
       follower_step and ota1_ac at every corner in CI.
   * - R2
     - In test mode int2 kept sampling y1, which kicks aout by 11 to 15 mV every cycle.
     - high
     - clkgen holds every phase low while test is high, resampling test at a clk fall. The Cf1
       reset switch is the follower's feedback.
     - follower_step with clk running at every corner.
   * - R3
     - The phi2 slew budget used a rate, not the 3.1 pC that the output must deliver at the
       -6 dBFS peak.
     - medium
     - The output stage carries 6.5 uA, and OTA1 is designed for 1.5 MHz at ss_hot.
     - int1_transfer (vin 0.4 to 0.8 V, d forced to 0 and to 1, virtual ground 20 ns before the
       fall of phi2e against its settled value), ``make int1-transfer``. The model takes each
       corner's transfer error from the same bench, and row sndr judges its SNDR at ss_hot too.
   * - R4
     - A shift that straddles a window end reads bits of two counts.
     - medium
     - A hold register is loaded at each window end and copied at the first shift edge.
     - Cases r4_shift_3_before, r4_shift_1_before, r4_shift_at_end, r4_shift_1_after,
       r4_test_pulse and r4_reset_in_readout of logic_tb (row logic_bench).
   * - R5
     - The sinc2 estimate moves up to 0.44 % FS per mV of offset difference, and a signed
       difference passes a lone max by being negative.
     - medium
     - agreement prints the absolute difference, and the model takes int1's offset from a
       transistor run at the same corner.
     - Row agreement (modulator.delta_pct) at xin = -0.5, 0 and +0.5 at every corner.
   * - R6
     - A W/L = 20 gate is about 200 kOhm near 0.9 V at ss_cold, so a 4 pF sample misses by 11 %.
     - medium
     - The input and VREFP switches of Cs1 are four unit gates, 25.6 kOhm at worst at ss_cold.
       The right-plate switches sit at VREFN and are NMOS only.
     - switch_ron, ``make switch-ron`` (0.2 to 1.0 V at ss_cold and tt).
   * - R7
     - OTA1 thermal noise sampled over the loop bandwidth is 4.4 to 4.8 uV, not 3 uV.
     - low
     - The noise budget books it, and the NMOS mirror is placed in strong inversion.
     - Bench model prints ota1_inband_uv with its thermal and flicker parts, an estimate from
       .noise at each corner (doc/model.rst).
   * - R8
     - The bias left out its PMOS branch, and a stacked NMOS cascode has no room at ss_cold.
     - low
     - 1.5 uA is booked, in a low-voltage cascode mirror.
     - ``make bias-op`` at ss_cold, and supply power in the modulator bench at tt.
   * - R9
     - At 0.6 V a StrongARM pair is near threshold at ss_cold, so a decision within 20 ns is not
       assured.
     - medium
     - The comparator strobes at the rise of phi1 and has the whole phase.
     - comparator_decision at ss_cold with 1 mV and 10 uV, ``make comparator-decision``.
   * - R10
     - The loop benches leave the virtual ground without a DC path.
     - medium
     - Each loop bench gives it a DC path whose pole lies far below the crossover.
     - ota1_loop and ota2_loop print the virtual-ground and output operating points.
   * - R11
     - After a stepped operating point the SR latch can start metastable.
     - low
     - rst_n clears the latch to d = 0 and holds every phase low.
     - modulator starts in reset for two cycles, and power is averaged from the transient.
   * - S1
     - In phi2 with d = 0 at the -6 dBFS peak, Cs1 pulls the virtual ground below vss before OTA1
       can slew, which forward-biases the junctions there and opens the off switches a little.
       The lost charge is signal dependent and appears in no row.
     - medium
     - Held: the virtual ground fell to -0.29 to -0.31 V at every corner, and at ff_hot_lowv (fast,
       hot, 1.7 V) the charge lost at d = 0 grew to 159 uV at the input at the peak, about
       -86 dBc of second harmonic. Fixed: 20 kOhm in series with the Cs1 VREFN switches slows
       the fall of the left plate, so the dip stays above -0.18 V and the d = 0 transfer error
       lies within 5 uV of a straight line over the input. The transfer curve is kept for the
       model.
     - Row int1_vg_min (at least -0.2 V at xin = 0.5, every corner) in CI, and
       ``make int1-transfer`` at the four corners and ff_hot_lowv.
   * - S2
     - Settling judged against the follower's own final value passes a follower that stops short
       and a pad that never moves.
     - medium
     - follower_post fails unless the two final values differ by the input step within 1 mV and
       each lies within 5 mV of its input level.
     - tests/test_follower.py (a follower 40 mV short and an undriven pad must fail), and
       follower_step at every corner in CI.
   * - S3
     - No bench prints the nulling zero against the highest loop unity-gain frequency, so a change
       of Rz could break the 1.2 rule while improving phase margin.
     - medium
     - ota1_loop and ota2_loop compute fz from the simulated gm2 and the Cc and Rz measured at the
       corner, and print zero_ratio.
     - Rows ota1_zero_ratio and ota2_zero_ratio (at least 1.2) at every corner in CI.
   * - S4
     - The whole modulator was run only with nominal devices, so mismatch in OTA2, the comparator,
       the switches or the capacitor ratios was never exercised.
     - medium
     - The modulator bench runs with fixed-seed mismatch.
     - Row dc_mismatch (three seeded samples at ss_cold, xin = 0.5) in CI, and
       ``make modulator-mismatch``, first at ss_cold, ss_hot and ff_cold, now at ss_cold with six
       samples in each chopper mode (doc/review_runs.rst).
   * - F1
     - At ff_cold, xin = +0.5, the second virtual ground fell to -0.22 V in steady state each time
       the left plate of Cs2 dropped from y1 (up to 1.45 V) to VREFN. OTA2 lifts y2 with only its
       1 uA output bias, so the strays alone backed the step, as in case S1 for int1. No row
       watched int2.
     - medium
     - VREFN reaches Cs2 through a high-resistance poly resistor (0.35 x 150 um), as in int1, so
       the plate falls slowly enough for OTA2 to follow.
     - Rows int1_vg_steady and int2_vg_steady (lowest vg1 and vg2 after the 32 settling cycles, at
       least -0.2 V, every corner) in CI, and ``make modulator-crossings``.
   * - F2
     - Reset left y1 and y2 at VREFN, 0.6 V below the centre of y1 and 0.4 V below the comparator
       threshold, so every start was an overload. At ff_cold, xin = +0.5, y1 reached the supply,
       vg1 and vg2 fell to -0.30 and -0.45 V, and the loop needed about 15 of its 32 settling
       cycles.
     - medium
     - Both integrators reset to VCM, as set out under F6.
     - The modulator bench prints y1 and y2 at the first strobe, the peak of y1 over cycles 1 to
       32 and the lowest virtual grounds over the whole run from reset. These are recorded at the
       four corners in doc/review_runs.rst.
   * - F3
     - Extraction loads d2 and the output of OTA1 and lowers its second pole, while the schematic
       left only 61.0 deg of charge-transfer margin at ff_cold and 57.5 deg at ss_hot_fastrc
       against the 55 deg row.
     - medium
     - Cc and Rz were chosen again on the extracted OTA1 (Cc 29 x 29 um, 1.70 pF at tt, and Rz
       144 um, 47 kOhm), with the zero 1.5 to 2.4 times the highest loop unity-gain frequency.
     - The OTA1 rows on the extracted OTA1 at every corner in CI, ota1_ac and ota1_loop on it at
       the crossings (doc/ota1.rst), and the modulator crossings on the drawn int1
       (doc/review_runs.rst).
   * - F4
     - No bench left test mode back into conversion, which a production tester does on every part.
       A wrong integrator state or a phase cut short at the exit would first show on the tester.
     - medium
     - None needed at the sign-off corners, where the exit starts from VCM and the average is
       within 0.15 %FS. At ff_hot_lowv the simulated exit lost its reset to VCM until the clkgen
       flip-flop nodes were given estimated wiring (doc/notes.rst).
     - Bench test_exit (test high for four cycles with clk running, then the sinc2 average of 128
       cycles after 32 from the fall of test). Row test_exit (within 1 %FS at tt) in CI, and
       ``make test-exit`` at the four corners, with the same bench at the four crossings. The
       tester's exit followed by a readout is in cases f4_exit_from_reset, f4_exit_after_4 and
       f4_exit_after_100 of logic_tb (row logic_bench).
   * - F5
     - No run showed recovery from an input beyond full scale, which electrode offsets and
       artefacts produce in a biopotential channel. A single-bit second-order loop clips there
       and must come back.
     - low
     - None needed. The loop recovers within the 32 cycles before the average.
     - ``make overrange`` (xin = +0.9 for 64 cycles, then +0.5, with the sinc2 average from 32
       cycles after the return) at ss_cold and ff_cold.
   * - F6
     - A reset that left y1 at its 0.8 V centre had no reference to do it with, and OTA1 following
       0.8 V keeps only 0.08 V across its tail at ss_cold. A plate switch that acts while test is
       high hangs Cf1 (8 pF) on the follower output and moves the output pole below the follower
       crossover, for an estimated 20 to 30 deg less margin. A reset on rst_n alone leaves every
       test exit in the overload of F2.
     - high
     - Both integrators reset to VCM. Each OTA follows VCM through its reset switch while an NMOS
       switch holds the virtual-ground plate of its Cf at VREFN. The reset acts while rst_n is low
       and for one cycle after test falls, never while test is high, and clkgen releases it in
       steps (rst, prst, crst, then nref).
     - pm_follower_deg and pm_reset_deg (ota1_loop) and follower_step at every corner, y1 and y2 at
       the first strobe in the modulator and test_exit benches, and reset_op (both OTA tail
       voltages in reset) at ss_cold and tt.
   * - F7
     - A separate agreement bench would repeat the 12 modulator runs of dc_corners. At about 4 CPU
       minutes each, and slower with the extracted int1, CI passes its 30-minute aim before DRC,
       LVS, extraction, the model and the flow are counted.
     - medium
     - The agreement row reads the modulator bench (modulator.delta_pct in the locked limits),
       which runs the transistors, characterises the blocks at the corner and runs the model at
       the same xin.
     - The run time of each bench, which ``make test`` prints in the CI log, is kept in
       doc/review_runs.rst.
   * - F8
     - The follower rows are specified on the schematic. Once int1 is drawn, follower_step runs on
       the extracted int1, which is stricter, and the schematic no longer carries wire loads.
     - low
     - None to the bench. The README and the datasheet give the view that each figure comes from.
     - The results table of README.md names the view of each row.
   * - F9
     - The list of drawn devices left out the 20 kOhm resistors and the new reset switches of
       int1.sp, so LVS of the int1 top cell would have found devices missing from the layout.
     - low
     - Every device of int1.sp is drawn, in the top cell or in a leaf cell.
     - LVS of the int1 top cell in signoff/int1.toml.
   * - F10
     - CI took 32 min 50 s on 8 cores and about 160 CPU minutes, over its aims of 30 minutes and
       120 CPU minutes. Fifteen modulator runs took 101 CPU minutes, and the swapped-DAC fault
       repeated three of them.
     - medium
     - Partly fixed, and the aims are not met. The transient decks run with KLU (not ota2_slew,
       which it slows a hundredfold, nor the .noise decks). The swapped-DAC fault is caught by row
       dac_select on the short bench dacsel_check, and the OTA1 output-stage fault by row ota1_pm
       on ota1_loop, in place of the model's SNDR at four corners. The comparator's offset is taken
       from its fine ramp alone where the offset lies on it, and the chopped model run gives the
       unchopped SNDR from the same block runs. scripts/bench_times.py prints each bench's share
       and the CPU total of every run, faults included, against 120 CPU minutes. The chopper adds
       the unchopped int1 runs of bench model, clkgen_timing at four corners for its rows and four
       more for its fault.
     - The CI log of ``bash .ci/run`` on a clean clone with an empty HOME on 2026-12-26, on 8 cores
       shared with four to six other simulations: 52 min 44 s, 241 CPU minutes of user time,
       and 364.7 CPU minutes by the run folders (doc/review_runs.rst). The 15 modulator runs took
       72 % of it, 1049 s each on average against 463 s in the CI run of the review.
   * - F11
     - ota1_loop built int1 from its leaf cells, so the wiring of the int1 top cell (the tracks
       and risers on vg1, y1 and inp1) was in no phase-margin run, and the bench carried
       estimated loads in its place while the README's view column read "OTA1 extracted".
     - low
     - ota1_loop is a command bench that adds the int1 top-cell wiring at run time: the flat
       extraction of int1 less its extracted leaf cells, 50.2 fF on vg1, 52.5 fF on y1 and 8.1 fF on
       inp1 (measure/wiring.py). The 94 fF on vg1 is the whole net, of which 43.5 fF is in the leaf
       cells. The README's view column says what each OTA1 row has extracted. ota1_ac keeps its
       estimated loads.
     - ota1_loop at ff_cold with and without the wiring, and at the four corners with it
       (doc/ota1.rst). Worst with it: 60.94 deg in phi2, 67.62 deg in hold, 59.16 deg as a follower,
       all at ff_cold, and a zero ratio of 1.497 at ss_cold. tests/test_wiring.py. With the
       chopper drawn the bench adds 52.0, 55.9 and 12.9 fF, and the worst of both chopper states is
       59.66, 66.15 and 57.76 deg at ff_cold and 1.517 at ss_cold (CI run of 2026-12-26).
   * - F12
     - The noise budget did not add up. At ss_cold the model gives 80.63 dB with every noise
       source on and 86.0 dB with none, 11.1 uV of added noise, while bench model prints 7.46 uV
       for OTA1 and 3.84 uV of kT/C, 8.4 uV together.
     - medium
     - Bench noise_budget (``make noise-budget``, no row) characterises the blocks once a corner and
       runs the model on the floor, on the floor with each source and with every source on. The
       datasheet's noise table is made of those runs.
     - ``make noise-budget`` at tt, ss_hot, ss_cold and ff_cold, recorded in doc/model.rst and
       doc/datasheet.rst. tests/test_noise.py.
   * - F13
     - A 4,360-cycle transient at ss_cold (int1 extracted, no noise) with a -6 dBFS 250 Hz sine
       from reset gave 51.4 dB against 81.4 dB for the model, with one 32-cycle sinc3 average near
       cycle 1,700 standing 0.6 %FS off the model's.
     - high
     - Not reproduced, so no cause was found and nothing was mended. Bench long_record saves the
       integrator nodes, the select lines and the decisions, and ``make long-records`` runs it at
       the four corners. On the circuit before the chopper, with KLU as in every transient deck,
       it gave 80.57 dB at ss_cold, and 82.54 to 88.41 dB at the other corners, with every sinc3
       average within 0.16 %FS of the model's, no phase selecting the wrong reference and every
       decision inside phi1. The same record at ss_cold with the default sparse solver, the
       setting of the review, gave 84.55 dB and 0.12 %FS. Its bits first differ from the KLU
       record at cycle 197 and in 382 cycles in all, which is the loop's own sensitivity to small
       differences, not an event.
     - ``make long-records`` (doc/review_runs.rst). The chopped circuit has not had a long record
       yet.
   * - G1
     - The budget of 30 minutes and 120 CPU minutes was broken before the new work, and the plan
       adds an unchopped transistor run, int1_transfer in two states, more model runs and drawn
       cells.
     - medium
     - Open. The time won back (F10) is less than the chopper added, and the CI run above is over
       both aims. The unchopped transistor run (``make modulator-unchopped``), the noise budget,
       the long records and the six-sample mismatch runs are make targets whose results are
       recorded, and the unchopped mode keeps only its model row in CI. No extracted-macro
       modulator run has been timed yet, since no macro exists.
     - scripts/bench_times.py's CPU line in the CI log, held against 120 CPU minutes (over, at 364.7
       on a shared machine).
   * - G2
     - A sinc3 filter decimating by 32 has a gain of 32^3 = 32,768, so for a bitstream taken as +1
       and -1 its output spans one code more than 16 wrapping bits hold, and 94 ones in a row give
       the same code as 94 zeros.
     - medium
     - Open. It belongs to the on-chip decimation filter, which is not built yet. The filter is to
       carry 17-bit integrators and combs, or take the mid-code off in modular arithmetic, saturate
       its half-band output at the 20-bit limits and hold dvalid low until it has filled.
     - None yet. The logic bench of the filter is to hold bs at 1 and then at 0 for 200 cycles
       after reset and check the most positive and the most negative words against a reference in
       unbounded integers.
   * - G3
     - clkgen's flip-flop nodes carry 2 fF of estimated wiring, the fix of a post-test latch that
       changed state within one time step at ff_hot_lowv. A drawn clkgen extracts to only 0.3 to
       0.7 fF on such nets, and the chopper's toggle flip-flop adds one more such latch.
     - medium
     - Open for the drawn clkgen, which is not built yet. The toggle flip-flop carries a 2 x 2 um
       MIM unit on the storage node of its master and of its slave, devices that the schematic
       lists and a layout will keep, and its master (open in phi1) and slave (open in the gap
       after phi1) are never open together. The master and slave of the five other flip-flops
       and the phi2 arming latch carry the same units (K1).
     - ``make clkgen-corners`` at tt, ss_hot, ss_cold, ff_cold and ff_hot_lowv on the schematic,
       with 32 ch edges in 32 running cycles and none in test mode or with chop low at each
       (doc/clocking.rst), and rows chop_edges_running, chop_edges_test, chop_edges_off, chop_held
       and chop_in_gap at the four corners in CI. The runs on the extracted clkgen come with its
       layout.
   * - G4
     - A budget of one source at a time over the noiseless loop cannot add up to the SNDR, because
       noise whitens the tonal quantisation noise of that loop and every one-source run counts
       the change again.
     - low
     - The floor is the model with kT/C alone on, and each source is its increment in quadrature
       over it. The tolerance is the spread of the floor over seeds 7, 11, 29 and 101.
     - ``make noise-budget``. The quadrature sum is within -0.24 to +1.11 dB of the full run,
       inside the floor's seed spread of 0.60 to 1.70 dB at each corner. At ss_cold the sum is
       12.37 uV (81.17 dB) against 13.15 uV (80.63 dB) for the full run.
   * - K1
     - A comparator latch flipped within one solver step at ss_cold, changing bs after the bit was
       taken.
     - high
     - MIM units on the SR latch and on clkgen's latches.
     - Rows bit_held and phase_count, every modulator and test-exit run.
