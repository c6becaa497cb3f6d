Clock generator, comparator and DAC select
==========================================

These three cells turn the bench clock into the integrator phases, make the one-bit decision on y2
and select the reference for each sampling capacitor in phi2. All three are static CMOS on
nfet_01v8 and pfet_01v8 and draw no bias current, so their power is switching charge and leakage.

Clock generator
---------------

clkgen makes two non-overlapping phases from clk. phi1 follows clk high and phi2 follows clk low.
The early phases phi1e and phi2e rise with phi1 and phi2 and fall about 10 ns before them, and phi1b
and phi2b are the complements for the transmission gates.

- clk is buffered into ck and ckb. Two master-slave flip-flops sample rst_n and test at the clk
  fall, giving run and the resampled test (tm, and its complement tmb).
- halt = NAND(run, tmb) is the integrator reset (rst, with rstb its complement), and enable is its
  complement. While halt is high every phase is held low.
- The phase requests gate1 = NAND(ck, enable) and gate2 = NAND(ckb, armed) drive a cross-coupled NOR
  pair. Its outputs early1 and early2 are buffered into phi1e and phi2e.
- phi1 = OR(early1, lag1), where lag1 is early1 with only its fall delayed. phi1 therefore rises
  with phi1e and falls about 10 ns after it. hold1 is phi1 with its fall delayed by about 20 ns, and
  holds off early2 until then. phi2 is built the same way.
- Each delay is two stages. The first pulls up through an always-on long PMOS (L = 5 um for the
  10 ns lag, L = 8.5 um for the 20 ns hold-off) and pulls down at full speed, so its input sees
  minimum gates. The second is a long-channel inverter whose gate is the ramp capacitance and whose
  weak PMOS limits the crowbar current while the ramp passes.

The clkgen is 134 transistors, most of them minimum size. The phi1 and phi1b drivers are
0.65/1.3 um for 60 fF, and the other phase drivers are 0.42/0.84 um for 40 fF.

.. list-table:: clkgen ports
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 256 kHz bench clock
   * - rst_n
     - in
     - sampled at the clk fall, and clears both flip-flops at once while low
   * - test
     - in
     - sampled at the clk fall
   * - chop
     - in
     - chopped mode while high, sampled at the clk fall
   * - phi1, phi1b
     - out
     - sampling phase while clk is high, and its complement (60 fF each)
   * - phi1e
     - out
     - phi1 with its fall about 10 ns early (40 fF)
   * - phi2, phi2b
     - out
     - transfer phase while clk is low, and its complement (40 fF each)
   * - phi2e
     - out
     - phi2 with its fall about 10 ns early (40 fF)
   * - rst, rstb
     - out
     - high while the sampled rst_n is low or the sampled test is high (40 fF each)
   * - tm, tmb
     - out
     - sampled test and its complement (20 fF each)
   * - ch, chb
     - out
     - OTA1 chopper state and its complement, low and high in state 0 (30 fF each)

Reset and test mode
~~~~~~~~~~~~~~~~~~~

When rst_n rises between two clk edges, the next clk fall sets run and rst falls a few ns later.
The following clk rise starts phi1 of the first cycle. The phi2 arming latch makes sure of that
order. armed is set by the first early1 after the enable and cleared by halt, and gate2 needs it.
The enable rises just after a clk fall, when a phi2 would otherwise open before any phi1 has
sampled. The first phi1 starts about 1 ns after its clk rise, because no phi2 has to end first. In
later cycles phi1 starts about 30 ns after the clk rise.

A rise of test is taken at the clk fall that ends the running phi1, so that phi1 keeps its full
width and no phi2 follows. A fall of test is taken at a clk fall too, and phi1 starts at the next
clk rise. Only rst_n low acts at once, and it can cut a running phase short.

Note that tm is cleared while rst_n is low, so test mode needs rst_n high. A bench that holds rst_n
high from the start leaves both flip-flops to the operating point until the first clk fall, so every
testbench should start with rst_n low for at least two cycles.

The flip-flops are clocked through a slow inverter (series L = 4 um and L = 2 um devices) and
sample about 3 ns after the phase requests have seen the clk fall. Without it the enable can rise
while ck is still high at gate1. The first version clocked the flip-flops from ck directly, and in a
transient with steps of about 1 ns early1 glitched at the enabling clk fall. armed was set, and a
full phi2 opened before the first phi1.

Results
~~~~~~~

Bench clkgen_timing drives clk through 50 Ohm with 5 ns edges and loads each output as listed above.
rst_n rises at 2.25 cycles, test is high from 9.25 to 12.25 cycles, and rst_n falls again at
14.1 cycles, inside a phi1. A second transient repeats the first 3.5 cycles with every node
starting at 0 V (uic), as after an operating point that failed. Times are at vdd/2 and edges are
10 to 90 %. All figures are from the schematic.

.. list-table:: clkgen_timing, schematic
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - phi1 fall to phi2 rise (ns)
     - 19.4
     - 26.3
     - 26.1
     - 14.5
   * - phi2 fall to phi1 rise (ns)
     - 19.3
     - 26.3
     - 26.2
     - 14.5
   * - phi1e fall before phi1 fall (ns)
     - 10.4
     - 13.9
     - 13.9
     - 8.0
   * - phi2e fall before phi2 fall (ns)
     - 10.5
     - 13.9
     - 13.7
     - 7.9
   * - phi1 rise after phi1e rise (ns)
     - 0.07
     - 0.08
     - 0.08
     - 0.10
   * - slowest phase edge (ns)
     - 0.65
     - 0.81
     - 0.87
     - 0.55
   * - highest phase while rst_n is low (mV)
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - highest phase while test is high (mV)
     - 0.01
     - 0.01
     - 0.01
     - 0.01
   * - lowest rst while held (mV)
     - 1800
     - 1700
     - 1700
     - 1900
   * - lowest tm while test is high (mV)
     - 1800
     - 1700
     - 1700
     - 1900
   * - highest phi2 between rst_n rise and first phi1 (mV)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - first phi1 rise after its clk rise (ns)
     - 0.85
     - 1.29
     - 1.36
     - 0.55
   * - first phi1 rise after test falls, from its clk rise (ns)
     - 0.84
     - 1.29
     - 1.35
     - 0.55
   * - last phi1 width before test mode, minus a normal one (ns)
     - -0.07
     - -0.19
     - 0.00
     - -0.18
   * - rst fall after the clk fall (ns)
     - 4.8
     - 6.8
     - 7.0
     - 3.6
   * - supply current, four running cycles (uA)
     - 0.242
     - 0.225
     - 0.216
     - 0.272
   * - power, loads included (uW)
     - 0.436
     - 0.383
     - 0.366
     - 0.517
   * - zero start, highest phase during reset (mV)
     - 152
     - 103
     - 94
     - 226
   * - zero start, lowest rst after 50 ns (mV)
     - 1800
     - 1700
     - 1700
     - 1900
   * - zero start, first phi1 after its clk rise (ns)
     - 0.85
     - 1.29
     - 1.35
     - 0.55

The zero start lifts the phases to at most 226 mV (ff_cold) in the first 0.1 ns, while the
internal nodes charge, which is below the threshold of the switches they drive. The non-overlap
spreads from 14.5 ns at ff_cold to 26 ns at the slow corners, and the early lead from 8 to 14 ns.

Chopper phase
~~~~~~~~~~~~~

ch and chb set the state of OTA1's chopper (doc/ota1.rst). A third flip-flop, the same cell as the
test flip-flop, samples chop at the clk fall. chop_clear = NAND(enable, chop_sampled) is high while
the loop is halted (rst_n sampled low, test mode and the cycle after it) and while chop is sampled
low, and it forces the state to 0 at once.

The state itself is a toggle flip-flop whose master is open while phi1 is high and whose slave is
open in a window, NOR(phi1, phi2, ck), that is high only in the gap between the fall of phi1 and
the rise of phi2. The two are never open together, and the state changes about 1 to 2 ns after
phi1 falls and 14 to 24 ns before phi2 rises. In that gap int1 holds with Cs1 off vg1 and int2 has
taken its sample of y1, so OTA1 can change its pair halves while nothing samples its output, and
each transfer runs in the state that the next phi1 holds. At the rise of phi1 the chopper met the
kick of Cs2 onto y1 and moved the charge on Cf1 by up to 6 mV a cycle (doc/notes.rst). Since every
phase is held in reset and test mode, the master keeps 0 there, so the first phi1 after a release
runs in state 0 and the first toggle comes in the gap after it. The storage node of each latch
carries a 2 x 2 um MIM unit (doc/notes.rst). ch = BUF(NOR(state_b, chb)) and
chb = BUF(NOR(state, ch)), so each output rises only after the other has fallen.

clkgen_timing drives chop high through 50 Ohm from the start and low from 50.25 cycles. rst_n
rises again at 16.25 cycles after the asynchronous clear, and the run lasts 54 cycles. An edge of ch
is a crossing of vdd/2. The window of the test-mode figures opens 50 ns after the clk fall that
takes test (9.5 cycles), once the clear has brought ch down from the state 1 in which test mode
finds it, and closes at the end of the reset cycle after test (13.5 cycles).

Five rows of signoff/pamsd.toml hold the chopper phase at every corner. The counts are exact,
because a lost or extra toggle leaves OTA1's offset unchopped for a cycle. The held level is
bounded at 10 % of the lowest supply, the logic low of the bench's edge times.

.. list-table:: Chopper-phase rows (bench clkgen_timing)
   :header-rows: 1
   :widths: 22 48 16

   * - Row
     - Figure
     - Bound
   * - chop_edges_running
     - ch_edges_32, edges of ch from 17.25 to 49.25 cycles, one in the gap after each phi1
     - exactly 32
   * - chop_edges_test
     - ch_edges_test, edges of ch in test mode and the reset cycle after it
     - none
   * - chop_edges_off
     - ch_edges_chop_low, edges of ch from 50.6 cycles, with chop sampled low
     - none
   * - chop_held
     - ch_held_max_mv, highest ch in the first reset, test mode, the cycle after it, the
       asynchronous clear and with chop low
     - at most 170 mV
   * - chop_in_gap
     - ch_gap_margin_ns, the least time from the fall of phi1 to the first edge of ch or chb, or
       from the last edge to the rise of phi2, in the first two toggles
     - at least 0 ns

A held ch of some 20 uV is about 1e-4 of its bound, which signoff takes for a figure printed in the
wrong unit, so the clkgen_timing entry lists ch_held_max_mv under as_printed.

The table is from ``make clkgen-corners``, which runs the bench from crossings/crossings.toml at the
four corners and at ff_hot_lowv (ff, 1.7 V, 70 C, low passives), on the schematic. The five rows
are met at every one of them. The table was made before the arming latch got its MIM units.
``signoff sim signoff/pamsd.toml clkgen_timing --corner tt,ss_cold,ss_hot,ff_cold`` with them meets
the five rows again, with the same edge counts, the gap margin within 0.01 ns and the power within
0.002 uW of the table.

.. list-table:: clkgen_timing, chopper phase, schematic
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot_lowv
   * - edges of ch in 32 running cycles (ch_edges_32)
     - 32
     - 32
     - 32
     - 32
     - 32
   * - edges of ch in test mode and the cycle after it (ch_edges_test)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - edges of ch while chop is low (ch_edges_chop_low)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - highest ch while held (ch_held_max_mv)
     - 0.022
     - 0.023
     - 0.020
     - 0.024
     - 0.051
   * - lowest chb while chop is low (mV)
     - 1800
     - 1700
     - 1700
     - 1900
     - 1700
   * - first ch rise after the first clk rise of a release, both releases (cycles)
     - 0.503
     - 0.504
     - 0.504
     - 0.502
     - 0.503
   * - ch rise after the phi1 fall, first and second release (ns)
     - 1.43, 1.44
     - 2.09, 2.09
     - 2.19, 2.18
     - 1.03, 1.03
     - 1.19, 1.19
   * - chb rise after the phi1 fall (ns)
     - 1.50
     - 2.22
     - 2.36
     - 1.06
     - 1.23
   * - phi2 rise after the ch and chb edges (ns)
     - 18.27, 18.27
     - 24.40, 24.68
     - 24.35, 24.53
     - 13.80, 13.71
     - 18.53, 18.59
   * - least margin in the gap (ch_gap_margin_ns)
     - 1.03
     - 1.55
     - 1.60
     - 0.72
     - 0.85
   * - lower of the two gaps between one output falling and the other rising (ns)
     - 0.40
     - 0.54
     - 0.59
     - 0.31
     - 0.34
   * - supply current, four running cycles (uA)
     - 0.286
     - 0.268
     - 0.255
     - 0.320
     - 0.463
   * - power, loads included (uW)
     - 0.514
     - 0.455
     - 0.434
     - 0.607
     - 0.786

The least margin is the fall of the first output after the fall of phi1, 0.72 ns at ff_cold, while
the rise of phi2 follows the last edge by 13.7 ns or more.

The planted fault tests/faults/clkgen_chop_clear_run.patch takes run, the sampled rst_n, into
chop_clear in place of enable. Test mode then keeps the state in which it finds the chopper. The
bench takes test at 9.5 cycles, after seven toggles, so that state is 1 and ch stays at vdd through
test mode and the cycle after it. Row chop_held catches it at every corner (1800, 1700, 1700 and
1900 mV at tt, ss_hot, ss_cold and ff_cold, ``signoff sim signoff/pamsd.toml clkgen_timing`` on a
patched copy), and the unpatched bench meets the five rows at the same corners. The three edge
counts still hold, because every phase that clocks the toggle is held in test mode, so only the
held level shows this fault. With test taken at 8.5 cycles, after six toggles, the fault found
state 0 and the CI run of 2026-12-26 did not catch it.

The table under Results keeps the runs without the chopper. Against the same bench and corner
without it (tt, run once outside signoff on the earlier clkgen), the chopper phase and its 30 fF
loads raise the power from 0.442 to 0.504 uW, and the third flip-flop on the clear and the
flip-flop clock delays the fall of rst by 0.4 ns (6.13 against 5.72 ns).

Comparator
----------

The comparator is a StrongARM latch on an NMOS pair, followed by an SR latch with a clear. With
strobe = phi1 it evaluates through the whole of phi1 and precharges every internal node to vdd
while phi1 is low. An inp above inn pulls latch_p low, which sets d. Equal minimum inverters on
latch_p and latch_n keep the regenerating nodes symmetrically loaded. The latch is
qb = NOT((set OR q) AND clrb) and q = NOR(reset, qb), so clr high forces qb high and d low whatever
the StrongARM shows, and d stays 0 until a decision after clr falls. The d and db drivers are
0.65/1.3 um for 80 fF.

q and qb each carry a 2 x 2 um MIM unit to vss (about 9 fF). It serves the simulator, not the
silicon. With only its minimum devices on those nodes, the latch stores a few fC, under ngspice's
charge tolerance of 10 fC, and at ss_cold a long time step in the gap after phi1 carried it into
the other state with set and reset inactive (doc/notes.rst). About 15 fC at 1.7 V makes such a step
fail its error test. clkgen's phi2 arming latch and the master and slave of each of its five
flip-flops carry the same units for the same reason.

At 0.6 V the pair is near threshold at ss_cold, so the first part of the evaluation is slow there.
After a decision no branch conducts, and the supply current is leakage.

.. list-table:: comparator ports
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - inp, inn
     - in
     - y2 and VCM
   * - strobe
     - in
     - phi1, evaluates while high
   * - clr
     - in
     - rst, forces d = 0 while high
   * - d, db
     - out
     - 1 when inp is above inn at the strobe, and its complement (80 fF each)

Bench comparator_decision drives both inputs through 1 kOhm with 50 fF at each pin, and strobe
through 50 Ohm with 1 ns edges. inp steps while strobe is low, so that d changes at every
evaluation (+1 mV, -1 mV, +10 uV, -10 uV), and a wrong decision leaves a measure empty, which
voids the run. clr is high through the first evaluation, with inp at +1 mV, and again from a
d = 1 through the next positive evaluation. The decision time runs from strobe to d, both at vdd/2.

.. list-table:: comparator_decision, schematic (``signoff sim signoff/pamsd.toml comparator_decision --corner tt,ss_cold,ss_hot,ff_cold``)
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - decision at +1 mV (ns)
     - 10.7
     - 9.4
     - 25.7
     - 10.9
   * - decision at -1 mV (ns)
     - 11.4
     - 10.3
     - 27.0
     - 11.3
   * - decision at +10 uV (ns)
     - 12.8
     - 11.2
     - 30.2
     - 12.9
   * - decision at -10 uV (ns)
     - 13.2
     - 12.0
     - 31.0
     - 13.1
   * - first decision after clr falls, +1 mV (ns)
     - 10.7
     - 9.4
     - 25.7
     - 10.9
   * - clr rise to d fall (ns)
     - 0.69
     - 1.19
     - 1.24
     - 0.35
   * - highest d while clr is high (mV)
     - 0.03
     - 0.02
     - 0.02
     - 0.04
   * - idle supply current (nA)
     - 0.94
     - 1.14
     - 0.52
     - 1.79
   * - power, d toggling every cycle (uW)
     - 0.102
     - 0.088
     - 0.085
     - 0.131

The slowest decision, 31 ns at ss_cold with 10 uV, is well inside the 1.95 us of phi1. The MIM
units on q and qb (below) add 0.4 to 1.0 ns to each decision and 7 to 9 nW to the power against the
same bench without them.

DAC select
----------

dacsel makes selp = phi2 AND d and seln = phi2 AND NOT d, with their complements, for the reference
switches of Cs1 and Cs2. selpb and selnb come straight from a NAND of 0.84 um devices, and selp and
seln from an inverter after it. d changes only at the rise of phi1, while phi2 is low, so the
selects cannot glitch.

.. list-table:: dacsel ports
   :header-rows: 1
   :widths: 12 10 60

   * - Port
     - Direction
     - Function
   * - phi2
     - in
     - transfer phase
   * - d, db
     - in
     - comparator decision and its complement
   * - selp, selpb
     - out
     - phi2 AND d, and its complement (40 fF each)
   * - seln, selnb
     - out
     - phi2 AND db, and its complement (40 fF each)

Bench dacsel_check drives phi2, d and db through 50 Ohm with 1 ns edges into 40 fF loads and
samples the four outputs in each of the four combinations of phi2 and d. An output more than 10 %
of vdd from its expected rail counts as an error. In the middle of each of its three phi2 phases
(d = 0, 1, 0) the bench also reads which reference the selects choose, VREFP when selp is high and
selpb low and VREFN when seln is high and selnb low, and counts the phases that do not choose
exactly the one that d asks for (select_errors, row dac_select, none allowed at every corner). With
d and db swapped at the inputs of dacsel (the planted fault tests/faults/dacsel_inputs_swapped.patch)
all three phases are counted.

.. list-table:: dacsel_check, schematic
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - outputs at the wrong level
     - 0
     - 0
     - 0
     - 0
   * - phi2 phases with the wrong reference (row dac_select)
     - 0
     - 0
     - 0
     - 0
   * - worst distance from the rail (mV)
     - 0.002
     - 0.002
     - 0.002
     - 0.003
   * - phi2 rise to select rise (ns)
     - 0.77
     - 0.98
     - 0.99
     - 0.62
   * - slowest select edge (ns)
     - 0.72
     - 0.83
     - 0.87
     - 0.64
   * - power, one select a cycle (uW)
     - 0.073
     - 0.065
     - 0.064
     - 0.084

Power
-----

At tt the three cells draw 0.61 uW with their design loads, against 1.1 uW booked for clocks,
switch drivers, comparator and latch.

.. list-table:: Power at tt, 1.8 V, 27 C
   :header-rows: 1
   :widths: 30 30 15

   * - Cell
     - Run
     - uW
   * - clkgen
     - clkgen_timing, tt
     - 0.436
   * - comparator
     - comparator_decision, tt
     - 0.102
   * - dacsel
     - dacsel_check, tt
     - 0.073
   * - total
     -
     - 0.61

Simulation notes
----------------

- The comparator bench runs at reltol = 1e-7 and vntol = 1e-9. At reltol = 1e-5 the solver error
  alone turned 10 uV decisions over (at -10 uV at tt, at +10 uV at ss_cold). At 1e-6 and 1e-7
  every decision was right and the decision times agree within 0.3 ns.
- Bench comparator_levels runs the comparator at the solver settings of the modulator bench (50 ns
  steps, default tolerances) and counts wrong decisions at 100 mV down to 30 uV, both signs. Every
  decision at 30 mV and above was right at every corner, but 10 mV went wrong once at ss_hot and at
  ff_cold, and smaller levels went wrong at every corner. The waveform of a wrong -10 mV decision at
  ff_cold shows the cause. A step of about 5 ns lands inside the regeneration, and the trapezoidal
  update throws the latch to the other side. In the modulator this acts on ties within about 10 mV
  of VCM, as a comparator noise of the solver. A copy of the bench at reltol = 1e-4 got every level
  of 3 mV and above right at every corner (down to 300 uV at tt).
- clkgen_timing and dacsel_check run at reltol = 1e-4. At the default reltol and 10 ns steps the
  phase edges read 2 to 4 ns, against 0.4 to 0.6 ns with 0.05 ns steps, while the non-overlap,
  lead and logic figures hardly move. clkgen_timing was also run once at 50 ns steps and default
  tolerances, as the modulator bench runs, and the reset, test-mode and first-phi1 figures held.

.. list-table:: comparator_levels, schematic, wrong decisions of two
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Level
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 100 mV
     - 0
     - 0
     - 0
     - 0
   * - 30 mV
     - 0
     - 0
     - 0
     - 0
   * - 10 mV
     - 0
     - 1
     - 0
     - 1
   * - 3 mV
     - 2
     - 0
     - 1
     - 2
   * - 1 mV
     - 1
     - 1
     - 0
     - 2
   * - 300 uV
     - 1
     - 1
     - 2
     - 1
   * - 100 uV
     - 0
     - 1
     - 1
     - 1
   * - 30 uV
     - 1
     - 0
     - 1
     - 1

Make targets
------------

``make comparator-corners``, ``make comparator-levels`` and ``make dacsel-corners`` run the
benches with ``signoff sim signoff/pamsd.toml`` at tt, ss_hot, ss_cold and ff_cold
(``CLOCKING_CORNERS`` sets the list). ``make clkgen-corners`` runs clkgen_timing from
crossings/crossings.toml at the same corners and at ff_hot_lowv (``CLKGEN_CORNERS``). Each writes
build/clocking/BENCH.txt and the table BENCH.rst, lists a corner that failed below the table, and
then fails. A corner fails when the run fails or misses a row. They are not part of CI. The tables
above come from these benches, run with ``signoff sim`` at each corner.

Not run
-------

- Mismatch samples. The comparator offset is therefore not known, and the 10 uV decisions hold for
  nominal devices only.
- Extracted netlists. Every figure here is from the schematic with the design loads above.
- The fast and hot crossing at 1.7 V, except for clkgen_timing.
- Kickback into a real y2. The bench drives both comparator inputs through equal 1 kOhm sources,
  while in the modulator inp is the OTA2 output and inn the vcm pin.
