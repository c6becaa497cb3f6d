Runs behind the review findings
===============================

These are the runs outside CI that the rows of doc/design_review.rst name. Each is a make target
that calls ``signoff sim signoff/pamsd.toml BENCH --corner CORNER`` on the schematics. The OTA runs
(R1, R7, R8, R10) are recorded in doc/ota1.rst, and the comparator decision times (R9) in
doc/clocking.rst.

Switch on-resistance (R6)
-------------------------

``make switch-ron`` sweeps each switch from 0.2 to 1.0 V with 10 mV across it (bench switch_ron).
The Cs1 input and VREFP switches are four unit transmission gates (NMOS 1/0.15, PMOS 2/0.15). The
Cs2 switches are one gate, and the right-plate switches are one NMOS 1/0.15 at VREFN or VCM.

.. list-table:: Worst on-resistance, kOhm (switch_ron)
   :header-rows: 1

   * - Switch
     - Range
     - ss_cold
     - tt
   * - Cs1 input and VREFP, four gates
     - 0.2 to 1.0 V
     - 25.6 (at 0.9 V)
     - 3.0 (at 0.95 V)
   * - Cs2 switches, one gate
     - 0.2 to 1.0 V
     - 102 (at 0.9 V)
     - 12.1 (at 0.95 V)
   * - nswitch
     - 0.2 to 0.6 V
     - 3.1 (at 0.6 V)
     - 1.8 (at 0.6 V)

The Cs1 switches stay under the 40 kOhm that 12 time constants on 4 pF allow in half a period. The
Cs2 switches need 12 time constants of only 0.5 pF, which 102 kOhm gives in 0.6 us.

First integrator charge transfer (R3, S1)
-----------------------------------------

``make int1-transfer`` runs bench int1_transfer: int1 with the real bias, clkgen, dacsel and int2
around it, at xin from -0.5 to +0.5 in steps of 0.125 (vin 0.4 to 0.8 V), at the four corners and at
the crossing ff_hot_lowv (ff, 1.7 V, 70 C, low passives, in crossings/crossings.toml). The decision
is forced to 0 in cycles 1 to 3 and to 1 in cycle 4. The charge on Cf1 is read as y1 - vg1 late in
each phi1, where every edge has settled, and each transfer's change is compared with Cs1/Cf1 (vin -
vdac). Cs1 ends phi2 at the virtual ground rather than at VREFN, which adds Cs1/Cf1 (vg1 - VREFN);
what is left after that term (other_error) is charge that the switches inject or that leaks at the
virtual ground. scripts/int1_transfer_curve.py (measure/transfer.py) finds each error's largest
distance from a straight line over xin, weights the d = 0 and d = 1 errors by the fraction of zeros
and ones that the loop holds at each xin, refers them to the input, fits a polynomial of degree 4,
and gives the harmonics that it puts on a -6 dBFS sine. These harmonics are static estimates from
the forced sequence, not a spectrum of the loop. The curve is kept in build/int1-transfer.csv for
the model.

.. list-table:: int1_transfer before and after the 20 kOhm in the VREFN path (``make int1-transfer``)
   :header-rows: 1

   * - Corner
     - lowest vg, d = 0, V
     - d = 0 error off a straight line, uV at the input
     - other error HD2 / HD3, dBc
     - whole error HD2 / HD3, dBc
   * - tt
     - -0.303 / -0.153
     - 12.5 / 4.7
     - -102.4 / -107.2, then -118.8 / -128.1
     - -123.0 / -108.2, then -99.8 / -105.7
   * - ss_hot
     - -0.299 / -0.126
     - 6.7 / 4.0
     - -98.8 / -104.1, then -114.7 / -130.2
     - -89.9 / -92.1, then -92.1 / -94.0
   * - ss_cold
     - -0.312 / -0.157
     - 19.1 / 3.8
     - -119.8 / -128.1, then -114.0 / -123.2
     - -93.5 / -127.2, then -108.4 / -105.3
   * - ff_cold
     - -0.305 / -0.174
     - 23.6 / 1.4
     - -105.3 / -107.6, then -122.3 / -137.6
     - -98.1 / -98.9, then -106.2 / -108.5
   * - ff_hot_lowv
     - -0.287 / -0.145
     - 98.0 / 2.7
     - -85.8 / -91.8, then -131.6 / -116.0
     - -87.2 / -88.6, then -94.1 / -96.9

Without the resistor, a d = 0 transfer at the -6 dBFS peak pulled the virtual ground to -0.29 to
-0.31 V at every corner, as case S1 predicted. At ff_hot_lowv the charge left after the
virtual-ground term fell from +10 uV at xin = 0 to -159 uV at xin = 0.5 (at the input), roughly
exponentially in the dip, which is the signature of forward-biased junctions and of the off NMOS
switches whose source fell below their gate. Narrowing the reset, sample and transfer switches to
0.42 um (one run each at ff_hot_lowv, xin = 0 and 0.5, not kept) only halved that loss. With 20 kOhm
in series with the Cs1 VREFN switches the left plate falls with a time constant of about 85 ns (20.6
kOhm on 4.1 pF, estimated), the virtual ground stays above -0.18 V, and the d = 0 transfer error
lies within 5 uV at the input of a straight line over xin at every corner (98 uV at ff_hot_lowv
before). The virtual ground settles to within 14 uV of its final value 20 ns before phi2e falls
(vg_settle, every corner, xin and d), so the slower fall costs no settling. Row int1_vg_min holds
the dip above -0.2 V at xin = 0.5 at every corner in CI.

The remaining whole-error harmonics, -92 dBc at ss_hot, come from the virtual-ground term, that is
OTA1's finite gain at the y1 levels that the forced sequence visits (down to 0.2 V at xin = -0.5
with d = 1). That is not the dip, and its weight in the loop depends on where y1 runs there, which
the model is to take from OTA1's gain.

Whole modulator with mismatch (S4)
----------------------------------

The table below came from the first form of ``make modulator-mismatch``, which ran the modulator
bench at ss_cold, ss_hot and ff_cold, at xin = -0.5 and +0.5, with three fixed-seed mismatch samples
each (18 runs), before OTA1 was chopped. Every sample stayed within 1 %FS. CI runs three samples at
ss_cold and xin = +0.5 as row dc_mismatch.

.. list-table:: Sinc2 average error, %FS, three mismatch samples (first form of ``make modulator-mismatch``)
   :header-rows: 1

   * - Corner
     - xin = -0.5
     - xin = +0.5
   * - ss_cold
     - 0.000, +0.195, -0.049
     - +0.049, +0.244, -0.098
   * - ss_hot
     - +0.098, +0.195, 0.000
     - +0.098, +0.195, 0.000
   * - ff_cold
     - +0.098, +0.146, 0.000
     - 0.000, +0.098, -0.195

The estimate moves in steps of 2/4096 of full scale (0.049 %FS), one unit of the sinc2 weights,
so these errors are zero to five such steps. Power was 19.9 to 22.5 uW over the nominal runs of the
same target and 19.0 to 22.0 uW over the samples.

The target now holds to the point of row dc_mismatch, where the headroom is lowest, and compares
the two modes there. It runs ss_cold at xin = 0.5 with six samples chopped (chop = 1) and six
unchopped (chop = 0), on the same seeds, through
``signoff sim signoff/pamsd.toml modulator --corner ss_cold --samples 6 --at xin=0.5 --at chop=1,0``.
Each mode adds one nominal run for the other rows on the bench, so there are 14 runs.
scripts/mismatch_table.py then reads row dc_mismatch from values.csv and writes the two modes side
by side, one line a sample, with the mean and the worst of each, to build/modulator-mismatch.rst.
It fails on a missing or garbled file, a sample without chop, or a mode short of samples.

.. list-table:: Sinc2 average error at ss_cold, xin = +0.5, %FS (``make modulator-mismatch`` on 2026-12-27, with the MIM units on the comparator's SR latch and clkgen's arming latch)
   :header-rows: 1

   * - Sample
     - chop = 1
     - chop = 0
   * - 1
     - +0.146
     - -0.098
   * - 2
     - +0.195
     - +0.098
   * - 3
     - +0.098
     - -0.146
   * - 4
     - +0.195
     - -0.098
   * - 5
     - +0.195
     - +0.098
   * - 6
     - +0.098
     - -0.195
   * - mean
     - +0.155
     - -0.057
   * - worst
     - +0.195
     - -0.195

The run was made with the units on the SR latch and the arming latch, before clkgen's flip-flops
got theirs. The nominal runs gave +0.195 %FS chopped and 0.000 %FS unchopped, and 19.9 to 21.0 uW
over every run. Every run counts no change of bs between a clk fall and the next clk rise (rows
bit_held and bit_held_mismatch). This run was made before the phase and chopper counts existed, so
it prints neither phase_errors nor chop_errors. Chopped sample 5 read -1.904 %FS in the same target
before the mend. Its deck, rerun in review with the comparator's nodes saved, showed the SR latch
changing state within one time step in cycle 74 with set and reset inactive, so the DAC used a bit
that the count never took (case K1). With the mend it reads +0.195 %FS. delta_pct was 0 to 0.244
%FS over the 14 runs, though in a sample the model's blocks carried their own draw of mismatch. The
bench has since left the block runs and the model out of a sample, and row agreement judges nominal
transistors only.

Corner crossings
----------------

crossings/crossings.toml adds four corners that the specification's ranges allow and the sign-off
set leaves out. The references are the same as at the sign-off corners (VCM 0.6 V, VREFP 1.0 V,
VREFN 0.2 V).

.. list-table:: Crossing corners
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_lowv
     - ff
     - 1.7 V
     - 70 C
     - low
   * - ss_cold_fastrc
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ss_hot_fastrc
     - ss
     - 1.7 V
     - 70 C
     - low
   * - ff_cold_slowrc
     - ff
     - 1.9 V
     - 0 C
     - high

Every run in this section and in the three that follow is on the schematics, apart from three
extracted runs named where they are used, and was made before the clkgen repair below. These runs
passed ``--schematic`` (``SIM_VIEW=--schematic`` on the make targets, whose default is now the drawn
cells, extracted). OTA1 has the Miller network chosen on its extracted layout (Cc 29 x 29 um, Rz
144 um). The schematics of int1 and OTA1 carry no wire loads, since their wiring comes from
extraction, while int2 and OTA2 keep their estimates. The runs that were repeated on the drawn int1
after the repair are in the last section, "On the drawn first integrator".

Block benches
~~~~~~~~~~~~~

``make block-crossings RUNS=build/cross`` runs the shortest bench of every block at the four
crossings. Only follower_step carries rows among these benches. The other figures are set against
the budgets of the cases above and of doc/clocking.rst.

.. list-table:: Block benches at the crossings, schematic (``make block-crossings RUNS=build/cross``)
   :header-rows: 1
   :widths: 26 20 13 13 13 13

   * - Figure (bench)
     - Row or budget
     - ff_hot_lowv
     - ss_cold_fastrc
     - ss_hot_fastrc
     - ff_cold_slowrc
   * - Follower 0.3 to 0.7 V settling, us (follower_step)
     - follower_rise, at most 20 us
     - 1.94, met
     - 1.74, met
     - 1.89, met
     - 1.76, met
   * - Follower 0.7 to 0.3 V settling, us (follower_step)
     - follower_fall, at most 20 us
     - 1.28, met
     - 1.24, met
     - 1.61, met
     - 1.52, met
   * - Reset cycles after test (clkgen_timing)
     - one
     - not measured, fails
     - 1.002
     - 1.002
     - 1.001
   * - Highest phase while test is high, mV (clkgen_timing)
     - 0.01 at the sign-off corners
     - 1705, fails
     - 0.01
     - 0.01
     - 0.01
   * - phi1 fall to phi2 rise, ns (clkgen_timing)
     -
     - 19.4
     - 26.1
     - 26.1
     - 14.5
   * - Slowest decision, ns (comparator_decision)
     - within phi1 (R9)
     - 5.7
     - 30.0
     - 11.1
     - 12.7
   * - Level errors (dacsel_check)
     - none
     - 0
     - 0
     - 0
     - 0
   * - Cs1 input and VREFP switch, worst kOhm (switch_ron)
     - 40 kOhm (R6)
     - 1.69
     - 25.6
     - 5.24
     - 1.25
   * - Cs2 switch, worst kOhm (switch_ron)
     - 102 kOhm (R6)
     - 6.78
     - 102
     - 21.0
     - 5.01
   * - Analog power, uW (bias_op)
     -
     - 19.5
     - 19.5
     - 19.5
     - 21.9

clkgen_timing fails at ff_hot_lowv. The cycle of reset after test is lost: rst falls at the clk rise
of cycle 12 instead of the fall at 12.5, so prst, crst and nref make no post-test step (the
measures rb_rst to rb_nref find no edge), phi1 starts one cycle early and nref is high through the
window where it must be low (reset_nref_max_mv = 1700).

The same deck with the internal nodes saved (copies under build/cross/debug, run with the start-up
file that signoff writes) shows both post-test flip-flops, late1 and late2, falling at the clk fall
of cycle 11.5, within 1 ns of each other, while ffck and ffckb pass each other on their slow edges.
The failure follows the solver rather than the circuit:

- With the time step held to 0.2 ns the deck gives the right sequence at ff_hot_lowv (late1 falls
  at 12.0 cycles, late2 and rst at 12.5), and the latch outputs move by less than 60 mV while their
  clocks overlap.
- Without the ngspice compatibility mode of the start-up file (ngbehavior=hsa) the deck passes.
- A clkgen that squared ffck and ffckb with three more inverters moved the failure to ff_cold. There
  late1 and late2 changed state within a single step of 0.34 ns at a clk rise, before either clock
  of the flip-flops had moved, so that change was not kept.

Copies of the deck pass at ff_hot_lowv with ``.options trtol=1`` beside reltol=1e-4 (26 s, against
20 s as it stands), and also with a maximum step of 2 ns or 1 ns (45 s and 77 s). They also pass,
in 17 to 18 s, with 2 fF of estimated wiring on each of the 24 nodes of the four flip-flops in
clkgen, which gives the solver charge to track there. Both remedies pass at tt and at the other
three crossings as well, which cover ss_cold, ss_hot and ff_cold for clkgen because it has no
passives. clkgen now carries those 2 fF, as estimated wiring of a cell that is not drawn yet, and
the bench is unchanged.

Modulator
~~~~~~~~~

``make modulator-crossings RUNS=build/cross`` runs the modulator bench at xin = -0.5 and +0.5 at
every crossing. The same target runs case R6, a 0.9 V input (xin = +0.75) at ss_cold, where the
input switches are at their highest resistance.

.. list-table:: Modulator at the crossings, schematic (``make modulator-crossings RUNS=build/cross``)
   :header-rows: 1
   :widths: 18 8 12 10 14 14 24

   * - Corner
     - xin
     - Error, %FS
     - Power, uW
     - Lowest vg1 after settling, V
     - Lowest vg2 after settling, V
     - Lowest vg1 / vg2 from reset, V
   * - ff_hot_lowv
     - -0.5
     - +0.146
     - 20.44
     - -0.034
     - +0.029
     - -0.034 / +0.029
   * - ff_hot_lowv
     - +0.5
     - +0.098
     - 20.41
     - -0.159
     - -0.058
     - -0.159 / -0.058
   * - ss_cold_fastrc
     - -0.5
     - +0.146
     - 19.98
     - -0.025
     - +0.014
     - -0.025 / +0.014
   * - ss_cold_fastrc
     - +0.5
     - +0.098
     - 19.94
     - -0.184
     - -0.045
     - -0.184 / -0.045
   * - ss_hot_fastrc
     - -0.5
     - +0.195
     - 20.04
     - -0.020
     - +0.027
     - -0.020 / +0.027
   * - ss_hot_fastrc
     - +0.5
     - +0.244
     - 20.00
     - -0.156
     - -0.074
     - -0.156 / -0.074
   * - ff_cold_slowrc
     - -0.5
     - +0.098
     - 22.56
     - -0.023
     - +0.083
     - -0.023 / +0.083
   * - ff_cold_slowrc
     - +0.5
     - +0.098
     - 22.52
     - -0.234, fails
     - -0.035
     - -0.234 / -0.035
   * - ss_cold (R6)
     - +0.75
     - 0.000
     - 19.88
     - -0.237
     - -0.104
     - -0.237 / -0.104

Every error is within 0.25 %FS (rows dc_typical and dc_corners, within 1 %FS, met), power is at most
22.6 uW (row power, at most 30 uW, met) and the lowest vg2 is -0.104 V (row int2_vg_steady, met).
On this schematic, row int1_vg_steady fails at ff_cold_slowrc, xin = +0.5, where the first virtual
ground falls to -0.234 V. The drawn int1 meets it there (last section). At the R6 input vg1 falls to -0.237 V, which no row covers because the rows stop at xin =
0.5, and the average is exact, so the four-gate input switches still settle a 0.9 V sample at
ss_cold.

The dip of vg1 is the d = 0 transfer of case S1, and on this schematic it is deeper than in the
figures above, which had int1's estimated wire loads. The same tt run at xin = +0.5
(build/cross/debug, a copy of the modulator-corners deck) gave -0.170 V with the former wire loads
of int1 put back (80 fF on the left plate of Cs1, 30 fF on vg1, 50 fF on y1 and 50 fF on four other
nodes), against -0.206 V without them. The former Miller network (Cc 27 x 27 um, Rz 148 um) on the
present schematic gave -0.206 V as well, so the deeper dip comes from the missing wire loads alone.
The drawn int1, extracted, gives -0.126 V at tt and -0.144 V at ff_cold (xin = +0.5, ``signoff sim
signoff/pamsd.toml modulator --corner tt,ff_cold --at xin=0.5 --samples 0 -j 1``), -0.130 V at
ff_cold_slowrc (``signoff sim crossings/crossings.toml modulator --corner ff_cold_slowrc --at
xin=0.5 --samples 0 -j 1``) and -0.194 V at the R6 input (``signoff sim signoff/pamsd.toml
modulator --corner ss_cold --at xin=0.75 --samples 0 -j 1``). The extracted view is the one that CI
judges the row on. On the schematic, which now has no wiring on vg1, the vg rows read low.

Start from reset (F2, F6)
-------------------------

Both integrators now reset to VCM. While rst_n is low, and for one cycle after test falls, each OTA
follows VCM through its reset switch and an NMOS switch holds the virtual-ground plate of its Cf at
VREFN. clkgen releases the reset in steps: the short opens (rst), the plate leaves VREFN (prst), the
OTA input leaves VCM (crst) and VREFN is taken back (nref). The modulator bench prints both outputs
at the first strobe, the peak of y1 over cycles 1 to 32 and the lowest virtual grounds after the
settling cycles and over the whole run from reset.

.. list-table:: Start from reset, schematic (``signoff sim signoff/pamsd.toml modulator --corner tt,ss_hot,ss_cold,ff_cold --at xin=-0.5,0.5 --samples 0 -j 2 --schematic``)
   :header-rows: 1
   :widths: 10 7 10 10 11 13 13 14 12

   * - Corner
     - xin
     - y1 at first strobe, V
     - y2 at first strobe, V
     - Peak of y1, cycles 1 to 32, V
     - Lowest vg1 after settling, V
     - Lowest vg2 after settling, V
     - Lowest vg1 / vg2 from reset, V
     - Error, %FS
   * - tt
     - -0.5
     - 0.598
     - 0.592
     - 1.198
     - -0.056
     - +0.023
     - -0.056 / +0.023
     - +0.098
   * - tt
     - +0.5
     - 0.598
     - 0.592
     - 1.346
     - -0.206, fails
     - -0.082
     - -0.206 / -0.082
     - +0.098
   * - ss_hot
     - -0.5
     - 0.599
     - 0.593
     - 1.167
     - -0.020
     - +0.066
     - -0.020 / +0.066
     - +0.146
   * - ss_hot
     - +0.5
     - 0.599
     - 0.593
     - 1.448
     - -0.152
     - -0.061
     - -0.152 / -0.061
     - +0.098
   * - ss_cold
     - -0.5
     - 0.599
     - 0.593
     - 1.098
     - -0.058
     - +0.023
     - -0.058 / +0.023
     - +0.049
   * - ss_cold
     - +0.5
     - 0.599
     - 0.593
     - 1.420
     - -0.166
     - -0.097
     - -0.166 / -0.097
     - 0.000
   * - ff_cold
     - -0.5
     - 0.598
     - 0.591
     - 1.242
     - +0.003
     - +0.078
     - +0.003 / +0.078
     - +0.049
   * - ff_cold
     - +0.5
     - 0.598
     - 0.591
     - 1.455
     - -0.186
     - -0.037
     - -0.222 / -0.090
     - +0.098

Both outputs start within 10 mV of VCM at every corner, and y1 peaks at 1.46 V at most in the
settling cycles, well below the supply it reached before (1.84 V at ff_cold). Over the whole run
from reset the virtual grounds reach lower than in steady state only at ff_cold, xin = +0.5, where
vg1 falls to -0.222 V and vg2 to -0.090 V in the settling cycles. Before the reset to VCM they fell
to -0.30 and -0.45 V there. The bench does not print the cycle after which y1 stays inside its
steady range.

On this schematic, row int1_vg_steady fails at tt, xin = +0.5 (-0.206 V). This is the dip described
under the crossings above, and it is -0.170 V with int1's former wire loads. The drawn int1, on
which CI judges the row, gives -0.126 V there (last section).

Bench reset_op is the operating point in reset, with every phase low, both OTAs following VCM and
the plate of each Cf held at VREFN. The tail of OTA1 keeps 0.29 V at ss_cold, against the 0.08 V
that a reset to 0.8 V would have left it.

.. list-table:: Operating point in reset, schematic (``signoff sim signoff/pamsd.toml reset_op --corner ss_cold,tt -j 1 --schematic``)
   :header-rows: 1

   * - Corner
     - OTA1 tail Vsd, V
     - OTA2 tail Vsd, V
     - y1, V
     - y2, V
     - Across Cf1, V
     - Across Cf2, V
   * - ss_cold
     - 0.290
     - 0.267
     - 0.600
     - 0.600
     - 0.400
     - 0.400
   * - tt
     - 0.469
     - 0.446
     - 0.600
     - 0.600
     - 0.400
     - 0.400

ota1_loop measures OTA1 as the test-mode follower into the pad (pm_follower_deg, the lower of the
0.3 V and 0.7 V inputs) and as the reset follower with Cf1 hung on its output (pm_reset_deg).
follower_step runs the 0.3 to 0.7 V steps on the whole modulator in test mode, with the new
switches in place.

.. list-table:: OTA1 as a follower, schematic (``signoff sim signoff/pamsd.toml follower_step ota1_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1 --schematic``)
   :header-rows: 1

   * - Corner
     - pm_follower_deg
     - pm_reset_deg
     - Reset crossover, MHz
     - Follower rise, us
     - Follower fall, us
   * - tt
     - 69.4
     - 40.5
     - 1.18
     - 1.60
     - 1.42
   * - ss_hot
     - 73.9
     - 43.0
     - 1.03
     - 1.31
     - 1.64
   * - ss_cold
     - 76.7
     - 45.7
     - 1.10
     - 1.43
     - 1.57
   * - ff_cold
     - 63.6
     - 37.5
     - 1.33
     - 1.89
     - 1.23

Rows ota1_pm_follower (at least 45 deg), follower_rise and follower_fall (at most 20 us) are met at
every corner, and so are ota1_pm, ota1_pm_hold and ota1_zero_ratio from the same runs (65.2 deg,
73.6 deg and 1.39 at worst). The reset loop has only 37.5 deg at ff_cold. No row holds it, because
the reset has to deliver a settled level at the release and not a clean step, and y1 at the first
strobe lies within 3 mV of VCM at every corner.

Test-mode exit (F4)
-------------------

Bench test_exit holds test high from the start, so OTA1 follows vin onto the pad for four cycles
with clk running, and then lets it fall in a clk high phase. clkgen takes the fall at the next clk
fall and holds the integrators in reset for one more cycle. The sinc2 average of the 128 cycles
after 32 is counted from the clk fall that takes the fall of test, as the test logic counts its
first window, and the first strobe is in the cycle after the reset cycle.

.. list-table:: Test-mode exit at xin = +0.5, schematic (``make test-exit RUNS=build/cross``)
   :header-rows: 1
   :widths: 12 12 14 14 16 16 16

   * - Corner
     - Error, %FS
     - y1 at first strobe, V
     - y2 at first strobe, V
     - Peak of y1, cycles 1 to 32, V
     - Lowest vg1 after settling, V
     - Lowest vg2 after settling, V
   * - tt
     - +0.098
     - 0.598
     - 0.591
     - 1.347
     - -0.205
     - -0.081
   * - ss_hot
     - +0.146
     - 0.599
     - 0.594
     - 1.347
     - -0.136
     - -0.027
   * - ss_cold
     - 0.000
     - 0.599
     - 0.593
     - 1.420
     - -0.166
     - -0.096
   * - ff_cold
     - +0.098
     - 0.598
     - 0.591
     - 1.454
     - -0.223
     - -0.093

The exit starts from VCM at every corner, as a start from rst_n does, and the average is within
0.15 %FS (row test_exit, within 1 %FS at tt, met). The lowest virtual grounds over the whole run
equal those after the settling cycles. vg1 falls below -0.2 V at tt and ff_cold, the same d = 0
dip as in the modulator bench. No row reads it from this bench.

The same bench at the crossings (``signoff sim crossings/crossings.toml test_exit --corner
ff_hot_lowv --at xin=0.5 -j 1 --schematic``, and the other three crossings in one more run) gives:

.. list-table:: Test-mode exit at xin = +0.5 at the crossings, schematic
   :header-rows: 1
   :widths: 16 12 14 14 16 14 14

   * - Crossing
     - Error, %FS
     - y1 at first strobe, V
     - y2 at first strobe, V
     - Peak of y1, cycles 1 to 32, V
     - Lowest vg1 from reset, V
     - Lowest vg2 from reset, V
   * - ff_hot_lowv
     - +0.049
     - 0.497, fails
     - 0.146, fails
     - 1.778
     - -0.228
     - -0.245
   * - ss_cold_fastrc
     - +0.098
     - 0.598
     - 0.591
     - 1.410
     - -0.184
     - -0.096
   * - ss_hot_fastrc
     - +0.195
     - 0.598
     - 0.590
     - 1.340
     - -0.156
     - -0.029
   * - ff_cold_slowrc
     - +0.098
     - 0.598
     - 0.593
     - 1.363
     - -0.234
     - -0.036

At ff_hot_lowv the exit loses its reset to VCM. In the cycle after test the integrators are shorted
with the OTA inputs still at VREFN, so both outputs leave reset at 0.2 V, y1 then runs up to 1.78 V
above the 1.7 V supply, and the virtual grounds fall to -0.23 and -0.25 V. This is the overload
of case F2, and the loop has recovered by the time the average starts. Copies of the deck
(build/cross/debug) start from 0.598 and 0.591 V, peak at 1.45 V and average within 0.195 %FS, both
with ``.options trtol=1`` (8.1 minutes, against 4.8) and with the 2 fF of flip-flop wiring in clkgen
(4.5 minutes). The two remedies that mend clkgen_timing mend this run too, so we take it for the
same solver failure.

Overrange recovery (F5)
-----------------------

Bench overrange holds xin = +0.9 (vin = 0.96 V) for the 64 cycles after reset and then steps to
+0.5 in the middle of a phi2. The sinc2 average of 128 cycles starts 32 cycles after the step.

.. list-table:: Overrange recovery, schematic (``make overrange RUNS=build/cross``)
   :header-rows: 1

   * - Corner
     - Error after the return, %FS
     - Peak of y1, V
     - Lowest vg1, V
     - Lowest vg2, V
   * - ss_cold
     - +0.146
     - 1.508
     - -0.280
     - -0.123
   * - ff_cold
     - +0.098
     - 1.500
     - -0.300
     - -0.092

The loop comes back within the 32 cycles, and the average after the return is as close to the
input as at a start from reset. y1 peaks at 1.51 V, below the 1.7 V supply of ss_cold. While the
input is over range, a d = 0 transfer takes the left plate of Cs1 down by 0.76 V, and vg1 falls to
-0.28 to -0.30 V, as in case S1 before the 20 kOhm path. The junctions at the virtual ground conduct
a little in those cycles, which lie outside every average, and the error after the return shows no
trace of them.

On the drawn first integrator
-----------------------------

These runs repeat the crossings, the R6 case and the test-mode exit after the clkgen repair, on the
drawn int1, OTA1 and bias cell, extracted, with the other blocks on their schematics. They are the
make targets as they now stand (``make block-crossings modulator-crossings test-exit overrange``,
whose view is the drawn cells unless SIM_VIEW is set), and the extra test_exit run ``signoff sim
crossings/crossings.toml test_exit --corner ff_hot_lowv --at xin=0.5``.

clkgen_timing now gives one post-test reset cycle at every crossing (1.001 to 1.002 cycles), and
nref stays low in it at ff_hot_lowv (24 uV at most). follower_step on the extracted int1 settles
in 1.85 to 2.07 us rising and 1.55 to 1.72 us falling at the crossings (rows follower_rise and
follower_fall, at most 20 us, met). The other block benches do not use a drawn cell and gave the
figures of the table above.

.. list-table:: Modulator at the crossings and R6, drawn int1 extracted (``make modulator-crossings``)
   :header-rows: 1
   :widths: 18 8 12 10 14 14 14

   * - Corner
     - xin
     - Error, %FS
     - Power, uW
     - y1 and y2 at first strobe, V
     - Lowest vg1 from reset, V
     - Lowest vg2 from reset, V
   * - ff_hot_lowv
     - -0.5
     - +0.049
     - 20.52
     - 0.594 / 0.590
     - +0.074
     - +0.079
   * - ff_hot_lowv
     - +0.5
     - +0.146
     - 20.48
     - 0.594 / 0.590
     - -0.120
     - -0.053
   * - ss_cold_fastrc
     - -0.5
     - +0.098
     - 20.05
     - 0.595 / 0.590
     - +0.064
     - +0.024
   * - ss_cold_fastrc
     - +0.5
     - +0.049
     - 20.01
     - 0.595 / 0.590
     - -0.142
     - -0.081
   * - ss_hot_fastrc
     - -0.5
     - +0.195
     - 20.11
     - 0.595 / 0.590
     - +0.076
     - +0.067
   * - ss_hot_fastrc
     - +0.5
     - +0.244
     - 20.07
     - 0.595 / 0.590
     - -0.119
     - -0.069
   * - ff_cold_slowrc
     - -0.5
     - +0.049
     - 22.64
     - 0.596 / 0.592
     - +0.050
     - +0.089
   * - ff_cold_slowrc
     - +0.5
     - +0.098
     - 22.60
     - 0.596 / 0.592
     - -0.130
     - -0.089
   * - ss_cold, R6 (xin = +0.75)
     - +0.75
     - +0.049
     - 19.94
     - 0.596 / 0.592
     - -0.194
     - -0.114

On the drawn int1 every crossing meets rows dc_corners, power, int1_vg_steady and int2_vg_steady,
and the lowest virtual ground over the whole run from reset equals the one after the settling
cycles. The R6 input keeps vg1 at -0.194 V. The extracted strays at the virtual ground (94 fF on vg1
and 50 fF from the Cf1 plate to vss, doc/layout.rst) back the d = 0 step that the schematic, with no
wiring there, leaves to the junctions.


.. list-table:: Start from reset at the sign-off corners, drawn int1 extracted (``bash .ci/run``, rows dc_corners, int1_vg_steady and int2_vg_steady)
   :header-rows: 1
   :widths: 12 8 12 16 14 14 14

   * - Corner
     - xin
     - Error, %FS
     - y1 and y2 at first strobe, V
     - Peak of y1, cycles 1 to 32, V
     - Lowest vg1 from reset, V
     - Lowest vg2 from reset, V
   * - tt
     - -0.5
     - +0.098
     - 0.595 / 0.591
     - 1.154
     - +0.063
     - +0.081
   * - tt
     - 0
     - +0.049
     - 0.595 / 0.591
     - 1.245
     - -0.004
     - +0.031
   * - tt
     - +0.5
     - +0.098
     - 0.595 / 0.591
     - 1.424
     - -0.126
     - -0.069
   * - ss_hot
     - -0.5
     - +0.195
     - 0.596 / 0.592
     - 1.131
     - +0.052
     - +0.070
   * - ss_hot
     - 0
     - +0.098
     - 0.596 / 0.592
     - 1.242
     - +0.007
     - +0.027
   * - ss_hot
     - +0.5
     - +0.146
     - 0.596 / 0.592
     - 1.328
     - -0.103
     - -0.063
   * - ss_cold
     - -0.5
     - +0.098
     - 0.596 / 0.592
     - 1.064
     - +0.035
     - +0.029
   * - ss_cold
     - 0
     - +0.098
     - 0.596 / 0.592
     - 1.162
     - +0.003
     - +0.028
   * - ss_cold
     - +0.5
     - +0.049
     - 0.596 / 0.592
     - 1.409
     - -0.129
     - -0.086
   * - ff_cold
     - -0.5
     - +0.098
     - 0.594 / 0.590
     - 1.189
     - +0.073
     - +0.085
   * - ff_cold
     - 0
     - +0.049
     - 0.594 / 0.590
     - 1.265
     - -0.013
     - +0.035
   * - ff_cold
     - +0.5
     - +0.049
     - 0.594 / 0.590
     - 1.332
     - -0.144
     - -0.081

Both outputs leave reset within 11 mV of VCM, y1 peaks at 1.42 V at most in the settling cycles,
and at every corner and input the lowest virtual grounds over the whole run from reset equal those
after the settling cycles.

.. list-table:: Test-mode exit at xin = +0.5, drawn int1 extracted (``make test-exit`` and the ff_hot_lowv run)
   :header-rows: 1
   :widths: 16 12 16 16 14 14

   * - Corner
     - Error, %FS
     - y1 and y2 at first strobe, V
     - Peak of y1, cycles 1 to 32, V
     - Lowest vg1 from reset, V
     - Lowest vg2 from reset, V
   * - tt
     - +0.049
     - 0.595 / 0.591
     - 1.424
     - -0.126
     - -0.073
   * - ss_hot
     - +0.098
     - 0.596 / 0.593
     - 1.328
     - -0.103
     - -0.067
   * - ss_cold
     - 0.000
     - 0.596 / 0.592
     - 1.410
     - -0.129
     - -0.089
   * - ff_cold
     - +0.146
     - 0.594 / 0.590
     - 1.332
     - -0.144
     - -0.083
   * - ff_hot_lowv
     - +0.146
     - 0.594 / 0.590
     - 1.330
     - -0.120
     - -0.053

With the repaired clkgen the exit at ff_hot_lowv starts from VCM as at the other corners, and
every exit is within 0.15 %FS of the input (row test_exit, within 1 %FS at tt, met).

.. list-table:: Overrange recovery, drawn int1 extracted (``make overrange``)
   :header-rows: 1

   * - Corner
     - Error after the return, %FS
     - Peak of y1, V
     - Lowest vg1, V
     - Lowest vg2, V
   * - ss_cold
     - +0.146
     - 1.508
     - -0.232
     - -0.108
   * - ff_cold
     - +0.098
     - 1.521
     - -0.246
     - -0.087

The drawn int1 recovers as the schematic does, with the same errors, and its strays hold vg1 at
-0.23 to -0.25 V while the input is over range, against -0.28 to -0.30 V on the schematic.

Long records (F13)
------------------

``make long-records`` runs bench long_record at the four corners: 4,360 cycles of the whole
circuit from reset, int1 extracted and no noise, with a -6 dBFS 250 Hz sine that starts so that
cycle k samples it at (k - 1) tclk, as the model does. The bench saves y1, vg1, y2, vg2, selp,
seln, phi1, phi2, bs, clk, rst_n and the sources, and writes a table of the cycles (cycles.csv).
It then characterises the blocks at the corner, runs the model without noise on the same input
and compares the two on 4,096 points after 264 cycles (Hann window, the sine in bin 4, signal in
bins 2 to 6 and noise in bins 7 to 16, up to 1 kHz) and by their 32-cycle sinc3 averages. Each
record takes about three hours on one core.

The runs below were made with the circuit before OTA1's chopper (commit of the long-record bench),
with KLU, the solver of every transient deck. The bench's own measurement then stopped at the last
cycle, whose closing clk rise the record does not reach, and printed nothing. That is fixed in
measure/longrecord.py (tests/test_longrecord.py). The saved records were measured with the fixed
code, and the model was characterised from the same run folders with the code of the same commit.

.. list-table:: Long records against the model, no noise (``make long-records``, records measured again as above)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - SNDR, transistors, dB
     - 85.58
     - 88.41
     - 80.57
     - 82.54
   * - SNDR, model, dB
     - 88.41
     - 80.57
     - 84.17
     - 83.54
   * - largest difference of the sinc3 averages, %FS
     - 0.110
     - 0.146
     - 0.146
     - 0.159
   * - at cycle
     - 4207
     - 719
     - 3951
     - 3407
   * - median difference of the sinc3 averages, %FS
     - 0.037
     - 0.037
     - 0.031
     - 0.031
   * - lowest vg1 after 32 cycles, V
     - -0.126
     - -0.103
     - -0.129
     - -0.144
   * - lowest vg2 after 32 cycles, V
     - -0.088
     - -0.073
     - -0.109
     - -0.107
   * - y1 range, V
     - 0.210 to 1.463
     - 0.197 to 1.476
     - 0.196 to 1.446
     - 0.198 to 1.485
   * - phi2 phases selecting the wrong reference
     - 0
     - 0
     - 0
     - 0
   * - longest decision after a clk rise, us
     - 0.063
     - 0.072
     - 0.149
     - 1.111

The ss_cold record was run a second time with ngspice's default sparse solver, the setting of the
review, outside signoff on the same composed deck without ``.option klu``. It gave 84.55 dB against
the model's 84.17 dB, a largest sinc3 difference of 0.122 %FS at cycle 1,903, vg1 at -0.129 V at
lowest and no wrong select. Its bits first differ from the KLU record at cycle 197, and in 382 of
the 4,360 cycles in all.

No record holds an isolated error. Every sinc3 average agrees with the model's within 0.16 %FS,
where the ss_cold record of the review had one 0.6 %FS off near cycle 1,700 and 51.4 dB. Without
noise each SNDR is set by the tones of the loop, and a small change of any parameter moves them,
so the transistors and the model differ by -7.8 to +3.6 dB in SNDR while their averages agree.
The decision of 1.11 us at ff_cold is one cycle with y2 close to the threshold, still inside phi1.

Sign-off run time (F7)
----------------------

The run time of each bench comes from the times of the files in its run folders
(scripts/bench_times.py), which ``make test`` prints in the CI log after each ``signoff run``. Each
run is one ngspice, Icarus or OpenROAD process at a time on one thread (the flow takes two). The
table is from the CI log of ``bash .ci/run`` on a clean clone with an empty HOME, on 8 cores, on
2026-12-26. The whole CI took
31 min 52 s (158 CPU minutes), 1.9 minutes over the 30-minute aim. signoff/int1.toml took under a
minute, the spec check of signoff/pamsd.toml 1267 s and its faults 570 s, and both ended in
SIGNOFF PASS. The same spec check took 1074 s in an earlier run of ``signoff run
signoff/pamsd.toml -j 8`` from the working tree, and a later CI run of the same benches (with only
tests added) took 25 min 15 s in all, with 924 s in the spec check and 535 s in the faults, so the
machine's load moves the time by about a fifth either way. Its modulator runs took 5026 s in all and
364 s at longest.

.. list-table:: Run time of each bench of signoff/pamsd.toml in the CI log, s
   :header-rows: 1

   * - Bench
     - Runs
     - Total
     - Longest
   * - modulator
     - 15
     - 6943
     - 511
   * - model
     - 4
     - 695
     - 175
   * - follower_offset
     - 30
     - 382
     - 15
   * - test_exit
     - 1
     - 289
     - 289
   * - follower_step
     - 4
     - 159
     - 42
   * - int1_transfer
     - 4
     - 143
     - 38
   * - flow
     - 1
     - 78
     - 78
   * - ota1_loop
     - 4
     - 33
     - 9
   * - ota1_ac
     - 4
     - 22
     - 6
   * - ota2_loop
     - 4
     - 6
     - 2
   * - logic
     - 1
     - 3
     - 3

The 15 modulator runs (12 nominal and 3 mismatch samples) take 79 % of the run time. Run alone at
tt, one of them spends about 290 s on the transistors and 55 s on the block runs for the model. The faults stage is
set by the three modulator runs of the swapped DAC select.

Run time with the chopper (F10, G1)
-----------------------------------

``bash .ci/run`` on a clean clone with an empty HOME on 2026-12-26, with the chopper and the
changes of F10, took 52 min 44 s on 8 cores and 241 CPU minutes of user time. The machine was not
quiet: four to six other simulations (the long records and the mismatch runs above) ran beside it
for the whole run, so the times below are longer than on an idle machine. signoff/int1.toml ended
in SIGNOFF PASS. signoff/pamsd.toml met all 33 items of its spec check in 2934 s, and failed its
faults check because the clkgen fault was not caught: clkgen_timing then took test with the
chopper in state 0, where the fault shows nothing. The bench now takes test one cycle later, in
state 1, and row chop_held catches the fault at every corner (doc/clocking.rst), but CI has not
been run again since. The second run below has.

.. list-table:: Run time of each bench in that CI log, s
   :header-rows: 1

   * - Bench
     - Runs
     - Total
     - Longest
   * - modulator
     - 15
     - 15741
     - 1265
   * - model
     - 4
     - 3068
     - 800
   * - follower_offset
     - 30
     - 706
     - 32
   * - test_exit
     - 1
     - 465
     - 465
   * - int1_transfer
     - 4
     - 458
     - 127
   * - clkgen_timing
     - 4
     - 454
     - 125
   * - follower_step
     - 4
     - 431
     - 111
   * - flow
     - 1
     - 141
     - 141
   * - ota1_loop, ota1_ac, ota2_loop, dacsel_check, logic
     - 17
     - 80
     - 11
   * - faults (clkgen_timing 4, ota1_loop 4, dacsel_check 4, logic 1)
     - 13
     - 311
     - 75

The total of the run folders is 21879 s, 364.7 CPU minutes, against the aim of 120. The modulator
runs are 72 % of it. A modulator deck with its largest step raised from 50 to 200 ns took the same
CPU time (548 and 539 s at tt), so the step limit does not set their cost.

A second ``bash .ci/run`` on a clean clone with an empty HOME, after the bench change, on a
quieter machine on 2026-12-26, gave SIGNOFF PASS for signoff/int1.toml and signoff/pamsd.toml
(33 of 33 spec items in 1787 s, 4 of 4 faults in 175 s) in 33 min 51 s. Its run folders total
12947 s, 215.8 CPU minutes, still over both aims.

Solver events in the whole-circuit runs (K1)
--------------------------------------------

The modulator, test-exit, long-record and overrange decks take the supply through 0.5 Ohm, with
1 pF at the vin, VCM, VREFP and VREFN pins and 20 fF on bs. The modulator and test-exit benches
print bit_changes, the cycles in which bs changes between a clk fall and the next clk rise, and
phase_errors, the whole cycles without exactly one rise of phi1 and one of phi2. Rows bit_held
and phase_count hold both at 0 in every modulator run of CI, the mismatch samples included, and
in the test-exit run.

.. list-table:: Sinc2 average error at ss_cold, chopped, %FS, with bit_changes in brackets (``signoff sim signoff/pamsd.toml modulator --corner ss_cold --at xin=-0.5,0,0.5 --samples 0``)
   :header-rows: 1

   * - Circuit
     - xin = -0.5
     - xin = 0
     - xin = +0.5
   * - no MIM units on the latches
     - +2.100 (1)
     - -2.490 (1)
     - +0.146 (1)
   * - MIM units on the SR latch
     - +1.514 (0)
     - +0.098 (0)
     - +0.195 (0)
   * - MIM units on the SR latch and the arming latch
     - +0.195 (0)
     - +0.098 (0)
     - +0.195 (0)

Without the units, each run had one cycle in which bs changed 36.6 to 36.9 ns after the clk fall,
and rows dc_corners and agreement missed at xin = -0.5 and 0. With the SR latch mended, xin = -0.5
still missed both rows (agreement 1.32 %FS) with no bit change. Its deck, run again with the
phases and clkgen's nodes saved, had three cycles without a phi2 (117, 141 and 157), each after
armed fell by itself about 23 ns after phi1 fell. With both latches mended the three runs meet
every modulator row, agreement within 0.049 %FS.

Copies of the composed decks at ss_cold were also run with ngspice outside signoff, the transient
alone, and measured with measure/modulator.py. phase_errors is given where the copy saved the
phases.

.. list-table:: Screen at ss_cold, chopped unless stated, transient alone
   :header-rows: 1

   * - Deck
     - Latches mended
     - Error, %FS
     - bit_changes
     - phase_errors
   * - xin = 0, 10 ns steps, sparse solver
     - SR
     - +0.098
     - 0
     - not saved
   * - xin = -0.5, 10 ns steps, sparse solver
     - SR
     - -0.146
     - 0
     - 1
   * - xin = -0.5, 10 ns steps, sparse solver
     - SR and arming
     - +0.098
     - 0
     - 0
   * - xin = 0, unchopped
     - SR
     - +0.098
     - 0
     - not saved
   * - xin = -0.5, ideal supply, no pin capacitance, 30 fF on bs
     - SR
     - +0.195
     - 0
     - not saved
   * - xin = +0.5, method = gear
     - SR
     - +3.662
     - 4
     - 0

The 10 ns copy at xin = -0.5 lost a phi2 and still read within 1 %FS, so only the count shows
such a cycle. In the gear copy the four counted cycles are decisions that came 1,962 to 1,963 ns
after the clk rise, after the bit was taken, with y2 3.5 to 4.3 mV below VCM. The StrongARM did not
regenerate until phi1 fell, where comparator_decision resolves 10 uV in 31 ns with trap at
reltol = 1e-7. The project's decks run trap, where no such decision was seen, so the StrongARM was
left as it is and gear stays out of the decks. The cause of the hang under gear was not studied.

The first clean-clone CI run with both counts, on 2026-12-27 with the units on the SR latch and the
arming latch, failed row phase_count at ff_cold and xin = -0.5 (2 cycles) and met its other 38 items
and its 4 faults. It ran beside other simulations for most of its 54 min 32 s, so its times are not
kept. The deck of that run, repeated with clkgen's nodes saved, showed the closed masters of the
rst_n and chop flip-flops falling together within one time step about 20 ns after the clk fall of
cycle 22. The open slaves passed it on, run fell, and halt held the loop until the next clk rise
reloaded the masters, so cycle 22 lost its phi2 and cycle 23 had no phase. With a MIM unit on the
master and the slave of each of the five flip-flops, the same run reads +0.098 %FS (it read
+0.049 %FS with the event, which fell in the settling cycles) and counts 0 in both, and so do
ss_cold at xin = -0.5 and 0 and test_exit at tt (``signoff sim`` of each, transient figures).

A second clean-clone CI run with the units on every latch above, on 2026-12-27, ended in SIGNOFF
PASS for signoff/int1.toml and signoff/pamsd.toml (39 of 39 spec items in 2936 s, 4 of 4 faults in
252 s) in 55 min 4 s on 8 cores, with both counts at 0 in every modulator and test-exit run. Its
run folders total 21646 s, 360.8 CPU minutes, of which the 15 modulator runs take 15736 s (916 to
1239 s each). Nothing else ran beside it. That is 1.7 times the 215.8 CPU minutes of the last
recorded run, made on another machine; this one's cores read 2.1 GHz with about 5 % steal time,
and the two machines were not compared on one deck. On this machine the units add 1.4 and 2.8 %
of time points to the ss_cold transient at xin = -0.5 and 0 (63,339 and 63,085 points without
any unit, 64,217 and 64,822 with all of them).
