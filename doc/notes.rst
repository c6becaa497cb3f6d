Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name the bench and
corner that showed them.

OTA1 flicker noise
------------------

- Failure: the first OTA1 cut (NMOS mirror 2 x 1/4 a side, 300 um pair) gave 19.6 uV rms of input
  noise from 3.9 Hz to 1 kHz, 19.5 uV of it flicker (ota_noise, tt), against 5 uV booked.
- Cause: the short NMOS mirror contributed about 13 uV a side, five times the pair.
- Fix: an L = 20 mirror in strong inversion and a 400 um pair. Its pole near 1.4 MHz cost about
  17 degrees of margin, which a larger Rz won back. The flicker estimate is now 5.0 uV at tt and
  5.3 uV at ss_cold and ff_cold (ota_noise), still about 6 % over the booking at the cold corners.

Degenerated OTA1 mirror
-----------------------

- Failure: 100 kOhm under each mirror device lowered the noise as much as a long mirror, but the
  unity-gain frequency fell to 1.06 MHz at ss_hot (ota1_ac).
- Cause: the resistors left the pair no drain voltage at ss_hot.
- Fix: the degeneration was dropped in favour of the long mirror above.

Miller network measured in place
--------------------------------

- Failure: the first zero estimate in ota1_loop counted the output device's gate-drain
  capacitance (0.09 pF) into Cc.
- Cause: Cc and Rz were taken from an in-circuit measurement of the compensation branch.
- Fix: the loop benches measure copies of Rz and Cc at the corner and check them against the
  in-place product, within 5 %, before printing zero_mhz and zero_ratio.

Control-block vectors in ngspice
--------------------------------

- Failure: an alter that used a vdd value set before the first operating point left the test-mode
  phases wrong, which looked like a 20 to 60 mV follower offset.
- Cause: vectors made with let vanish at the next analysis.
- Fix: results are kept in set variables, and earlier plots are reached by name.

clkgen enable glitch
--------------------

- Failure: with the flip-flops clocked straight from the buffered clock, a transient with steps of
  about 1 ns let the enable rise while the clock was still high. A full phi2 then opened before the
  first phi1.
- Cause: the flip-flop clock and the phase requests switched within one time step.
- Fix: the flip-flops run on a clock delayed about 3 ns by a slow inverter, and an arming latch
  lets phi2 start only after the first phi1.

phi2 glitch from coarse time steps
----------------------------------

- Failure: int1_step at ss_hot showed phi2 and phi2e rising to 1.5 V for about 1 ns at the first
  phi1 after reset, which dumped the floating Cs1 charge into Cf1 and moved y1 to 48 mV.
- Cause: at the default reltol the solver took steps longer than the gate delays of clkgen. With
  0.2 ns steps, or with reltol = 1e-4 at the same 10 ns limit, phi2 stays below 6 mV there.
- Fix: every bench runs with reltol = 1e-4 ([spice] options in signoff/pamsd.toml).

Comparator decisions at coarse time steps
-----------------------------------------

- Failure: comparator_levels, run with 50 ns steps and default tolerances as the first modulator
  bench was, gave wrong decisions at 10 mV once at ss_hot and once at ff_cold, and wrong decisions
  at smaller levels at every corner.
- Cause: a step of about 5 ns landed inside the latch regeneration.
- Fix: reltol = 1e-4 for every bench, at which every decision of 3 mV and above was right at every
  corner. The 10 uV decisions of comparator_decision need reltol = 1e-7, which that bench sets.

Slow clkgen edges
-----------------

- Failure: long-channel PMOS gates in the delay stages loaded early1 and phi1 with 20 to 40 fF,
  which slowed the phase edges and cost power.
- Fix: an always-on series long PMOS, so each stage's input sees only minimum gates.

Follower final value
--------------------

- Failure: the final value of the rise plateau in follower_step was taken over the 2 us before the
  fall edge's midpoint, so it held half of that edge. A 100 ns edge pulls it by several millivolts,
  enough to fail the step check of a perfect follower.
- Cause: the plateau was taken to end at the next edge's midpoint.
- Fix: the plateau ends where the input last sat at its level before the next edge (within
  0.1 mV), and a test with a 1 us fall edge holds it there.

Transfer error read at the phi2e edge
-------------------------------------

- Failure: the first int1 charge-transfer bench gave transfer errors of -1.25 mV with d = 0 and
  +1.56 mV with d = 1 at tt, and with tighter tolerances the two consecutive d = 0 transfers
  differed by 3 mV.
- Cause: y1 was read where phi2e crossed half the supply, in the middle of the switch kicks at the
  end of phi2, so the reading held part of each kick.
- Fix: bench int1_transfer reads the charge on Cf1 as y1 - vg1 late in phi1, where every edge has
  settled. The errors are then +0.11 and +0.14 mV at tt, most of them the Cs1/Cf1 (vg1 - VREFN)
  term of OTA1's offset.

Virtual-ground dip at d = 0
---------------------------

- Failure: at the -6 dBFS peak with d = 0, the fall of Cs1's left plate from vin to VREFN divided
  onto the virtual ground and took it to -0.29 to -0.31 V at every corner (int1_transfer). At
  ff_hot_lowv (ff, 1.7 V, 70 C) the transfer lost charge roughly exponentially in the dip, 159 uV at
  the input at xin = 0.5, which would put about -86 dBc of second harmonic on a -6 dBFS sine.
- Cause: the left plate fell in a few nanoseconds through two minimum switches, long before OTA1,
  which can source only its 6.5 uA output bias, could lift y1. The junctions at the virtual ground
  then conducted, and the off NMOS switches there had their source below their gate.
- Tried: narrowing the reset, sample and transfer switches to 0.42 um halved the loss at ff_hot_lowv
  (one run each at xin = 0 and 0.5). 40 kOhm in the VREFN path left the d = 0 transfer 0.1 mV of y1
  short at ss_hot at xin = 0.5 (one run, not traced further).
- Fix: 20 kOhm of res_high_po in series with the Cs1 VREFN switches. The dip stays above -0.18 V,
  the d = 0 transfer error lies within 5 uV at the input of a straight line over xin, and the
  virtual ground still settles within 14 uV before phi2e falls. The resistor's lead in the d = 0
  feedback factor raised that phi2 margin by about 10 degrees, so ota1_loop now runs d = 0 and d = 1
  apart and gives the lower margin, which is d = 1.

OTA1 margin lost on extraction
------------------------------

- Failure: on the extracted OTA1 the charge-transfer margin fell from 61.0 to 58.2 degrees at
  ff_cold, and to 54.6 degrees at the ss_hot_fastrc crossing, under the 55 degree row (ota1_loop).
- Cause: the extracted d1 and d2 carry 166 and 150 fF against the 10 fF estimated, and out about
  70 fF. Most of it is the pair's 40 um drain strips beside their source strips, 8.7 fF a device.
  The second pole fell from 1.27 to 1.08 MHz at ff_cold.
- Fix: Cc from 27 x 27 to 29 x 29 um (1.70 pF at tt) and Rz from 148 to 144 um (47.2 kOhm at tt),
  chosen from a sweep of drawn and extracted candidates (doc/ota1.rst). The lowest margin is now
  62.3 degrees at ff_cold and 58.4 degrees at ss_hot_fastrc.

Miller copy check void on extraction
------------------------------------

- Failure: on the extracted OTA1, ota1_loop printed no zero_ratio at tt and ff_cold, because its
  copies of Rz and Cc missed the in-place product by 5.3 and 5.8 %, against the 5 % check.
- Cause: Magic reports Cc's met4 top plate over its met3 bottom plate as 65 fF of wiring beside the
  MIM device, which the bare MIM copy does not have.
- Fix: the copy carries the same overlap as a fixed 74 fF capacitor for the 29 x 29 um Cc. The copy
  now agrees within 0.74 %.

Off-grid wiring in int1
-----------------------

- Failure: KLayout's deck found 20 off-grid vertices (x.1b) on met2 and met3 in the first int1
  layout (``signoff run`` with ``--only drc,lvs,pex`` on the drawn cells).
- Cause: the drops from the 20 kOhm resistor were centred on its end pads, whose centres lie on a
  2.5 nm grid.
- Fix: Drawing.rect snaps every coordinate to the 5 nm grid.

OTA1 gain row blocked by the bias cell
--------------------------------------

- Failure: in ``signoff run signoff/int1.toml``, row ota1_gain failed with "bias has no layout
  yet", though it held 68.6 dB at ss_hot.
- Cause: a row of an analog configuration is judged only on extracted netlists, and bench ota1_ac
  biases OTA1 from the bias cell, which was not drawn.
- Fix: the bias cell is drawn too (layout/bias.py), and every bench now takes it extracted.

Post-test latch at ff_hot_lowv
------------------------------

- Failure: at the crossing ff_hot_lowv (ff, 1.7 V, 70 C) clkgen_timing lost the reset cycle after
  test (``make block-crossings``, and test_exit at ff_hot_lowv from crossings/crossings.toml). rst fell at the clk rise of cycle 12 instead of the fall at 12.5, prst, crst and nref made
  no post-test step, and nref was high where it must be low. test_exit there left reset with y1 at
  0.50 V and y2 at 0.15 V, and y1 then reached 1.78 V.
- Cause: the post-test flip-flops late1 and late2 changed state within one time step of about
  0.3 ns, before ffck and ffckb had moved. With a 0.2 ns maximum step, or with trtol = 1, the same
  deck gave the right sequence and the latch outputs moved by less than 60 mV while their clocks
  overlapped. The latch nodes held device capacitance only, so the transient could step a latch
  through both states.
- Tried: squaring ffck and ffckb with three more inverters moved the same failure to ff_cold.
- Fix: 2 fF of estimated wiring on each of the 24 flip-flop nodes of clkgen, a cell that is not
  drawn yet. clkgen_timing then gives one post-test cycle at every crossing, and test_exit at
  ff_hot_lowv leaves reset at VCM (the same runs, doc/review_runs.rst).

Virtual-ground rows on the schematic
------------------------------------

- Failure: once the wire loads of int1 moved to extraction, the modulator bench on the schematic
  (``make modulator-crossings`` and the modulator at the sign-off corners, with ``--schematic``)
  gave vg1 at -0.206 V at tt and -0.234 V at ff_cold_slowrc (xin = +0.5), under the -0.2 V of row
  int1_vg_steady.
- Cause: the d = 0 dip of case S1 is backed only by the strays at the virtual ground, and the
  schematic of int1 now has none. With the former estimates put back it gave -0.170 V at tt.
- Fix: none to the circuit. The row is judged on the extracted int1, which gives -0.126 V at tt and
  -0.144 V at ff_cold (``signoff sim signoff/pamsd.toml modulator --at xin=0.5``), and the
  crossings are recorded on the extracted int1 too.

Model input taken as its default
--------------------------------

- Failure: the first agreement run (``signoff sim signoff/pamsd.toml modulator --corner tt --at
  xin=0.5``) gave delta_pct = 50, with the model's sinc2 average at 0.001 against 0.501 on the
  transistors.
- Cause: xin reached iverilog as the repr of a NumPy float (``np.float64(0.5)``). iverilog reported
  the -P value as invalid on stderr, exited with 0 and ran the model at its default xin of 0.
- Fix: measure/model.py passes each value as a plain float and fails on any error that the
  compiler prints. A test runs the model with a NumPy input. The model then gave 0.500488 against
  0.500977, 0.049 %FS.

Slew rate read on the plate edge
--------------------------------

- Failure: the first OTA1 slew figures at tt were 120 V/us rising and 16.5 V/us falling
  (deck ota1_slew, run by measure/characterise.py on the corner files of ``signoff sim
  signoff/pamsd.toml model --corner tt``), far above what 6.5 uA can drive into the integrator.
- Cause: the window for each rate ran from the middle of one plate edge to the middle of the next,
  so it took the feedthrough of the 5 ns edge through Cs1 and Cf1 as slewing.
- Fix: each rate is read only while the plate has settled within 2 % of its swing. OTA1 then gives
  3.4 V/us rising and 1.3 V/us falling at tt.

Reset test without a reset edge
-------------------------------

- Failure: reset_tb reported two unknown outputs (``signoff sim signoff/pamsd.toml logic``).
- Cause: the testbench held rst_n low from time zero, so the asynchronous reset of the flip-flops
  never saw an edge. This was a bench error, not a design one.
- Fix: rst_n starts unknown and falls at 1 ns, as at power-up. No output is then unknown.

Hold repair stopped after the clock tree
----------------------------------------

- Failure: the flow of pamsd_test (``signoff sim signoff/pamsd.toml flow``) stopped in hold repair
  with RSZ-0060 (maximum buffer count) after adding 102 buffers.
- Cause: the SDC applied its 0.5 ns clock uncertainty to hold as well as to setup, on top of a
  0.2 ns hold margin.
- Fix: 0.1 ns of uncertainty for hold (0.5 ns for setup) and HOLD_SLACK_MARGIN = 0.1. The flow now
  adds four hold buffers.

Flow without a final layout
---------------------------

- Failure: flow/run_flow.sh stopped at the route target, so there was no 6_final.odb or SPEF for
  the timing check (``signoff sim signoff/pamsd.toml flow``).
- Cause: the make target.
- Fix: the script runs the flow to its finish target.

Test logic bench against the constraints
----------------------------------------

- Failure: logic_tb (``signoff sim signoff/pamsd.toml logic``) changed the tester's inputs a
  quarter period after the clk fall, while the SDC
  budgets them a fifth of the period after the rise, so the bench tested timing that the flow does
  not close.
- Cause: the bench was written before the constraints.
- Fix: the bench drives rst_n, test and shift a fifth of the period after the clk rise and strobes
  sdo a fifth before the next rise, and each R4 case is placed by the clk rise that copies the hold
  register.

OTA1's in-band noise against the stretch SNDR
---------------------------------------------

- Failure: the model gives 80.63 dB SNDR at ss_cold (bench model, seed 7, in ``signoff run
  signoff/pamsd.toml -j 8`` and in CI), under the 81 dB of the stretch row, and 81.18 to 81.85 dB at the other corners.
- Cause: OTA1's in-band input noise of 7.5 uV (5.2 uV sampled thermal and 5.3 uV flicker at
  ss_cold), with the quantisation noise of the 0.5 and 0.25 gains, leaves no margin at 81 dB.
- Fix: none yet, first attempt. A larger input pair would lower the flicker part but moves the
  drawn OTA1 and its Miller network. The binding 78 dB row is met at every corner.
- The noise budget of the model (``make noise-budget``, doc/model.rst) puts 5.4 uV on OTA1's white
  noise and 5.2 uV on its flicker noise at ss_cold, over a floor of 9.5 uV with kT/C alone.

Comparator offset beyond the ramp in a mismatch sample
------------------------------------------------------

- Failure: row dc_mismatch gave no value in the first whole run (``signoff run
  signoff/pamsd.toml``), because the modulator bench stopped at ss_cold, sample 1, with "the
  decision changes 0 times on the ramp up".
- Cause: the comparator's offset ramp spanned 1 mV each way about VCM, and that sample's comparator
  carries about -10.5 mV of mismatch offset.
- Fix: a coarse ramp of 32 mV each way, then a fine one of 2 mV each way about the coarse threshold.
  The sample then gives -10.5 mV, and the three samples of dc_mismatch give -0.342 to +0.098 %FS
  (``signoff sim signoff/pamsd.toml modulator --corner ss_cold --samples 3 --at xin=0.5``).

CI time with the block runs beside the transistors
--------------------------------------------------

- Failure: with the modulator bench running its block characterisation on a second process beside
  the transistor run, and the model bench running its three int1_transfer inputs side by side, CI on
  a clean clone took 36 min 14 s and 196 CPU minutes, with 1521 s in the spec check.
- Cause: under ``-j 8`` the extra processes put up to twice as many ngspice runs as cores on the
  machine, and the runs slowed each other more than the overlap saved.
- Fix: one process a bench again. CI then took 31 min 52 s and 158 CPU minutes (doc/review_runs.rst),
  1.9 minutes over the 30-minute aim, and a later CI run of the same benches took 25 min 15 s. The
  15 modulator runs of 6 to 8 minutes each under load set the time.

Noise estimates that did not add up to the model's SNDR
-------------------------------------------------------

- Failure: at ss_cold the model gives 80.63 dB with every noise source on (bench model), while the
  estimates that the same bench prints, 7.46 uV for OTA1 and 3.84 uV for the kT/C of Cs1, predict
  a higher SNDR (review case F12).
- Cause: the noiseless loop is partly tonal, and any noise source whitens it, so a run of one
  source over the noiseless loop books that change again (review case G4).
- Fix: bench noise_budget takes a floor with kT/C on as the base and gives each source as its
  increment over it, with the seed spread of the floor as the tolerance. The sum is within
  -0.24 to +1.11 dB of the full run, against a seed spread of 0.60 to 1.70 dB (``make
  noise-budget``, the four corners).

Chopper toggle latch flipping within one step
---------------------------------------------

- Failure: in clkgen_timing the chopper state changed 4 ns before phi1 rose at tt, with the slave
  closed, and at ss_cold 3 of 32 toggles were lost because the closed master flipped in the
  non-overlap gap before phi1.
- Cause: each latch went through both of its states within one solver step of about 1.6 to 4.6 ns.
  A node of 1 to 3 fF swings only a few fC, which stays under the solver's charge tolerance of
  10 fC, so such a step passes its error test. 2 fF of wiring on every node was not enough.
- Fix: a 2 x 2 um MIM unit (about 9 fF) on the storage node of the master and of the slave. At
  ss_cold clkgen_timing then counts 32 edges of ch in 32 running cycles, each about 2 ns after
  the rise of phi1. The toggle has since moved to the gap after phi1 (see the note on Cf1 below).

False operating point of ota1_ac in chopper state 1
---------------------------------------------------

- Failure: with the chopper in state 1, the 0.3 V level of ota1_ac settled with y1 at -0.47 V and
  inn at -0.57 V, and printed a gain of -49.9 dB (tt, schematic). State 0, and state 1 run first,
  were right.
- Cause: the DC servo on inn has a second solution in which the inputs sit below ground, and the
  Newton path of state 1 found it.
- Fix: a .nodeset of inn at VREFN. Every level also checks that y1 is within 10 mV of its target,
  or the worst figures are left unprinted and the run fails.

Replica servo of ota1_ac latched below ground
---------------------------------------------

- Failure: with the chopper, ota1_ac at ss_hot gave 0.91 MHz and 66.0 dB at 0.8 V in both states
  (schematic), against 1.31 MHz and 79.5 dB with the unchopped OTA1 in the same bench.
- Cause: the fixture's 1 TOhm from vgl to VREFN lost against the junction leakage at 70 C and
  vgl fell below ground. The off chopper switch of the replica OTA1 then conducted from its source
  below ground, and the replica's servo latched with inp_rep at -0.64 V and y_rep at 1.64 V, which
  loaded y1 through VREFN. The unchopped replica has no such path, and vgl sat at 0.11 V.
- Fix: 100 MOhm from vgl to VREFN in ota1_ac and in the characterisation deck ota1_char. Its pole
  near 130 Hz is far below the unity-gain frequency, and ss_hot gives 68.6 dB and 1.31 MHz again.

int1_transfer without a mode
----------------------------

- Failure: ``signoff sim signoff/pamsd.toml int1_transfer --corner tt --at xin=0.5`` stopped in
  ngspice with "Undefined parameter [chop]", so row int1_vg_min was not measured.
- Cause: benches/sources.inc drives pin chop at {chop*vdd}. The command benches pass chop through
  spice.compose, and the deck itself set no default.
- Fix: ``.param chop = 1`` in the deck. spice.compose drops a deck's own .param line for a
  parameter that the bench sets, because ngspice takes the later line. The row reads -0.124 V at
  tt again.

Model chopper one cycle ahead
-----------------------------

- Failure: the model ran cycle 1 after a release in chopper state 1 and every later cycle in the
  other state from clkgen. int1_transfer reads ch low in cycle 1 and high in cycle 2 (tt).
- Cause: the model toggled at every clk rise of a running loop, the first included. clkgen's
  toggle master takes the next state in phi2, and no phi2 comes before the first phi1.
- Fix: the model toggled only where a transfer had happened since the halt. clkgen has since
  moved its toggle into the gap after phi1 (see the next note), so the first toggle comes in the
  first cycle again, after the first phi1, and the model toggles after int2 has sampled y1. A test
  reads the state of each cycle after a release from reset and after a test-mode exit.

Chopper toggles move charge onto Cf1
------------------------------------

- Failure: in the chopped mode the modulator at tt read -0.391, -0.586 and -0.293 %FS at
  xin = -0.5, 0 and +0.5, and row agreement missed at -0.5 and 0 (0.781 and 0.635 %FS against
  0.5). Unchopped, the same bench gave +0.049 %FS at xin = 0 and 0.049 %FS of agreement. The runs
  are ``signoff sim signoff/pamsd.toml modulator --corner tt --at xin=X --at chop=C --samples 0``,
  the unchopped one through ``make modulator-unchopped``.
- Cause: the chopper toggled about 1 ns after the rise of phi1, together with the switch that
  joins Cs2 of int2 to y1. Cs2 still held the reference of the last phi2, so it kicked y1, and
  vg1 with it through Cf1, by -140 to +150 mV within a nanosecond. The pair half that left vg1
  at that moment took its gate charge (about 1.2 pF of gate) at the kicked level, so the charge
  on Cf1 changed by -5.8 to +6.5 mV of y1 a toggle, with the sign of the kick, that is of the last
  d. At xin = 0 the bit pattern locked to the chopper, with the same d in 49 of the 60 cycles of
  each state, so the toggles did not average out. int1_transfer, which toggles the chopper,
  read transfer errors of -5.70 and +4.98 mV at d = 0 and 1 (tt, xin = 0, schematic) against
  about 0.17 mV unchopped. A model that took one error for each d and state, fitted in x, gave
  57.64 dB at tt, and one that added the toggle's error as a quadratic in y1 - vdac met the
  agreement but not row sndr. int1_transfer run with ch and chb from sources that toggled before
  the rise of phi1 read -0.22 to +0.47 mV, of the size of the unchopped errors.
- Fix: clkgen toggles the chopper in the gap after phi1, when int1 holds with Cs1 off vg1 and int2
  has taken its sample, so vg1 is settled when the pair halves change over. Row chop_in_gap holds
  both chopper edges between the fall of phi1 and the rise of phi2. The same schematic deck, run
  again with the new clkgen, reads +0.12 and +0.15 mV, and on the extracted int1 the transfer
  errors are -0.02 to +0.56 mV at tt and ss_cold over xin = -0.5 to +0.5 (``signoff sim
  signoff/pamsd.toml int1_transfer --corner tt,ss_cold --at xin=-0.5,0,0.5 --at chop=1``).

Long record without its last clk rise
-------------------------------------

- Failure: bench long_record printed no figure at any corner. Each record of 4,360 cycles had run
  for about three hours, and the measurement stopped with "only 4359 whole cycles, 4360 needed".
- Cause: the record ends at (cycles + 3) tclk, the end of the last cycle, and the clk rise that
  would close that cycle falls at the record's last point, where no crossing is seen. The table of
  cycles asked for one start more than the bits.
- Fix: the end of the record closes the last cycle when it lies at least 0.99 of a period after
  its start, and a record that ends sooner fails. The saved records were measured again with it.

Long-record event at ss_cold not reproduced
-------------------------------------------

- Failure: a 4,360-cycle record of the whole circuit at ss_cold, made in review, gave 51.4 dB
  against 81.4 dB for the model, with one sinc3 average 0.6 %FS off near cycle 1,700.
- Cause: not found. The same kind of record at ss_cold on the same circuit gave 80.57 dB with KLU
  and 84.55 dB with the default sparse solver, each within 0.16 %FS of the model in every sinc3
  average, with no wrong select and every decision inside phi1 (doc/review_runs.rst).
- Fix: none. ``make long-records`` keeps the record at the four corners with its table of cycles,
  so an event can be looked at where it happens.

Chopped mismatch sample off by 1.9 %FS
--------------------------------------

- Failure: ``make modulator-mismatch`` at ss_cold and xin = +0.5 read -1.904 %FS for chopped
  sample 5, beyond the 1 %FS of row dc_mismatch, while its other five chopped samples read +0.098
  to +0.195 %FS and the same sample unchopped read +0.195 %FS. The model, with that sample's own
  block runs, read +0.146 %FS.
- Cause: the comparator's SR latch changed state by itself in cycle 74, after the bit was taken, so
  the DAC used the other bit (case K1, from a rerun of the sample's deck with the comparator's nodes
  saved). The model has no such event, so it read the sample as the other runs.
- Fix: the MIM units on the SR latch (below). ``make modulator-mismatch`` then reads +0.195 %FS for
  chopped sample 5 and -0.195 to +0.195 %FS over all twelve samples (doc/review_runs.rst).

Chopper fault unseen after the toggle moved
-------------------------------------------

- Failure: the CI run of 2026-12-26 failed its faults check. The planted clkgen fault, chop_clear
  taking run in place of enable, left row chop_held met.
- Cause: with the toggle in the gap after phi1, clkgen_timing took test at 8.5 cycles after six
  toggles, so test mode found the chopper in state 0, where the fault changes nothing.
- Fix: the bench takes test one cycle later, after seven toggles, in state 1. The patched copy then
  reads 1700 to 1900 mV of held ch at the four corners, and the unpatched bench meets every row.

Comparator SR latch flipping within one step
--------------------------------------------

- Failure: with the modulator benches fed through 0.5 Ohm of supply and 1 pF at the vin, VCM,
  VREFP and VREFN pins, the ss_cold runs read +2.10, -2.49 and +0.15 %FS at xin = -0.5, 0 and +0.5,
  and each had one cycle in which bs changed 36.6 to 36.9 ns after the clk fall (row bit_held,
  ``signoff sim signoff/pamsd.toml modulator --corner ss_cold --samples 0``). The DAC then used a
  bit that the count never took.
- Cause: the SR latch went from one state to the other within one time step, about 22 ns after
  phi1 fell, with set and reset at 0 V. q and qb are minimum gates with a few fF, so a swing
  stores less than the solver's charge tolerance of 10 fC and a long step passes its error test
  with the latch carried through both states, as with the toggle latches above.
- Fix: a 2 x 2 um MIM unit from q and from qb to vss. The same three runs then have no such cycle.
  comparator_decision gives 31.0 ns at ss_cold (30.0 ns before) and 0.102 uW at tt (0.094 uW).

phi2 arming latch flipping within one step
------------------------------------------

- Failure: with the SR latch mended, ss_cold at xin = -0.5 still read +1.51 %FS, with no change of
  bs after a clk fall, and row agreement read 1.32 %FS there.
- Cause: a copy of the deck with clkgen's nodes saved showed three cycles without a phi2. In each,
  armed fell by itself about 23 ns after phi1 fell, with halt low, so gate2 never opened and
  neither integrator transferred. The next early1 set armed again. The arming latch had only its
  minimum devices on armed and armedb. The same deck with 10 ns steps and the sparse solver lost
  one phi2 and read -0.15 %FS, so the sinc2 average alone need not show such a cycle.
- Fix: the same two MIM units on armed and armedb. ss_cold then reads +0.195, +0.098 and
  +0.195 %FS at xin = -0.5, 0 and +0.5. Rows phase_count hold the cycles without exactly one phi1
  and one phi2 at 0 in every modulator and test-exit run of CI.

clkgen flip-flops flipping within one step
------------------------------------------

- Failure: the first CI run with the phase count failed row phase_count at ff_cold, xin = -0.5.
  Cycle 22 had no phi2 and cycle 23 no phase at all. Both fall inside the settling cycles, so that
  run still read +0.049 %FS.
- Cause: a copy of the deck with clkgen's nodes saved showed the closed masters of the rst_n and
  chop flip-flops changing state together within one time step, about 20 ns after the clk fall
  and 5 ns after phi1 fell. The open slaves passed it on, run fell and halt held the loop until
  the masters reloaded at the next clk rise. The flip-flop nodes had 2 fF of estimated wiring and
  minimum devices, a few fC a swing.
- Fix: a 2 x 2 um MIM unit on the master and on the slave of each of the five flip-flops. The same
  ff_cold run then counts no such cycle and reads +0.098 %FS, ss_cold at xin = -0.5 and 0 and the
  test-exit run at tt count none either, and clkgen_timing meets its five rows at the four corners
  with the first release step 0.3 to 0.8 ns later than before.
