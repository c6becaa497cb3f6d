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
     - v(inp) - v(inn) at the output centre, with the inverting input held by the servo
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
   * - INT1_ERR_Dd_Ck
     - int1_transfer
     - other_error_d0_mv and other_error_d1_mv at each xin, fitted in x (three points in the model
       bench, the row's own xin in the modulator bench)
   * - Y1_RESET, Y2_RESET, T_SETTLE
     - int1_transfer
     - y1 and y2 just before the first strobe after the release, and the phi2e high time

Benches
-------

- Bench model characterises the blocks at the corner, fits the transfer error at xin = -0.5, 0 and
  +0.5, and runs the model from reset for 1,024 + 65,536 cycles of a 250 Hz sine at -6 dBFS with
  seed 7. sndr_db takes the last 65,536 bits as +1 and -1, through a periodic Hann window, with the
  signal in bins 62 to 66 and noise and distortion in bins 2 to 256. It also prints OTA1's in-band
  input noise (case R7), its sampled thermal part and flicker part, and the kT/C of Cs1 in the band.
- Bench modulator runs the transistors for 160 cycles from reset, then characterises the blocks at
  the same corner, runs the model without noise from reset at the same xin, and prints delta_pct,
  the absolute difference of the two sinc2 averages in %FS (case R5), beside error_pct and
  power_uw. The transistor run is noiseless, so the model runs without noise there.

Both benches are command benches that list every cell, and each runs its own characterisation,
because benches share no results. Each runs one single-threaded ngspice process at a time. In a mismatch sample (row dc_mismatch) the characterisation
decks draw their own mismatch, not that of the modulator's devices, so delta_pct there compares two
different samples. The agreement row is judged on nominal transistors only. The comparator offset
is found on a ramp of 64 mV first and then on one of 4 mV, so that a mismatch sample's offset of
several millivolts is found too.

Results
-------

See the results table of doc/datasheet.rst for the figures of the last sign-off run.
