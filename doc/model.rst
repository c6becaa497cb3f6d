Loop model and its characterisation
===================================

model/pamsd_model.sv is a real-number model of the pamsd loop in SystemVerilog, run in Icarus
(``iverilog -g2012``). It follows Malcovati et al., "Behavioral modeling of switched-capacitor
sigma-delta modulators", IEEE Transactions on Circuits and Systems I, 2003, sections II to IV, for
the integrator's finite gain, its settling from the loaded unity-gain frequency and the slew rate,
and its sampled noise. Every parameter comes from block runs at the same corner, so the model
carries the transistors' corner, and the SNDR row is judged on it. ngspice has no periodic noise
analysis and its devices are silent in a transient, so the noise figures are estimates from .noise.

Loop
----

The model keeps clkgen's enable as its flip-flops do: run and tm are taken at the clk fall, a
second copy of tm at the rise and a third at the next fall, and the loop is halted while any of them
asks for it. While halted, y1 and y2 sit at their reset levels.

In each cycle:

- At the clk rise (phi1) the comparator decides d = 1 when y2 - VCM exceeds its offset.
- At the clk fall (phi2) both integrators transfer charge. The first takes
  q1 = Cs1 (vin - VREFN), the second q2 = Cs2a (y1 - VREFN) + Cs2b (y1 - VCM), and the DAC takes
  Cs (VREFP - VREFN) when d = 1.

Each integrator is a delaying integrator whose OTA has gain A and input offset vos. With
e = vg - VREFN = -(vos + (y - y0) / A) at the virtual ground, charge is kept as

    Cf y(n+1) = Cf y(n) + q - Cs vdac + (Cf + Cin + Cs) e(n+1) - (Cf + Cin) e(n)

which gives the settled output. The output then moves towards it for the phi2e high time
T_SETTLE, with time constant tau = 1 / (2 pi beta UGF) and beta = Cf / (Cf + Cs + Cin). Where the
linear response would be faster than the slew rate (rising and falling apart) the output slews
first, then settles exponentially. The first integrator adds its transfer error, a quadratic in
x = (vin - VCM) / (VREFP - VCM) for d = 0 and for d = 1 (case S1), and both outputs clip at the
levels that the OTAs reach.

Noise is added in phi2 from one seeded sequence ($dist_normal):

- kT/C of each sampling capacitor, 2kT/Cs for the two phases;
- each OTA's white input noise over its closed-loop bandwidth, v^2 = S pi/2 beta UGF;
- each OTA's flicker noise K/f as the sum of 12 first-order Lorentzians, two a decade from 0.3 Hz.

Chopper
-------

With CHOP set (pin chop high, the normal mode) OTA1's chopper state toggles at every clk fall
of a running loop, after int2 has taken y1 and before the transfer, as clkgen toggles it in the
gap between phi1 and phi2. The first transfer after a release from reset or from test mode runs in
state 1 and the second in state 0, as int1_transfer reads on v(ch). The state sets OTA1's input
offset (OTA1_VOS in state 0, OTA1_VOS_S1 in state 1) and the sign of its flicker noise. While int1
holds, the charge on its virtual ground stays, so a change of offset at a toggle moves y1 by
(CF1 + OTA1_CIN) / CF1 of it. With CHOP low the state stays 0.

The transfer error of state 1 has its own coefficients (INT1_ERR_S1_Dd_Ck). Each is the whole
error of a cycle, which holds the toggle in the gap before the transfer. A toggle at the rise of
phi1 moved the charge on Cf1 by up to 6 mV a cycle, because Cs2 kicked y1 and vg1 at that moment
(doc/notes.rst), and in the gap it no longer does.

Characterisation
----------------

measure/characterise.py runs the decks in benches/char/ and bench int1_transfer through the
corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the drawn cells run as extracted. A deck that
fails, or a figure that is missing, not finite or outside its physical range, fails the bench.

.. list-table:: Model parameters
   :header-rows: 1

   * - Parameter
     - Deck
     - Measurement
   * - OTAk_GAIN, OTAk_UGF
     - otak_char
     - AC open-loop gain at 0.01 Hz and its 0 dB crossing, with the phi2 load of int1 or int2 and
       the output held at its centre (0.8 V for OTA1, 0.6 V for OTA2) by a servo below 1 uHz
   * - OTAk_CIN
     - otak_char
     - input capacitance at 10 kHz with the output AC-shorted
   * - OTAk_VOS, OTAk_Y0
     - otak_char
     - v(inp) - v(inn) at the output centre, with the inverting input held by the servo, OTA1 in
       chopper state 0
   * - OTA1_VOS_S1
     - ota1_char
     - the same with OTA1 in state 1, one more operating point after the first
   * - OTAk_YMIN, OTAk_YMAX
     - otak_char
     - output with 50 mV of differential input each way, servo off
   * - OTAk_SR_RISE, OTAk_SR_FALL
     - otak_slew
     - largest rate of the output after a 0.8 V step on the sampling plate, each way, with the
       plate edges themselves left out
   * - OTAk_WHITE, OTAk_FLICKER
     - otak_char
     - .noise: input density at 300 kHz, and K = (vn^2 - S (1000 - 3.9 Hz)) / ln(1000 / 3.9) from
       the input noise over the band
   * - CMP_VOS
     - comparator_offset
     - a ramp of inp 2 mV up and down about VCM with one decision a microsecond; the mean of the
       two switching points
   * - INT1_ERR_Dd_Ck, INT1_ERR_S1_Dd_Ck
     - int1_transfer
     - the whole error of the d = 0 and d = 1 cycle in state 0 and in state 1 at each xin, fitted
       in x (three points in the model bench, the row's own xin in the modulator bench); the
       unchopped mode fits state 0 alone, from cycles 3 and 4
   * - Y1_RESET, Y2_RESET, T_SETTLE
     - int1_transfer
     - y1 and y2 just before the first strobe after the release, and the phi2e high time

int1_transfer forces d = 1, 0, 0, 1 in cycles 1 to 4 after the release. In the chopped mode these
transfer in states 1, 0, 1, 0, so the four cycles hold each d in each state and the deck needs no
more cycles. It reads the state and d of each cycle on v(ch) and v(d) in the middle of its phi2, and
splits the error of each cycle 3 ns before the next rise of phi1:

- the phi2 part, from late in the cycle's phi1 to that point, less the ideal Cs1/Cf1 (vin - vdac)
  and the Cs1/Cf1 (vg1 - VREFN) term, which holds the toggle and the transfer;
- the phi1 part, from that point to late in the next phi1, which holds the kick of Cs2 on y1;
- w, y1 at that point less vdac, printed for a look at the errors.

It prints them as cycleK_d, cycleK_ch, cycleK_phi2_error_mv, cycleK_phi1_error_mv and
cycleK_y1_dac_v. A state or d that does not read within 10 % of a rail, or a mode without its
states (both in the chopped mode, state 0 alone in the unchopped mode), fails the bench. Where two
cycles share a d and a state, the later one is taken. The figures of the rows (vg_min_d0_v and the
other cycle 3 and cycle 4 figures) keep their meaning. In the unchopped mode cycles 1 and 2 give
the same error as cycles 4 and 3 within 0.3 uV of y1 (``signoff sim signoff/pamsd.toml
int1_transfer --corner tt --at xin=0.5 --at chop=0``), so cycles 1 and 2 stand for later cycles.

Benches
-------

- Bench model characterises the blocks at the corner, fits the transfer error at xin = -0.5, 0 and
  +0.5 in the mode of its row, and runs the model from reset for 1,024 + 65,536 cycles of a 250 Hz sine at -6 dBFS with
  seed 7. sndr_db takes the last 65,536 bits as +1 and -1, through a periodic Hann window, with the
  signal in bins 62 to 66 and noise and distortion in bins 2 to 256. It also prints OTA1's in-band
  input noise (case R7), its sampled thermal part and flicker part, and the kT/C of Cs1 in the band.
- Bench modulator runs the transistors for 160 cycles from reset, then characterises the blocks at
  the same corner, runs the model without noise from reset at the same xin, and prints delta_pct,
  the absolute difference of the two sinc2 averages in %FS (case R5), beside error_pct and
  power_uw. The transistor run is noiseless, so the model runs without noise there.

Rows sndr and sndr_stretch read sndr_db of bench model in the chopped mode, and row
sndr_unchopped reads sndr_unchopped_db of the same run, which adds three int1_transfer runs with
the chopper held in state 0 and a second model run, and shares the OTA and comparator decks. Run
apart, each mode took 191 to 229 s, of which the OTA and comparator decks took 27 to 35 s, the
three int1_transfer runs 157 to 187 s and the model 7 to 10 s.

Both benches are command benches that list every cell, and each runs its own characterisation,
because benches share no results. Each runs one single-threaded ngspice process at a time. In a mismatch sample (row dc_mismatch) the characterisation
decks would draw their own mismatch, not that of the modulator's devices, so the bench leaves the
block runs and the model out of a sample (it reads the kit's MC_MM_SWITCH in the corner's header)
and prints no delta_pct there. The agreement row is judged on nominal transistors only. The comparator offset
is found on a ramp of 64 mV first and then on one of 4 mV, so that a mismatch sample's offset of
several millivolts is found too.

Noise budget
------------

The .noise estimates of bench model do not add up to the model's SNDR, and one source at a time
over a noiseless loop does not either, because the noiseless loop is partly tonal and any noise
whitens it. The budget is therefore taken over a dithered floor. Bench noise_budget (``make
noise-budget``, no row) characterises the blocks once at each corner as bench model does, and runs
the model from reset on the same -6 dBFS, 250 Hz sine with seed 7, analysed as sndr_db is:

- the floor, with NOISE on and OTA1_WHITE, OTA1_FLICKER, OTA2_WHITE and OTA2_FLICKER set to zero,
  so that only the kT/C of Cs1 and Cs2 is left;
- the floor with OTA1's white noise back, then with OTA1's flicker noise, then with OTA2's white
  and flicker noise together, each a run of its own;
- every source on, which is the run of bench model and row sndr;
- the floor again at seeds 11, 29 and 101.

The model has no comparator noise, so the comparator has no run. An SNDR is turned into the
input-referred rms of the in-band noise and distortion as v = 0.2 V / sqrt(2) x 10^(-SNDR / 20),
and a source's increment is its run's rms over the floor's in quadrature. An increment is negative
where the run reads above the floor, and its square then counts against the sum. The model draws
every random number in every run whether its source is zero or not, so all runs of seed 7 share
their kT/C draws.

The tolerance of the comparison is what the seed alone moves, the largest less the smallest floor
of the four seeds: 0.60 to 1.70 dB, or 0.66 to 1.68 uV, over the corners. A source smaller than
that is not resolved by one run.

.. list-table:: Noise budget at each corner (``make noise-budget`` on 2026-12-26; uV input-referred rms)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sndr_floor_db
     - 83.31
     - 83.38
     - 83.48
     - 83.33
   * - sndr_ota1_white_db
     - 81.81
     - 81.75
     - 82.24
     - 82.61
   * - sndr_ota1_flicker_db
     - 82.23
     - 82.68
     - 82.32
     - 82.37
   * - sndr_ota2_db
     - 84.03
     - 83.94
     - 83.20
     - 84.08
   * - sndr_full_db
     - 81.54
     - 81.85
     - 80.63
     - 81.18
   * - floor_uv
     - 9.67
     - 9.59
     - 9.47
     - 9.64
   * - ota1_white_uv
     - 6.20
     - 6.45
     - 5.45
     - 4.10
   * - ota1_flicker_uv
     - 5.13
     - 3.99
     - 5.24
     - 4.80
   * - ota2_uv
     - -3.78
     - -3.35
     - 2.46
     - -3.84
   * - sum_uv
     - 12.00
     - 11.76
     - 12.37
     - 10.86
   * - full_uv
     - 11.84
     - 11.43
     - 13.15
     - 12.35
   * - sum_minus_full_uv
     - 0.16
     - 0.33
     - -0.79
     - -1.48
   * - sum_sndr_db
     - 81.43
     - 81.60
     - 81.17
     - 82.29
   * - sum_minus_full_db
     - -0.12
     - -0.24
     - 0.54
     - 1.11
   * - sndr_floor_seed11_db
     - 82.19
     - 83.42
     - 85.18
     - 84.57
   * - sndr_floor_seed29_db
     - 83.20
     - 83.11
     - 83.95
     - 84.04
   * - sndr_floor_seed101_db
     - 83.47
     - 83.71
     - 83.80
     - 83.48
   * - floor_spread_db
     - 1.28
     - 0.60
     - 1.70
     - 1.24
   * - floor_spread_uv
     - 1.50
     - 0.66
     - 1.68
     - 1.28

- The floor is 83.3 to 83.5 dB (9.5 to 9.7 uV) at every corner, well above the 3.8 to 4.3 uV
  estimated for the kT/C of Cs1 (ktc1_uv of bench model), because the dithered loop's own
  quantisation noise is in it too.
- OTA1 adds 4.1 to 6.5 uV of white noise and 4.0 to 5.2 uV of flicker noise. At ss_cold, where the
  stretch row is missed, they are 5.4 and 5.2 uV.
- OTA2's increment is -3.8 to +2.5 uV, inside the seed spread, so OTA2 is not resolved.
- The quadrature sum over the floor is 10.9 to 12.4 uV against 11.4 to 13.2 uV for the full run,
  or -0.24 to +1.11 dB in SNDR. At every corner this is within the floor's seed spread at that
  corner, so the budget adds up to the full run within what the seed alone moves.

The budget above was run before the model had a chopper. ``make noise-budget`` run again in the
chopped mode, with the chopper toggled in the gap after phi1, gave the table below (uV, input
referred, seed 7). The full runs are those of row sndr.

.. list-table:: Noise budget in the chopped mode (``make noise-budget`` on 2026-12-27)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR of the floor, dB
     - 83.72
     - 83.13
     - 84.15
     - 83.45
   * - SNDR with every source, dB
     - 81.34
     - 81.76
     - 81.08
     - 81.59
   * - OTA1 white
     - 7.51
     - 5.25
     - 5.55
     - 7.39
   * - OTA1 flicker
     - +1.90
     - +4.12
     - +3.50
     - +4.37
   * - OTA2
     - +3.51
     - +1.40
     - +5.46
     - -2.52
   * - quadrature sum over the floor
     - 12.54
     - 11.99
     - 12.24
     - 12.55
   * - every source
     - 12.12
     - 11.55
     - 12.48
     - 11.78
   * - SNDR of the sum less SNDR of every source, dB
     - -0.29
     - -0.33
     - +0.17
     - -0.56
   * - floor seed spread, dB
     - 0.49
     - 0.64
     - 1.75
     - 0.97

- OTA1's flicker increment reads +1.9 to +4.4 uV, against 4.0 to 5.2 uV before the chopper, and
  OTA2's -2.5 to +5.5 uV. The floor's seed spread is 0.5 to 1.8 dB (0.5 to 2.0 uV), so one seed
  does not resolve an increment of a few uV.
- The sum is within the floor's seed spread of the full run at every corner (-0.56 to +0.17 dB).

Results
-------

See the results table of doc/datasheet.rst for the figures of the last sign-off run, and its noise
table for the budget above. The figures below come from the model with the chopper, in both modes.

.. list-table:: SNDR of bench model, dB (CI run of 2026-12-27, ``signoff run signoff/pamsd.toml``, chopper toggled in the gap after phi1)
   :header-rows: 1

   * - Mode
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - chopped (sndr_db, rows sndr and sndr_stretch)
     - 81.34
     - 81.76
     - 81.08
     - 81.59
   * - unchopped (sndr_unchopped_db, row sndr_unchopped)
     - 80.96
     - 81.46
     - 80.84
     - 80.77

- Both modes meet 78 dB at every corner. The chopped mode meets the stretch row at every corner
  too, with 0.08 dB to spare at ss_cold, and misses 82 dB at every corner, so no row at 82 dB is
  added.
- The chopped mode gains 0.2 to 0.8 dB over the unchopped one. The seed spread of the dithered
  floor is 0.5 to 1.8 dB (noise budget), so the single seed of the bench resolves no gain smaller
  than that.
- With the chopper toggled at the rise of phi1, the chopped mode gave 60.66 to 64.17 dB (doc/notes.rst).
