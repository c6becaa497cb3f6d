# pamsd

pamsd is a second-order, single-bit, discrete-time switched-capacitor delta-sigma modulator on
SKY130 for the biopotential channel of a wearable patch chip. It samples at 256 kHz, so OSR 128
gives a 1 kHz band, and it is aimed at 78 dB SNDR on at most 30 uW. The loop is two delaying
integrators with distributed feedback and integrator gains of 0.5 and 0.25, single-ended about
VCM = 0.6 V, with a full scale of plus or minus 0.4 V set by the references VREFP = 1.0 V and
VREFN = 0.2 V. A test mode turns the first OTA into a follower onto an analog pad for a production
tester.

```
            phi1        phi2                         phi1        phi2
 vin ---o/o---+---o/o--- VREFP or VREFN     y1 ---o/o---+---o/o--- VREFP or VREFN
              Cs1 4p                                    Cs2 0.5p, two halves
              +---o/o--- VREFN (phi1e)                  +---o/o--- VREFN and VCM (phi1e)
              +---o/o---+ (phi2e)                       +---o/o---+ (phi2e)
                        |   Cf1 8p, reset                         |   Cf2 2p, reset
                        +---||---+                                +---||---+
                        +-[OTA1]-+--- y1                          +-[OTA2]-+--- y2 --[StrongARM + SR]--- bs
              VREFN ----+                               VREFN ----+
 clk --[clkgen]-- phi1, phi1e, phi2, phi2e, complements, rst, tm     dacsel: phi2 AND bs, phi2 AND NOT bs
 chop --[clkgen]-- ch, chb: OTA1's pair and mirror swapped after every phi1 while the loop runs
 test --[testsw]-- OTA1 follows vin onto aout through 20 kOhm
 In int1, VREFN reaches Cs1 through 20 kOhm, which keeps the virtual ground above -0.2 V at -6 dBFS.
 In reset, and for one cycle after test, each OTA follows VCM with its Cf plate parked on VREFN.
```

## Modes

| Mode | rst_n | test | chop | What runs |
|---|---|---|---|---|
| Chopped conversion, the normal mode | high | low | high | The loop converts vin to bs. OTA1's chopper swaps its pair and mirror in the gap after every phi1, so its offset and flicker noise leave the band. |
| Unchopped conversion | high | low | low | The loop converts with the chopper held in state 0. |
| Test | high | high | either | OTA1 follows vin onto aout through 20 kOhm, every phase is held and the chopper is in state 0. The cycle after test falls resets both integrators to VCM. |
| Reset | low | either | either | Both integrators follow VCM and the chopper is in state 0. |

test and chop are taken at a clk fall. Every row of the specification and of the project is
judged in the chopped mode. The unchopped mode has its own row on the model's SNDR at every corner
(sndr_unchopped), and `make modulator-unchopped` runs it on transistors at tt with xin = 0.

Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, in circuits/. The datasheet is doc/datasheet.rst. The design notes are in doc/: the
loop model and its characterisation in doc/model.rst, the OTAs and their compensation in
doc/ota1.rst, the clock generator, comparator and DAC select in doc/clocking.rst, the runs behind
the review findings in doc/review_runs.rst, the review table in doc/design_review.rst and the
failures met on the way in doc/notes.rst.

The first integrator (int1 with OTA1, the capacitor array, its switches and testsw) and the bias
cell are drawn by a klayout.db script from the kit's own device generators in Magic
(`make layout`, GDS under build/gds/). doc/layout.rst describes the floor plan, and
signoff/int1.toml checks the cells in DRC, LVS and extraction.

![int1 layout](doc/int1_layout.png)

## Results

Every figure below was made by `bash .ci/run` on a clean clone with an empty HOME on 2026-12-27,
which runs `make test` and with it `signoff run signoff/pamsd.toml -j 8`, in the chopped mode, the
normal one. It ended in SIGNOFF PASS for signoff/int1.toml and for signoff/pamsd.toml (39 of 39
spec items, 4 of 4 faults), the last line of `make test`, in 55 min 4 s and 360.8 CPU minutes on
8 cores, over the aims of 30 minutes and 120 CPU minutes (doc/review_runs.rst).
The drawn cells (int1 with OTA1 and its chopper, cap_int1, tgate, nswitch and testsw, and the bias
cell) are simulated as Magic extracts them, with capacitance only, and the other blocks on their
schematics with junction areas and estimated wire loads. The model takes its parameters from block
runs at the same corner, of the same netlists (doc/model.rst). The View column says which form the
row's own block takes. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 70 C, slow passives), ss_cold
(1.7 V, 0 C, slow passives) and ff_cold (1.9 V, 0 C, fast passives).

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| OTA1 open-loop gain, phi2 load | at least 60 dB | 68.6 dB | ss_hot | OTA1 and the int1 leaf cells extracted, int1 top-cell wiring estimated |
| OTA1 unity-gain frequency, phi2 load | at least 1 MHz | 1.20 MHz | ss_hot | OTA1 and the int1 leaf cells extracted, int1 top-cell wiring estimated |
| OTA1 phase margin, charge transfer, worse chopper state | at least 55 deg | 59.7 deg | ff_cold | OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction |
| OTA1 phase margin, hold, worse chopper state | at least 45 deg | 66.1 deg | ff_cold | OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction |
| OTA1 phase margin, test-mode follower, worse chopper state | at least 45 deg | 57.8 deg | ff_cold | OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction |
| OTA1 nulling zero over the highest loop unity-gain frequency | at least 1.2 | 1.52 | ss_cold | OTA1 and the int1 leaf cells extracted, with the int1 top-cell wiring from its extraction |
| OTA2 phase margin, charge transfer | at least 45 deg | 78.7 deg | ff_cold | schematic |
| OTA2 phase margin, hold | at least 45 deg | 86.2 deg | ff_cold | schematic |
| OTA2 nulling zero over the highest loop unity-gain frequency | at least 1.2 | 2.15 | ss_cold | schematic |
| Sinc2 average error at -0.5, 0 and +0.5 FS, tt | within 1 %FS | 0.146 %FS | tt, xin = 0 | int1 extracted |
| Sinc2 average error at -0.5, 0 and +0.5 FS, every corner | within 1 %FS | 0.244 %FS | ss_hot, xin = -0.5 | int1 extracted |
| Sinc2 average error with mismatch, 3 seeded samples | within 1 %FS | 0.195 %FS | ss_cold, xin = 0.5 | int1 extracted |
| Sinc2 average error after a test-mode exit | within 1 %FS | 0.098 %FS | tt, xin = 0.5 | int1 extracted |
| Power, supply, references and bias | at most 30 uW | 21.5 uW | tt, xin = 0 | int1 extracted |
| SNDR at -6 dBFS, 250 Hz, OSR 128 | at least 78 dB | 81.08 dB | ss_cold | model |
| SNDR at -6 dBFS, stretch | at least 81 dB | 81.08 dB | ss_cold | model |
| SNDR at -6 dBFS, unchopped mode | at least 78 dB | 80.77 dB | ff_cold | model |
| Model against transistors, sinc2 average | at most 0.5 %FS | 0.146 %FS | ss_hot, xin = 0.5 | model and int1 extracted |
| Follower 0.3 to 0.7 V settling to 1 mV at 10 pF | at most 20 us | 2.01 us | ff_cold | int1 extracted |
| Follower 0.7 to 0.3 V settling to 1 mV at 10 pF | at most 20 us | 1.64 us | ss_hot | int1 extracted |
| Follower offset sigma, 30 samples, stretch | at most 3 mV | 0.74 mV | tt | int1 extracted |
| Lowest first virtual ground, d = 0 at the -6 dBFS peak | at least -0.2 V | -0.141 V | ff_cold, xin = 0.5 | int1 extracted |
| Lowest first virtual ground after 32 cycles | at least -0.2 V | -0.140 V | ff_cold, xin = 0.5 | int1 extracted |
| Lowest second virtual ground after 32 cycles | at least -0.2 V | -0.071 V | tt, xin = 0.5 | int2 schematic |
| Cycles in which bs changes between the clk fall and the next clk rise | none | 0 | every modulator and test-exit run | int1 extracted |
| Whole cycles without exactly one phi1 and one phi2 | none | 0 | every modulator and test-exit run | int1 extracted |
| DAC select, phi2 phases selecting the wrong reference | none | 0 | every corner | schematic |
| Chopper edges in 32 running cycles | exactly 32 | 32 | every corner | schematic |
| Chopper edges in test mode and the cycle after it, and with chop low | none | 0 | every corner | schematic |
| Chopper edges inside the gap after phi1, least margin | at least 0 ns | 0.72 ns | ff_cold | schematic |
| Chopper held in state 0, highest ch | at most 170 mV | 0.024 mV | tt | schematic |
| Test logic, mismatched readouts in logic_tb | none | 0 | Icarus | RTL |
| Test logic, outputs unknown after reset | none | 0 | Icarus | RTL |
| Test logic, worst setup slack, 5 % derate | at least 0 ns | 1168.6 ns | slow | routed layout |
| Test logic, worst hold slack, 5 % derate | at least 0 ns | 0.119 ns | fast | routed layout |
| Test logic, detailed-router violations | none | 0 |  | routed layout |

The follower rows are specified on the schematic, and they now run on the extracted int1, which
is the stricter case. The schematic of int1 no longer carries wire loads, so a run of it with
`--schematic` reads the virtual grounds lower than the drawn int1 (doc/notes.rst). signoff/int1.toml
gives SIGNOFF PASS: every drawn cell has zero DRC errors in KLayout's and Magic's rules, matches its
schematic in netgen and is extracted, and OTA1's gain is met on the extracted OTA1 at every corner.
Its planted fault, an extra MIM unit in cap_int1, fails LVS as it must. In the CI run the four
planted faults of signoff/pamsd.toml were caught: d and db swapped at the inputs of dacsel fail
dac_select, OTA1's output stage drawn with 4 of its 13 current units fails ota1_pm (37.5 to
40.9 deg against 55 on a patched copy at tt and ff_cold), a test-logic window one cycle short fails
logic_bench, and clkgen's chop_clear taking run in place of enable fails chop_held.

Both modes at a glance:

| Figure | Chopped (normal) | Unchopped | Run |
|---|---|---|---|
| Model SNDR at -6 dBFS, worst corner | 81.08 dB, ss_cold | 80.77 dB, ff_cold | CI run above, rows sndr and sndr_unchopped |
| Sinc2 average error at tt, xin = 0 | +0.146 %FS | +0.146 %FS | CI run above; `make modulator-unchopped` |
| Power at tt, xin = 0 | 21.5 uW | 21.4 uW | the same |
| Sinc2 average error with mismatch, ss_cold, xin = 0.5, six samples | +0.098 to +0.195 %FS | -0.195 to +0.098 %FS | `make modulator-mismatch`, before clkgen's flip-flops got their MIM units |

Chopped sample 5 read -1.904 %FS before the comparator's SR latch got its MIM units, because the
latch changed state by itself in the solver after the bit was taken. It now reads +0.195 %FS
(doc/notes.rst). A long record of 4,360 cycles at each
corner (`make long-records`, before the chopper) agrees with the model within 0.16 %FS in every
32-cycle sinc3 average (doc/review_runs.rst).

signoff/pending is empty: every row is met, the stretch SNDR included.

## Running it

The tools come with the EDA image of this machine kind (ngspice, Magic, Netgen, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, signoff, and Python 3 with NumPy and the
klayout module). scripts/setup.sh adds make, patch, pytest and Matplotlib.
These two commands do all the set-up on a fresh machine and then run the main job, the modulator
at tt from reset with xin = 0.25 (override with `XIN=`), printing its sinc2 average (`estimate`),
its error and its power:

    bash scripts/setup.sh && make demo
    bash scripts/setup.sh && make test

The second runs the pytest tests of the measurement code and then `signoff run` on each
configuration in signoff/, prints the run time of each bench (scripts/bench_times.py) and prints
signoff/pending. CI (`.ci/run`) runs the same.

`signoff` is a tool the project needs. It judges what the project builds, and its last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. `make test` ends with SIGNOFF PASS for signoff/int1.toml and for signoff/pamsd.toml.
Stretch rows gate nothing.

Longer runs outside CI are make targets, whose results are recorded in doc/: `make ota-corners`,
`ota-crossings`, `ota-follower-op`, `ota-noise`, `bias-op`, `clkgen-corners`,
`comparator-corners`, `comparator-levels`, `dacsel-corners`, `switch-ron`, `int1-transfer`,
`modulator-mismatch`, `modulator-unchopped`, `noise-budget` and `long-records`, with `test-exit`, `overrange`, `block-crossings` and `modulator-crossings`
for the review findings, `layout-png` for the picture above, `datasheet-plots` for the plots of
the datasheet from the last sign-off run, and `logic` and `flow` for the test logic's testbenches
and its OpenROAD run. The crossing targets also run at
corners outside the specification's set, which crossings/crossings.toml adds to the sign-off
configuration; CI does not run that file.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: the leaf cells, and int1.sp, int2.sp and pamsd.sp above them |
| benches/ | ngspice decks and the scripts of the command benches; benches/char/ characterises the blocks for the model, benches/logic/ holds the Icarus testbenches of the test logic |
| measure/ | the measurement code of the benches, the characterisation and the model runs |
| model/ | the real-number loop model and its testbench |
| rtl/ | the test logic pamsd_test |
| flow/ | the OpenROAD-flow-scripts set-up of pamsd_test and its bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| scripts/ | set-up, the generator of the capacitor arrays, the table of the int1 transfer runs, the datasheet plots and the bench run times |
| crossings/ | a configuration that adds the crossing corners, for make targets outside CI |
| mk/ | make targets for the layout and for the runs outside CI |
| layout/ | the klayout.db script that draws int1, its leaf cells and the bias cell |
| doc/ | the datasheet, design notes, review records, the layout picture and the plots |

The leaf cells are bias, ota1, ota2, tgate, cap_int1, cap_int2, clkgen, comparator, dacsel and
testsw, and one more, nswitch. The right-plate switches of the sampling capacitors and the plate
and park switches of Cf1 and Cf2 all sit at VREFN or near it and are NMOS only, and no other cell
covers such a switch.
circuits/cap_int1.sp and circuits/cap_int2.sp are generated by scripts/gen_caps.py.
