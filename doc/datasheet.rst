pamsd datasheet
===============

pamsd is a second-order, single-bit, discrete-time switched-capacitor delta-sigma modulator on
SKY130 for the biopotential channel of a wearable patch chip. It samples at 256 kHz, and with OSR
128 its band is 1 kHz. The loop is two delaying integrators with distributed feedback and gains of
0.5 and 0.25, single-ended about VCM = 0.6 V, with a full scale of plus or minus 0.4 V between the
references VREFP = 1.0 V and VREFN = 0.2 V. The first integrator samples on 4 pF and integrates on
8 pF of MIM capacitance, and each integrator uses a two-stage Miller OTA with a PMOS input pair and
a nulling resistor, with Cc and Rz chosen from the extracted OTA1 at every corner. A StrongARM
comparator with an SR latch gives the bitstream bs.

A test mode turns the first OTA into a unity follower of vin onto the analog pad aout through
20 kOhm, and the test logic pamsd_test counts the ones of the bitstream over 1024-cycle windows for
a serial readout by a production tester.

Pins
----

.. list-table:: Modulator (circuits/pamsd.sp)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - vin
     - analog in
     - input, VCM plus or minus 0.4 V full scale
   * - vcm, vrefp, vrefn
     - analog in
     - common mode 0.6 V and references 1.0 V and 0.2 V from off-chip sources
   * - ibias
     - analog in
     - 0.5 uA bias current into the cell
   * - clk
     - digital in
     - 256 kHz sampling clock, phi1 while high
   * - rst_n
     - digital in
     - reset, active low, taken at the clk fall
   * - test
     - digital in
     - test mode, taken at the clk fall
   * - chop
     - digital in
     - chopped conversion (high, the normal mode) or unchopped (low), taken at the clk fall
   * - bs
     - digital out
     - bitstream, valid from the latch decision after each clk rise until the next
   * - aout
     - analog out
     - follower output in test mode, through 20 kOhm, for a pad of up to 10 pF

.. list-table:: Test logic (rtl/pamsd_test.sv)
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - the modulator's clock, the only clock domain
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test
     - in
     - holds both counters at zero while high
   * - bs
     - in
     - bitstream, sampled at the clk fall
   * - shift
     - in
     - readout enable, taken at the clk rise
   * - sdo
     - out
     - serial count, MSB first, changes after the clk rise

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - rst_n
     - test
     - chop
     - Operation
   * - chopped conversion (normal)
     - high
     - low
     - high
     - The loop converts vin to bs. OTA1's pair and mirror change places in the gap after every
       phi1, so its offset and flicker noise move to half the sampling rate.
   * - unchopped conversion
     - high
     - low
     - low
     - The loop converts with OTA1's chopper held in state 0.
   * - test
     - high
     - high
     - either
     - OTA1 follows vin onto aout, every phase is held and the chopper is in state 0. The cycle
       after test falls resets both integrators to VCM.
   * - reset
     - low
     - either
     - either
     - Both integrators follow VCM, and the chopper is in state 0.

test and chop are taken at a clk fall. Every row of the results table is judged in the chopped
mode. The unchopped mode keeps its own row on the model's SNDR at every corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - slow
     - 1.7 V
     - 70 C
     - high
   * - ss_cold
     - slow
     - 1.7 V
     - 0 C
     - high
   * - ff_cold
     - fast
     - 1.9 V
     - 0 C
     - low

Every corner has VCM = 0.6 V, VREFP = 1.0 V, VREFN = 0.2 V and 0.5 uA into ibias. The benches
feed each source through its own resistance (0.5 Ohm for the supply, 100 Ohm for vin and the
references, 50 Ohm for the clock and digital inputs) with 5 ns edges, and put 1 pF at the VCM,
VREFP and VREFN pins. The whole-circuit benches add 1 pF at vin, 20 fF on bs and 10 pF on aout.

Readout
-------

The test logic takes bs at each clk fall. Counting starts at the clk fall that takes the release
(rst_n high, or test low), and the first window holds bits 33 to 1056, the next 1057 to 2080, and
so on. At each window end the 11-bit count is loaded into a hold register. At the first clk rise
with shift high, the shift register copies the hold register and sdo shows its MSB. Each further
rise with shift high shifts one bit, so a readout of 11 rises always gives one whole count, even
when shift rises on either side of a window end. While test is high both counters stay at zero.
The tester drives rst_n, test and shift up to 781 ns (a fifth of the period) after the clk rise and
strobes sdo up to 781 ns before the next rise, which is what flow/constraint.sdc budgets.

A count n over a window estimates the input as xin = 2 n / 1024 - 1 of full scale.

Results
-------

.. list-table:: Results of the CI run of 2026-12-27 (``bash .ci/run``, which runs ``signoff run signoff/pamsd.toml -j 8``), chopped mode
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - View
   * - OTA1 open-loop gain, phi2 load
     - at least 60 dB
     - 68.6 dB
     - ss_hot
     - OTA1 and the int1 leaf cells extracted, int1 top-cell wiring estimated
   * - OTA1 unity-gain frequency, phi2 load
     - at least 1 MHz
     - 1.20 MHz
     - ss_hot
     - OTA1 and the int1 leaf cells extracted, int1 top-cell wiring estimated
   * - OTA1 phase margin, charge transfer, worse chopper state
     - at least 55 deg
     - 59.7 deg
     - ff_cold
     - OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction
   * - OTA1 phase margin, hold, worse chopper state
     - at least 45 deg
     - 66.1 deg
     - ff_cold
     - OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction
   * - OTA1 phase margin, test-mode follower, worse chopper state
     - at least 45 deg
     - 57.8 deg
     - ff_cold
     - OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction
   * - OTA1 nulling zero over the highest loop unity-gain frequency
     - at least 1.2
     - 1.52
     - ss_cold
     - OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction
   * - OTA2 phase margin, charge transfer
     - at least 45 deg
     - 78.7 deg
     - ff_cold
     - schematic
   * - OTA2 phase margin, hold
     - at least 45 deg
     - 86.2 deg
     - ff_cold
     - schematic
   * - OTA2 nulling zero over the highest loop unity-gain frequency
     - at least 1.2
     - 2.15
     - ss_cold
     - schematic
   * - Sinc2 average error at -0.5, 0 and +0.5 FS, tt
     - within 1 %FS
     - 0.146 %FS
     - tt, xin = 0
     - int1 extracted
   * - Sinc2 average error at -0.5, 0 and +0.5 FS, every corner
     - within 1 %FS
     - 0.244 %FS
     - ss_hot, xin = -0.5
     - int1 extracted
   * - Sinc2 average error with mismatch, 3 seeded samples
     - within 1 %FS
     - 0.195 %FS
     - ss_cold, xin = 0.5
     - int1 extracted
   * - Sinc2 average error after a test-mode exit
     - within 1 %FS
     - 0.098 %FS
     - tt, xin = 0.5
     - int1 extracted
   * - Power, supply, references and bias
     - at most 30 uW
     - 21.5 uW
     - tt, xin = 0
     - int1 extracted
   * - SNDR at -6 dBFS, 250 Hz, OSR 128
     - at least 78 dB
     - 81.08 dB
     - ss_cold
     - model
   * - SNDR at -6 dBFS, stretch
     - at least 81 dB
     - 81.08 dB
     - ss_cold
     - model
   * - SNDR at -6 dBFS, unchopped mode
     - at least 78 dB
     - 80.77 dB
     - ff_cold
     - model
   * - Model against transistors, sinc2 average
     - at most 0.5 %FS
     - 0.146 %FS
     - ss_hot, xin = 0.5
     - model and int1 extracted
   * - Follower 0.3 to 0.7 V settling to 1 mV at 10 pF
     - at most 20 us
     - 2.01 us
     - ff_cold
     - int1 extracted
   * - Follower 0.7 to 0.3 V settling to 1 mV at 10 pF
     - at most 20 us
     - 1.64 us
     - ss_hot
     - int1 extracted
   * - Follower offset sigma, 30 samples, stretch
     - at most 3 mV
     - 0.74 mV
     - tt
     - int1 extracted
   * - Lowest first virtual ground, d = 0 at the -6 dBFS peak
     - at least -0.2 V
     - -0.141 V
     - ff_cold, xin = 0.5
     - int1 extracted
   * - Lowest first virtual ground after 32 cycles
     - at least -0.2 V
     - -0.140 V
     - ff_cold, xin = 0.5
     - int1 extracted
   * - Lowest second virtual ground after 32 cycles
     - at least -0.2 V
     - -0.071 V
     - tt, xin = 0.5
     - int2 schematic
   * - Cycles in which bs changes between the clk fall and the next clk rise
     - none
     - 0
     - every modulator and test-exit run
     - int1 extracted
   * - Whole cycles without exactly one phi1 and one phi2
     - none
     - 0
     - every modulator and test-exit run
     - int1 extracted
   * - DAC select, phi2 phases selecting the wrong reference
     - none
     - 0
     - every corner
     - schematic
   * - Chopper edges in 32 running cycles
     - exactly 32
     - 32
     - every corner
     - schematic
   * - Chopper edges in test mode and the cycle after it, and with chop low
     - none
     - 0
     - every corner
     - schematic
   * - Chopper edges inside the gap after phi1, least margin
     - at least 0 ns
     - 0.72 ns
     - ff_cold
     - schematic
   * - Chopper held in state 0, highest ch
     - at most 170 mV
     - 0.024 mV
     - tt
     - schematic
   * - Test logic, mismatched readouts in logic_tb
     - none
     - 0
     - Icarus
     - RTL
   * - Test logic, outputs unknown after reset
     - none
     - 0
     - Icarus
     - RTL
   * - Test logic, worst setup slack, 5 % derate
     - at least 0 ns
     - 1168.6 ns
     - slow
     - routed layout
   * - Test logic, worst hold slack, 5 % derate
     - at least 0 ns
     - 0.119 ns
     - fast
     - routed layout
   * - Test logic, detailed-router violations
     - none
     - 0
     -
     - routed layout

The test logic's timing comes from one run of the stock OpenROAD-flow-scripts flow on sky130hd
(flow/run_flow.sh), timed in OpenROAD with the ss_100C_1v60 and ff_n40C_1v95 Liberty files and a
derate of 0.95 early and 1.05 late. The flow extracts one SPEF at nominal parasitics, so both
corners take the same wire loads. The route violations are the detailed router's last count in its
log, and no separate DRC of the routed logic was run.

The figures of each table are those of the run named in its title. That CI run met every row and
caught every planted fault. The unchopped mode gave +0.146 %FS and 21.4 uW at tt and xin = 0
(``make modulator-unchopped``). At ss_cold and xin = +0.5, six mismatch samples read -0.195 to
+0.098 %FS unchopped and +0.098 to +0.195 %FS chopped (``make modulator-mismatch``, run before
clkgen's flip-flops got their MIM units, doc/review_runs.rst). Every modulator and test-exit run
of CI counts no change of bs between a clk fall and the next clk rise, and no cycle without
exactly one phi1 and one phi2.

The sinc2 average of 128 cycles resolves 0.049 %FS, so the agreement of 0 to 0.146 %FS at the
nominal corners is zero to three steps of it. A mismatch sample's blocks would carry their own draw
of mismatch, so the model runs on nominal transistors only (doc/model.rst).

.. list-table:: Noise budget of the model at each corner, chopped mode (``make noise-budget`` on 2026-12-27, seed 7), input-referred rms over 7.8 Hz to 1 kHz at -6 dBFS
   :header-rows: 1

   * - Corner
     - SNDR, every source, dB
     - SNDR, floor (kT/C), dB
     - floor, uV
     - OTA1 white, uV
     - OTA1 flicker, uV
     - OTA2, uV
     - quadrature sum, uV
     - every source, uV
     - SNDR of the sum less SNDR of every source, dB
     - floor seed spread, dB
   * - tt
     - 81.34
     - 83.72
     - 9.21
     - 7.51
     - +1.90
     - +3.51
     - 12.54
     - 12.12
     - -0.29
     - 0.49
   * - ss_hot
     - 81.76
     - 83.13
     - 9.87
     - 5.25
     - +4.12
     - +1.40
     - 11.99
     - 11.55
     - -0.33
     - 0.64
   * - ss_cold
     - 81.08
     - 84.15
     - 8.77
     - 5.55
     - +3.50
     - +5.46
     - 12.24
     - 12.48
     - +0.17
     - 1.75
   * - ff_cold
     - 81.59
     - 83.45
     - 9.50
     - 7.39
     - +4.37
     - -2.52
     - 12.55
     - 11.78
     - -0.56
     - 0.97

The floor is the model with only the kT/C of the sampling capacitors on. Each source is given as
the rms that it adds in quadrature over the floor, from the SNDR of the floor with that source
back on. The run with every source on is the run of row sndr, and its SNDR is the same figure. The
floor seed spread is the largest less the smallest SNDR of the floor at seeds 7, 11, 29 and 101,
which is the tolerance of the comparison of the sum with the full run. The model has no comparator
noise. doc/model.rst gives the method and every figure of the runs.

In the chopped mode OTA1's flicker increment is +1.9 to +4.4 uV and OTA2's -2.5 to +5.5 uV, while
the seed alone moves the floor by 0.5 to 2.0 uV, so one seed resolves neither well. The quadrature
sum is within the floor's seed spread of the full run at every corner (-0.56 to +0.17 dB), as it
was before the chopper (doc/model.rst).

Plots
-----

.. figure:: model_spectrum.png

   Model output spectrum, 250 Hz at -6 dBFS, at the corner with the lowest SNDR (bench model).

.. figure:: ota1_loop_gain.png

   OTA1 loop gain in charge transfer with d = 0 at ff_cold, on the extracted OTA1 (bench
   ota1_loop).

.. figure:: follower_step.png

   Test-mode follower step from 0.3 to 0.7 V and back at a 10 pF pad, extracted int1, at each
   corner (bench follower_step).

.. figure:: int1_layout.png

   Layout of the first integrator (layout/int1.py, ``make layout-png``).

The plots are drawn by scripts/datasheet_plots.py (``make datasheet-plots``) from the run folders
of ``signoff run signoff/pamsd.toml``, here those of the CI run of 2026-12-27 (chopped mode).
