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
 test --[testsw]-- OTA1 follows vin onto aout through 20 kOhm
 In int1, VREFN reaches Cs1 through 20 kOhm, which keeps the virtual ground above -0.2 V at -6 dBFS.
 In reset, and for one cycle after test, each OTA follows VCM with its Cf plate parked on VREFN.
```

Every block is a hand-written SPICE subcircuit on nfet_01v8, pfet_01v8, cap_mim_m3_1 and
res_high_po, in circuits/. The design notes are in doc/: the OTAs and their compensation in
doc/ota1.rst, the clock generator, comparator and DAC select in doc/clocking.rst, the runs behind
the review findings in doc/review_runs.rst, the review table in doc/design_review.rst and the
failures met on the way in doc/notes.rst.

The first integrator (int1 with OTA1, the capacitor array, its switches and testsw) and the bias
cell are drawn by a klayout.db script from the kit's own device generators in Magic
(`make layout`, GDS under build/gds/). doc/layout.rst describes the floor plan, and
signoff/int1.toml checks the cells in DRC, LVS and extraction.

![int1 layout](doc/int1_layout.png)

## Results

Every figure below was made by `signoff run signoff/pamsd.toml` in `bash .ci/run` on a clean clone,
which took 22 minutes on 8 cores. The drawn cells (int1 with OTA1, cap_int1, tgate, nswitch and
testsw, and the bias cell) are simulated as Magic extracts them, with capacitance only, and the
other blocks on their schematics with junction areas and estimated wire loads. The View column
says which form the row's own block takes. Corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 70 C, slow
passives), ss_cold (1.7 V, 0 C, slow passives) and ff_cold (1.9 V, 0 C, fast passives).

| Row | Limit | Worst | Where | View |
|---|---|---|---|---|
| OTA1 open-loop gain, phi2 load, output 0.3 to 1.3 V | at least 60 dB | 68.6 dB | ss_hot | OTA1 extracted |
| OTA1 unity-gain frequency, phi2 load | at least 1 MHz | 1.22 MHz | ss_hot | OTA1 extracted |
| OTA1 phase margin, charge transfer | at least 55 deg | 60.8 deg | ff_cold | OTA1 extracted |
| OTA1 phase margin, hold | at least 45 deg | 67.5 deg | ff_cold | OTA1 extracted |
| OTA1 phase margin, test-mode follower | at least 45 deg | 59.1 deg | ff_cold | OTA1 extracted |
| OTA1 nulling zero over the highest loop UGF | at least 1.2 | 1.49 | ss_cold | OTA1 extracted |
| OTA2 phase margin, charge transfer | at least 45 deg | 78.7 deg | ff_cold | schematic |
| OTA2 phase margin, hold | at least 45 deg | 86.2 deg | ff_cold | schematic |
| OTA2 nulling zero over the highest loop UGF | at least 1.2 | 2.15 | ss_cold | schematic |
| Sinc2 average error at -0.5, 0, +0.5 FS, tt | within 1 %FS | 0.098 %FS | tt, xin = -0.5 | int1 extracted |
| Sinc2 average error at -0.5, 0, +0.5 FS, every corner | within 1 %FS | 0.195 %FS | ss_hot, xin = -0.5 | int1 extracted |
| Sinc2 average error with mismatch, 3 seeded samples | within 1 %FS | -0.342 %FS | ss_cold, xin = 0.5 | int1 extracted |
| Sinc2 average error after a test-mode exit, tt | within 1 %FS | 0.049 %FS | tt, xin = 0.5 | int1 extracted |
| Power, supply and references | at most 30 uW | 21.4 uW | tt, xin = 0 | int1 extracted |
| Follower 0.3 to 0.7 V settling to 1 mV at 10 pF | at most 20 us | 1.99 us | ff_cold | int1 extracted |
| Follower 0.7 to 0.3 V settling to 1 mV at 10 pF | at most 20 us | 1.64 us | ss_hot | int1 extracted |
| Follower offset sigma, 30 samples (stretch) | at most 3 mV | 0.64 mV | tt | int1 extracted |
| First integrator's lowest virtual ground, d = 0 at the -6 dBFS peak | at least -0.2 V | -0.145 V | ff_cold | int1 extracted |
| Lowest first virtual ground after 32 cycles, whole modulator | at least -0.2 V | -0.144 V | ff_cold, xin = 0.5 | int1 extracted |
| Lowest second virtual ground after 32 cycles, whole modulator | at least -0.2 V | -0.086 V | ss_cold, xin = 0.5 | int2 schematic |
| SNDR at -6 dBFS, model | at least 78 dB | not built | | model |
| Model against transistors | at most 0.5 %FS | not built | | model |
| Test logic bench, reset test and flow | | not built | | |

The follower rows are specified on the schematic, and they now run on the extracted int1, which
is the stricter case. The schematic of int1 no longer carries wire loads, so a run of it with
`--schematic` reads the virtual grounds lower than the drawn int1 (doc/notes.rst). signoff/int1.toml
gives SIGNOFF PASS: every drawn cell has zero DRC errors in KLayout's and Magic's rules, matches its
schematic in netgen and is extracted, and OTA1's gain is met on the extracted OTA1 at every corner.
Its planted fault, an extra MIM unit in cap_int1, fails LVS as it must.

The rows not yet built, and anything else still open, are listed with their reasons in
signoff/pending, which CI prints.

## Running it

The tools come with the EDA image of this machine kind (ngspice, Magic, Netgen, signoff, and
Python 3 with NumPy and the klayout module).
These two commands do all the set-up on a fresh machine and then run the main job, the modulator
at tt from reset with xin = 0.25 (override with `XIN=`), printing its sinc2 average (`estimate`),
its error and its power:

    bash scripts/setup.sh && make demo
    bash scripts/setup.sh && make test

The second runs the pytest tests of the measurement code and then `signoff run` on each
configuration in signoff/, and prints signoff/pending. CI (`.ci/run`) runs the same.

`signoff` is a tool the project needs. It judges what the project builds, and its last line is the
verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list. `make test` ends with SIGNOFF PASS for signoff/int1.toml and SIGNOFF OPEN for
signoff/pamsd.toml, whose open rows are the model's and the test logic's.

Longer runs outside CI are make targets, whose results are recorded in doc/: `make ota-corners`,
`ota-crossings`, `ota-follower-op`, `ota-noise`, `bias-op`, `clkgen-corners`,
`comparator-corners`, `comparator-levels`, `dacsel-corners`, `switch-ron`, `int1-transfer` and
`modulator-mismatch`, with `test-exit`, `overrange`, `block-crossings` and `modulator-crossings`
for the review findings, and `layout-png` for the picture above. The crossing targets also run at
corners outside the specification's set, which crossings/crossings.toml adds to the sign-off
configuration; CI does not run that file.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: the leaf cells, and int1.sp, int2.sp and pamsd.sp above them |
| benches/ | ngspice decks, and the post scripts that compute figures from what they write |
| measure/ | the measurement code of the post scripts |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| scripts/ | set-up, the generator of the capacitor arrays, and the table of the int1 transfer runs |
| crossings/ | a configuration that adds the crossing corners, for make targets outside CI |
| mk/ | make targets for the layout and for the runs outside CI |
| layout/ | the klayout.db script that draws int1, its leaf cells and the bias cell |
| doc/ | design notes, review records and the layout picture |

The leaf cells are bias, ota1, ota2, tgate, cap_int1, cap_int2, clkgen, comparator, dacsel and
testsw, and one more, nswitch. The right-plate switches of the sampling capacitors and the plate
and park switches of Cf1 and Cf2 all sit at VREFN or near it and are NMOS only, and no other cell
covers such a switch.
circuits/cap_int1.sp and circuits/cap_int2.sp are generated by scripts/gen_caps.py.
