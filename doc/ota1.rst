OTA1, OTA2 and bias
===================

Design
------

Both integrator OTAs are two-stage Miller OTAs with a PMOS input pair. The pair's n-well is tied to
its common source, the tail is a PMOS current source with no cascode, mirrored from vbp, the first
stage has an NMOS mirror load, and the second stage is an NMOS common-source device with a PMOS
current-source load from vbp. The Miller network is one cap_mim_m3_1 (Cc) in series with one
res_high_po (Rz). Every current comes from the bench's IBIAS through the bias cell, so no block
biases itself and there is no start-up circuit.

The bias cell takes IBIAS (0.5 uA into the ibias pin) in a self-biased low-voltage cascode, mirrors
twice that into a PMOS diode of two bias units, and hands out vbp. One bias unit is a
pfet_01v8 of W/L = 8/4 carrying 0.5 uA. The OTAs mirror vbp in whole units.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - bias
     - vdd vss ibias vbp
   * - ota1
     - vdd vss vbp inp inn out ch chb
   * - ota2
     - vdd vss vbp inp inn out

.. list-table:: OTA1 sizes (W/L in um)
   :header-rows: 1

   * - Device
     - Size
     - Current
     - Reason
   * - tail
     - 4 units of 8/4
     - 2 uA
     - saturates near 0.12 V, which the follower needs at ss_cold
   * - input pair
     - 10 x 40/0.5 a side
     - 1 uA a side
     - short for a low Vsg, wide for flicker noise
   * - mirror load
     - 2 x 3/20 a side
     - 1 uA a side
     - long and in strong inversion for flicker noise
   * - output NMOS
     - 8 x 1/4
     - 6.5 uA
     - W/L 6.5 times the load for 6.5 times the current
   * - output PMOS
     - 13 units of 8/4
     - 6.5 uA
     - output stage budget
   * - Rz
     - res_high_po 1/144
     - 
     - 47.2 kOhm at tt
   * - Cc
     - cap_mim_m3_1 29 x 29
     - 
     - 1.70 pF at tt
   * - input chopper
     - 4 nswitch (nfet 1/0.15)
     - 
     - 1.1 kOhm at 0.2 V and 6.7 kOhm at 0.7 V at ss_cold
   * - output chopper
     - 4 x 2 nswitch in parallel
     - 
     - 6 kOhm at 0.75 V at ss_cold, pole with the mirror's gates above 15 MHz

OTA2 uses the same topology at 0.5 uA in the tail and 1 uA in the output stage (1.5 uA in all). Its
pair is 2 x 30/0.5 a side, its mirror 1/8, its output 4 x 1/8, and its Miller network is Cc = 0.81
pF (20 x 20) and Rz = 150 kOhm (res_high_po 0.35/150). Its noise is shaped by the first integrator,
so it keeps a short mirror.

The output NMOS follows the rule of "AOP assembly: connecting first stage to the second" in
Analog IC Design: Miller Operational Transconductance Amplifier and Miller Operational Amplifier
(P. Nouet). Its W/L is the load's W/L times the ratio of their currents, which gives the lecture's
factor of 2 when the output carries twice the load current and 6.5 here. The lengths of load and
output differ in OTA1 (20 um and 4 um), so the match is close rather than exact. The input offset
that remains is 0.2 to 0.6 mV (vg_phi2_v less VREFN, ota1_loop, all four corners).

The pair, the mirror and the bias unit row each end in two dummies, which circuits/ota1.sp lists
with every terminal on cs, vss and vdd respectively, so they carry no current.

Chopper
-------

OTA1 is chopped at fs/2, so that the offset and flicker noise of its pair and mirror move to
128 kHz and out of the band. The chopper has three sets of NMOS switches.

- The input chopper puts inn on the gates of pair half a (the xpn devices) and inp on half b in
  state 0, and swaps them in state 1. The gates sit at VREFN in conversion and follow vin up to
  0.7 V in test mode, where the chopper rests in state 0, so a single nswitch does for each.
- The drain of each pair half stays with its own mirror device, a with xld and b with xlo. The
  output chopper takes branch a to the mirror's gates (d1) and branch b to the first-stage output
  (d2) in state 0, and the other way round in state 1. The half whose gate sees inn therefore
  always drives d1, and the polarity of the OTA never changes.
- Both branch nodes sit near 0.7 V, where a 1/0.15 NMOS reaches 12 kOhm at ss_cold (bench
  switch_ron style sweep of a single device). Two in parallel keep the pole with the 1.4 pF of the
  mirror's gates near 19 MHz. No switch carries DC current, so their resistance moves no
  operating point.

.. list-table:: Chopper states
   :header-rows: 1

   * - State
     - ch, chb
     - Gates of half a, half b
     - Branch a, branch b to
   * - 0
     - low, high
     - inn, inp
     - d1, d2
   * - 1
     - high, low
     - inp, inn
     - d2, d1

ch and chb come from clkgen (doc/clocking.rst). The state changes in the gap between the fall of
phi1 and the rise of phi2, so each transfer runs in the state that the next phi1 holds. It holds in
reset, in test mode and in the cycle after it, and while chop is low.

The benches ota1_ac and ota1_loop run both states and print each figure with a suffix _state0 or
_state1, and the worse of the two under the row's own name. The characterisation decks
(benches/char/) and the operating-point and noise benches hold the chopper in state 0. On the
schematic both states are the same circuit with the halves renamed and give the same figures. The
extracted layout differs between them by up to 0.4 degrees and 0.7 % in the unity-gain frequency.

.. list-table:: OTA1 rows in both chopper states, OTA1 extracted (``signoff sim signoff/pamsd.toml ota1_ac ota1_loop --corner tt,ss_hot,ss_cold,ff_cold -j 2``), state 0 / state 1
   :header-rows: 1

   * - Corner
     - gain_db
     - ugf_mhz
     - pm_deg
     - pm_hold_deg
     - pm_follower_deg
     - zero_ratio
   * - tt
     - 76.8 / 76.8
     - 1.356 / 1.349
     - 63.9 / 63.6
     - 71.3 / 71.0
     - 63.6 / 63.3
     - 1.91 / 1.92
   * - ss_hot
     - 68.6 / 68.6
     - 1.209 / 1.202
     - 66.3 / 66.0
     - 75.0 / 74.7
     - 67.7 / 67.3
     - 1.60 / 1.61
   * - ss_cold
     - 78.5 / 78.5
     - 1.272 / 1.265
     - 72.4 / 72.0
     - 77.2 / 76.8
     - 70.2 / 69.8
     - 1.51 / 1.52
   * - ff_cold
     - 79.0 / 79.0
     - 1.486 / 1.478
     - 59.9 / 59.6
     - 66.4 / 66.1
     - 58.1 / 57.8
     - 2.45 / 2.47
   * - limit
     - 60
     - 1
     - 55
     - 45
     - 45
     - 1.2

Every row holds in both states at every corner, state 1 being the worse by a little everywhere.
Against the unchopped OTA1 extracted in the same benches (Results, below) the phi2 margin at
ff_cold falls from 62.3 to 59.6 degrees and the follower margin from 59.9 to 57.8 degrees. The
loaded second pole moves from 1.13 to 1.01 MHz there, since the switches' resistance and the
branch drains' wiring lie in the mirror path. The zero ratio rises a little (1.51 against 1.48 at
ss_cold), and the open-loop unity-gain frequency at ss_hot falls from 1.24 to 1.20 MHz. Cc, Rz and
the switch sizes are unchanged, because every row keeps at least 4.6 degrees and 0.3 in the ratio.
The crossing with slow transistors, hot, and low passives had 58.4 degrees in phi2 unchopped, and
was not run again with the chopper.

With the output chopper on the wrong phase (ch and chb swapped on its eight switches in the
netlist, and the two branch drains swapped along the output row in the layout), the half whose gate
sees inn drives d2 in both states, and OTA1 is inverted. On a patched copy at tt, y1 latched at 0.04 V in ota1_loop, which stopped without a
crossover, and ota1_ac found no unity-gain frequency. Such a fault is caught only by a run that
gives no figure, so the chopper's planted fault is in clkgen instead (doc/clocking.rst).

The chop pin selects the mode of the whole modulator, and the modulator bench takes it from a row's
``at`` or from ``--at chop=0`` (printed as chop). ``make modulator-unchopped`` runs the bench at tt
and xin = 0 with chop low, through ``signoff sim signoff/pamsd.toml modulator --corner tt --at xin=0
--at chop=0 --samples 0 --out build/runs/modulator-unchopped``. The chopped lines below are rows
dc_typical, agreement and power of the CI run of 2026-12-27, with the chopper toggled in the gap
after phi1, and the unchopped line is ``make modulator-unchopped`` on the same netlists. int1 and
the bias cell are extracted and the other blocks are schematics, as in CI.

.. list-table:: Modulator at tt in both modes (bench modulator)
   :header-rows: 1

   * - chop
     - xin
     - error_pct, %FS
     - delta_pct (model), %FS
     - power_uw
   * - 0
     - 0
     - +0.146
     - 0.049
     - 21.439
   * - 1
     - -0.5
     - +0.098
     - 0.049
     - 21.456
   * - 1
     - 0
     - +0.146
     - 0.000
     - 21.513
   * - 1
     - +0.5
     - +0.146
     - 0.098
     - 21.417

Both modes meet every row at this point. With the chopper toggled at the rise of phi1, the chopped
mode read -0.391, -0.586 and -0.293 %FS and missed row agreement at xin = -0.5 and 0
(doc/notes.rst). The chopper costs about 0.07 uW at xin = 0.

Flicker noise
-------------

A first cut with a short mirror (2 x 1/4 a side) and a 300 um pair gave 19.6 uV rms of input noise
from 3.9 Hz to 1 kHz, 19.5 uV of it flicker (ota_noise at tt). A breakdown by device from the same
deck in plain ngspice put 13 uV on each side of the NMOS mirror and 2.5 uV on each half of the pair.
Input-referred flicker noise of the load scales with 1/L squared in strong inversion, so we moved
the mirror to L = 20 um (the longest length of the model) and widened the pair to 400 um. The longer
mirror puts its own pole close to the loop crossover, which costs phase margin and is paid for in Rz
below.

A degenerated short mirror (100 kOhm under each load device) was also tried. It gave a similar noise
with a better margin, but its 0.1 V drop leaves the pair no drain voltage at ss_hot, where the
pair's Vsg is lowest, and the open-loop unity-gain frequency fell to 1.06 MHz there (ota1_ac at
ss_hot). It was dropped.

.. list-table:: OTA1 input noise from 3.9 Hz to 1 kHz, extracted (bench ota_noise)
   :header-rows: 1

   * - Corner
     - Total, uV rms
     - White, nV/rtHz
     - Flicker, uV rms
   * - tt
     - 5.32
     - 53.2
     - 5.04
   * - ss_hot
     - 5.16
     - 58.6
     - 4.81
   * - ss_cold
     - 5.55
     - 51.2
     - 5.31
   * - ff_cold
     - 5.52
     - 50.5
     - 5.29

These come from the extracted OTA1, with the configuration given under Results. ``make ota-noise``
prints the schematic's, which were within 0.02 uV rms of these with the first Miller network.
Flicker is the in-band total less the white density at 300 kHz over the band. It is at the 5 uV
flicker budget at tt and 6% over it at the cold corners. A 500 um pair brings tt, ss_cold and
ff_cold to 5.0 uV or less (ota_noise), but took 2 degrees of phase margin at ff_cold (ota1_loop), so
we kept 400 um. The noise is an estimate from .noise, since ngspice has no periodic noise analysis.

Layout
------

layout/ota1.py draws OTA1 as one cell of 189.2 x 63.2 um, a chopper column of 32.6 um at the left
and the core of 156.6 um beside it. Every device is its own cell from the kit's generator, and the
devices of a row share their guard rings. The core, from the bottom up:

- The vss strap, over the lower ring sides of the mirror row and of the output devices.
- The mirror row, in the order dummy, xld0, xlo0, xlo1, xld1, dummy, so that both sides share one
  centroid. The eight output devices sit at its right in two rows of four.
- Rz, straight along the whole cell, with its ring 0.4 um clear of the mirror's.
- The input pair, 22 devices in one row, a dummy at each end and ABBA between them, so that xpn and
  xpp have their centroid at the row centre. Cc stands at the right of the same band.
- The 19 bias units under the vdd strap. The tail units are the 4th, 8th, 12th and 16th, which puts
  their centroid at the row centre, and a dummy ends the row on each side.

The mirror's drains leave on two buses of their own, drain_a above the d2 bus and drain_b below it,
and the pair's drain buses and both gate buses run left into the column at their own heights.

The chopper column holds two rows of nswitch cells, each cell between two nodes that it shares with
its neighbours:

- The output row, eight cells over d1, drain_a, d2, drain_b, d1, drain_a, d2, drain_b, d1, is
  flipped so that its supply strap lies on top and every node drops straight to its mirror bus.
  Two met1 risers at the column's right edge take drain_a and drain_b up to the pair's drain buses.
- The input row, four cells over gate_a, inn, gate_b, inp, gate_a. The two switches of each input
  are mirror images about the input's own node, so their charge injection matches. gate_b reaches
  the pair's lower gate bus on met4.
- ch and chb run on met3 above the output row and below the input row, and join on two met3
  risers that cross no other line. Both leave on met2 at the lower edge.

Every source is tied to its guard ring in li. The pair's ring and n-well are cs, the bias units'
are vdd, and the two wells are 1.5 um apart. The core's wiring runs on met1 and met2 only. met3
and met4 are used by Cc's plates, the stack that takes mz from the top plate down to met2 below it,
and the chopper column, so the level above can run met3 across the rest of the core.

.. list-table:: OTA1 ports
   :header-rows: 1

   * - Port
     - Metal
     - Edge
   * - inp, inn, vbp
     - met2
     - left
   * - ch, chb
     - met2
     - bottom, at the left end
   * - out
     - met2
     - right
   * - vdd
     - met1
     - top, full width
   * - vss
     - met1
     - bottom, full width

The cell has zero DRC errors in the kit's KLayout deck and in Magic, and LVS matches its 69
devices (25 after netgen merges the parallel ones) and 8 ports (drc, lvs and pex checks of
``signoff run signoff/int1.toml -j 2``, SIGNOFF PASS). Magic extracts 999 fF of wiring. The
unchopped OTA1 had 900 fF, with 166 fF on d1 and 150 fF on d2. The chopper puts most of that on
the branch drains (144 fF on drain_a, 138 fF on drain_b) and leaves 76 fF on d1 and 56 fF on d2.
The gates of the pair carry 46 fF each, inn and inp about 2 fF, ch 15 fF and chb 13 fF, of which
4.5 fF is between the two.

.. list-table:: Largest extracted capacitances of OTA1
   :header-rows: 1

   * - Nets
     - fF
     - Source
   * - cs to vss
     - 198
     - the pair's n-well
   * - cs to drain_a, cs to drain_b
     - 91 each
     - drain strips of the pair beside its source strips, 8.7 fF a device
   * - mz to out
     - 74
     - Cc's met4 top plate over its met3 bottom plate
   * - d1 to vss
     - 48
     - mirror gates and wiring

The mz to out capacitance is Magic's met4 over met3 coupling (84 aF/um2) across the top plate, on
top of the MIM device. The capm plate lies between the two metals, so the kit's MIM model very
likely holds it already, and counting it again is on the safe side for the zero. The ota1_loop
copy of Cc carries the same 74 fF as a fixture capacitor. Without it the copy check saw 4.8 to 5.8%
between the copies and the in-place Rz Cc with the first Miller network, and left the zero
unprinted at tt and ff_cold.

Compensation
------------

One Cc and one Rz serve all four corners. The left-half-plane zero
fz = 1 / (2 pi Cc (Rz - 1/gm2)) must lie at least 1.2 times above the highest loop unity-gain
frequency of the three configurations of OTA1 (phi2 charge transfer, phi1 hold, test-mode follower)
at every corner. We used "Zero positioning for stability: 2nd method" of the same lecture.

- Cc comes from gm1 and the unity-gain frequency. gm1 is close to 20 uS at every corner, because the
  pair is in weak inversion on a fixed tail current. The first cut aimed gm1 / (2 pi Cc) at 1.9 MHz
  at ss_hot, which gave Cc = 1.47 pF nominal (27 x 27).
- Rz then follows from Rz = 1 / (2 pi fz Cc) + 1/gm2. The ratio is lowest at ss_cold, where Rz and
  Cc are both high and the hold loop crosses highest. A larger Rz buys phase margin at ff_cold, a
  smaller one buys ratio margin at ss_cold.
- Rz stays well above 1/gm2 (at most 15 kOhm, at ss_hot), so the zero is in the left half plane at
  every corner.

The first cut met every row on the schematic, with 6 degrees to spare in phi2 at ff_cold. On the
extracted OTA1 the second pole fell from 1.27 to 1.08 MHz at ff_cold, because d1 and d2 carry 166
and 150 fF instead of the estimated 10 fF and out about 70 fF, and the phi2 margin fell to 58.2
degrees there and to 54.6 degrees at the ss_hot_fastrc crossing. We then drew and extracted several
Miller networks and ran ota1_ac and ota1_loop on each, at the four corners and at the crossings of
crossings/crossings.toml. The table gives those run at both.

.. list-table:: Miller networks on the extracted OTA1 (ota1_ac, ota1_loop)
   :header-rows: 1

   * - Cc side, um
     - Rz length, um
     - PM phi2 at ff_cold, deg
     - fz ratio at ss_cold
     - ugf_mhz at ss_hot
     - PM phi2 at ss_hot_fastrc, deg
     - fz ratio at ff_cold_slowrc
   * - 27
     - 148
     - 58.2
     - 1.50
     - 1.34
     - 54.6
     - 1.36
   * - 28
     - 148
     - 60.6
     - 1.45
     - 1.29
     - 56.8
     - 1.32
   * - 29
     - 148
     - 62.8
     - 1.41
     - 1.25
     - 58.9
     - 1.28
   * - 29
     - 144
     - 62.3
     - 1.48
     - 1.24
     - 58.4
     - 1.35
   * - 30
     - 148
     - 64.9
     - 1.37
     - 1.21
     - 61.0
     - 1.25

A larger Cc lowers every crossover and the zero by about the same factor, so it buys margin at
little cost in ratio, and the open-loop unity-gain frequency pays for it. We took Cc = 29 x 29
(1.70 pF at tt) for 7 degrees of phi2 margin at ff_cold and about 4 at the worst crossing, and
shortened Rz to 144 um (47.2 kOhm at tt) to keep the zero ratio at the crossings above 1.3. The
open-loop unity-gain frequency at ss_hot is now 1.24 MHz, below the 1.5 MHz first aimed at. The
virtual ground of int1_transfer still settles to within 29 uV 20 ns before phi2e falls, and its
lowest point at d = 0 is -0.170 V at ff_cold (xin = 0.5, every corner, extracted OTA1).

The benches measure the numbers at each corner. gm2 comes from the output current against the d2
voltage with the output AC-shorted. Rz and Cc come from copies of the two devices in the bench, Cc
with the extracted 74 fF of plate overlap. Their product agrees with the Rz Cc seen across the real
resistor within 0.8%, and the run is void if it is off by more than 5%, so a stale copy cannot
pass. On the schematic alone, which lacks the overlap, the copy reads 3.3 to 4.3% high. gm1 is
2 pi f Cc times the open-loop gain magnitude at f = 100 kHz. The loaded second pole p2 is the one
that would give the measured phi2 margin with d = 1 together with fz, so it includes the mirror
doublet. With d = 0, VREFN reaches Cs1 through 20 kOhm (doc/review_runs.rst, case S1), whose lead
would enter the estimate too.

Results
-------

The runs of this section were made on OTA1 before it was chopped, and they stay as the reference
for the chopper's cost above. Every figure below is from the netlist that Magic extracts from the drawn OTA1, with the other
cells of the benches from their schematics. The configuration includes signoff/pamsd.toml and adds

.. code-block:: toml

   [[cell]]
   name = "ota1"
   layout = "build/gds/ota1.gds"

and the runs are ``signoff sim CONFIG ota1_ac ota1_loop --corner tt,ss_hot,ss_cold,ff_cold -j 3``.
The loop benches break the loop at the OTA output with a Tian probe (a series voltage source and a
shunt current source, two AC runs). In phi1 and phi2 the virtual ground gets a DC path of 1 GOhm to
a copy of the output less 0.6 V, which holds y1 at 0.8 V and puts the path's pole below 20 Hz. The
follower is measured with the input at 0.3 V and at 0.7 V, and the table gives the lower margin and
the higher crossover. The open-loop bench holds y1 at 0.3, 0.8 and 1.3 V with a DC servo on inn
whose crossover is below 1 uHz, and a replica OTA1 loads the Cf1 and Cs1 junction with the real
input capacitance.

.. list-table:: OTA1 compensation per corner, extracted (bench ota1_loop)
   :header-rows: 1

   * - Corner
     - gm1, uS
     - gm2, uS
     - p2, MHz
     - Cc, pF
     - Rz, kOhm
     - fz, MHz
     - Highest loop UGF, MHz
     - fz ratio
   * - tt
     - 20.8
     - 72.3
     - 1.03
     - 1.77
     - 47.2
     - 2.69
     - 1.44 (hold)
     - 1.88
   * - ss_hot
     - 20.2
     - 65.9
     - 0.90
     - 1.98
     - 54.4
     - 2.05
     - 1.31 (hold)
     - 1.57
   * - ss_cold
     - 20.6
     - 73.6
     - 1.15
     - 1.98
     - 52.4
     - 2.07
     - 1.40 (hold)
     - 1.48
   * - ff_cold
     - 20.8
     - 77.7
     - 1.13
     - 1.58
     - 40.1
     - 3.70
     - 1.53 (hold)
     - 2.41

Cc here is the MIM and the plate overlap together, as the copy measures it.

.. list-table:: OTA1 margins (bench ota1_loop) and open-loop figures (bench ota1_ac), extracted
   :header-rows: 1

   * - Corner
     - PM phi2, deg
     - PM phi2 d = 0, deg
     - PM hold, deg
     - PM follower, deg
     - UGF phi2, MHz
     - UGF hold, MHz
     - UGF follower, MHz
     - gain_db
     - ugf_mhz
   * - tt
     - 66.3
     - 75.4
     - 74.3
     - 65.6
     - 1.00
     - 1.44
     - 1.04
     - 76.8
     - 1.39
   * - ss_hot
     - 69.0
     - 79.6
     - 78.5
     - 70.1
     - 0.90
     - 1.31
     - 0.97
     - 68.6
     - 1.24
   * - ss_cold
     - 75.2
     - 82.3
     - 81.0
     - 72.9
     - 0.96
     - 1.40
     - 1.03
     - 78.5
     - 1.30
   * - ff_cold
     - 62.3
     - 70.4
     - 69.1
     - 59.9
     - 1.10
     - 1.53
     - 1.11
     - 79.0
     - 1.52

The phi2 margin is the lower of d = 0 and d = 1, which is always d = 1: with d = 0 the 20 kOhm in
the VREFN path of Cs1 lifts the feedback factor above about 2 MHz, which adds lead at the
crossover. The phi2 unity-gain frequency is the higher of the two. ota1_ac loads the output with the
d = 1 phi2 network, the heavier of the two above 2 MHz.

Every row of the specification on OTA1 is met at every corner: gain_db at least 60, ugf_mhz at least
1, pm_deg at least 55, pm_hold_deg and pm_follower_deg at least 45, and zero_ratio at least 1.2. The
lowest gain is always at a 0.3 V output, where the output NMOS nears the edge of saturation, and
extraction leaves it unchanged. ff_cold has the least margin, as expected. The schematic alone, with
the same Miller network and no wire loads, gives 3 to 4.5 degrees more in every margin (65.2
degrees in phi2 at ff_cold, the same runs with --schematic).

signoff/pamsd.toml, as CI runs it, also takes cap_int1, the switch cells, testsw and the bias cell
extracted. The array's plate overlaps and bottom-plate strays load the output further, and the
lowest margins there are 60.8 degrees in phi2 and 59.1 degrees as a follower, both at ff_cold, with
the unity-gain frequency at 1.22 MHz at ss_hot (``bash .ci/run``, figures in the README). Those
loop runs had estimated loads in place of the int1 top-cell wiring, which the next section adds.

Wiring of the int1 top cell
---------------------------

ota1_loop builds the first integrator from its leaf cells, because the Tian probe must break the
loop at OTA1's output, inside int1. The leaf cells are simulated as extracted, but the tracks and
risers of the int1 top cell were not, and the bench carried estimates instead (50 fF on vg1 and on
y1, 10 fF on the Cf1 plate). ota1_loop is now a command bench (benches/ota1_loop_bench.py) that
takes that wiring from the extraction at run time:

- measure/wiring.py reads the flat extraction of int1 from $SIGNOFF_NETLIST and the extracted leaf
  cells beside it.
- The capacitance of each leaf cell, placed on the int1 nets through the instances of
  circuits/int1.sp, is taken off the flat figure pair by pair, so the bench does not count the
  leaf cells twice. The floating substrate of the cap_int1 extraction is vss in int1.
- What remains, 530 fF in 239 pairs, is placed between the deck's own nets above its .control
  block. A net that the bench lacks (OTA1's inner nets under their int1 names, selnb and the pad
  node of testsw) is taken to ground, and a comment in the deck says so. These carry 1.3 fF in all.
- Pairs where the leaf cells hold more than the flat int1 are left out. Only one, OTA1's tail to
  vss, does so (1.2 fF), and the bench prints the sum as wire_excess_ff.

The 94 fF on vg1 in doc/layout.rst is the whole net of the flat int1. Of it, 43.5 fF belongs to the
leaf cells (OTA1's input pair, the transfer, plate and reset switches), which the bench simulated
already, and 50.2 fF is top-cell wiring. The bench prints the added capacitance on each main net.

.. list-table:: int1 top-cell wiring added to ota1_loop (wire_NET_ff)
   :header-rows: 1

   * - Net
     - fF
     - Largest parts, fF
   * - vg1
     - 50.2
     - 16.9 to VREFN, 16.2 to vdd, 6.7 to vss
   * - y1
     - 52.5
     - 21.3 to vss, 15.8 to vbp, 4.6 to the Cf1 plate
   * - inp1
     - 8.1
     - 4.1 to vss, 1.5 to tm
   * - cf1_l
     - 26.2
     -
   * - cs1_l
     - 36.3
     -
   * - cs1_r
     - 21.4
     -

The wiring is the same at every corner, since the extraction is of capacitance only. At ff_cold,
where the margins are lowest, it costs 0.2 to 0.8 degrees against the leaf cells alone, and leaves
0.04 to 0.12 degrees more than the estimates did. Every change is under a degree, so the estimates
were close, and the rows keep more than 5 degrees of room.

.. list-table:: OTA1 margins at ff_cold with and without the int1 top-cell wiring (bench ota1_loop)
   :header-rows: 1

   * - Bench
     - PM phi2, deg
     - PM hold, deg
     - PM follower, deg
     - PM reset, deg
     - zero_ratio
   * - leaf cells alone (``--at top_wiring=0``)
     - 61.18
     - 68.37
     - 59.55
     - 33.70
     - 2.411
   * - estimated loads (the deck bench before this change)
     - 60.85
     - 67.50
     - 59.12
     - 33.42
     - 2.429
   * - extracted top-cell wiring
     - 60.94
     - 67.62
     - 59.16
     - 33.52
     - 2.445

The runs are ``signoff sim signoff/pamsd.toml ota1_loop --corner ff_cold``, with
``--at top_wiring=0`` for the first line. The second is the same command on the deck bench of the
previous revision, which signoff ran as a plain deck.

A run with ``--schematic`` has no extraction to read the wiring from, so the bench fails there
unless it is also given ``--at top_wiring=0``.

With the wiring, every OTA1 row holds at the four corners. The worst of each is 60.94 degrees in
phi2 (at least 55), 67.62 degrees in hold and 59.16 degrees as a follower (at least 45), all at
ff_cold, and a zero ratio of 1.497 at ss_cold (at least 1.2).

.. list-table:: OTA1 loop with the int1 top-cell wiring (``signoff sim signoff/pamsd.toml ota1_loop --corner CORNER``)
   :header-rows: 1

   * - Corner
     - PM phi2, deg
     - PM hold, deg
     - PM follower, deg
     - PM reset, deg
     - Highest loop UGF, MHz
     - zero_ratio
   * - tt
     - 65.12
     - 72.77
     - 64.90
     - 36.63
     - 1.418 (hold)
     - 1.899
   * - ss_hot
     - 67.87
     - 76.99
     - 69.35
     - 39.17
     - 1.291 (hold)
     - 1.588
   * - ss_cold
     - 74.21
     - 79.58
     - 72.21
     - 41.76
     - 1.382 (hold)
     - 1.497
   * - ff_cold
     - 60.94
     - 67.62
     - 59.16
     - 33.52
     - 1.515 (hold)
     - 2.445

ota2_loop keeps its estimated loads, because int2 is not drawn. ota1_ac still builds the phi2 load
from the leaf cells with the same estimates in place of the top-cell wiring.

The operating points beside the margins (review case R10) are vg_phi2_v = 0.2002 to 0.2006 V and
y1_phi2_v = 0.800 to 0.802 V over the corners, and the same in hold (ota1_loop).

OTA2 is not drawn. Its figures come from its schematic with estimated wire loads, through ``make
ota-corners``.

.. list-table:: OTA2 (bench ota2_loop)
   :header-rows: 1

   * - Corner
     - PM phi2, deg
     - PM hold, deg
     - UGF phi2, MHz
     - UGF hold, MHz
     - gm1, uS
     - gm2, uS
     - p2, MHz
     - Cc, pF
     - Rz, kOhm
     - fz, MHz
     - fz ratio
   * - tt
     - 81.8
     - 91.3
     - 0.76
     - 0.98
     - 4.93
     - 13.2
     - 1.68
     - 0.81
     - 150
     - 2.64
     - 2.68
   * - ss_hot
     - 83.5
     - 94.4
     - 0.67
     - 0.88
     - 4.84
     - 12.0
     - 1.45
     - 0.91
     - 169
     - 2.03
     - 2.30
   * - ss_cold
     - 86.8
     - 97.6
     - 0.69
     - 0.91
     - 4.91
     - 13.6
     - 1.65
     - 0.91
     - 163
     - 1.94
     - 2.14
   * - ff_cold
     - 78.8
     - 86.7
     - 0.85
     - 1.08
     - 4.95
     - 14.2
     - 1.89
     - 0.72
     - 131
     - 3.69
     - 3.40

In the OTA2 benches y2 carries 50 fF of wire and 10 fF for the StrongARM input gate, and y2 sits at
0.600 to 0.602 V. A margin above 90 degrees comes from the zero's lead.

Follower headroom
-----------------

OTA1 is a follower in test mode, through the Cf1 reset switch, with its input moved to vin by
testsw. The tail then keeps vdd - vin - Vsg of the pair (review case R1). ``make ota-follower-op``
sweeps vin and reads the tail current from a copy of the four tail units held at the same drain
voltage.

.. list-table:: Tail at ss_cold and ss_hot (bench ota_follower_op)
   :header-rows: 1

   * - vin, V
     - Vsd at ss_cold, V
     - Current at ss_cold, uA
     - Vsd at ss_hot, V
     - Current at ss_hot, uA
   * - 0.2
     - 0.687
     - 1.989
     - 0.843
     - 1.996
   * - 0.3
     - 0.588
     - 1.987
     - 0.744
     - 1.994
   * - 0.5
     - 0.390
     - 1.981
     - 0.546
     - 1.990
   * - 0.7
     - 0.191
     - 1.963
     - 0.348
     - 1.983
   * - 0.8
     - 0.095
     - 1.850
     - 0.249
     - 1.975

Over the 0.3 to 0.7 V step range the tail loses at most 1.3% of its current. At 0.8 V at ss_cold it
is 7% down. The follower error (y1 less vin) is 0.24 to 0.38 mV at ss_cold and 0.22 to 0.77 mV at
ss_hot.

Bias
----

At ss_cold the PMOS diode node (vbp) sits at 0.557 V. A stacked NMOS cascode has no room there, so
the mirror is a self-biased low-voltage cascode whose wide cascode runs near threshold. ``make
bias-op`` prints every device's drain-source voltage (review case R8).

.. list-table:: Bias devices at ss_cold (bench bias_op)
   :header-rows: 1

   * - Device
     - Role
     - Vds, V
   * - xref
     - reference, bottom
     - 0.174
   * - xrefc
     - reference, cascode
     - 0.600
   * - xmir0, xmir1
     - mirror, bottom
     - 0.173
   * - xmirc0, xmirc1
     - mirror, cascode
     - 0.384
   * - xdio0, xdio1
     - PMOS diode (Vsd)
     - 1.143

The bottom devices of both branches sit within 2 mV of each other, and the diode carries 0.999 uA.
The extracted OTA1 gives the same bias_op and ota_follower_op figures to the digits shown.

.. list-table:: Quiescent current at tt, 1.8 V (bench bias_op)
   :header-rows: 1

   * - Part
     - Current, uA
     - Budget, uA
   * - bias, with IBIAS
     - 1.50
     - 1.5
   * - OTA1
     - 8.49
     - 8.5
   * - OTA2
     - 1.50
     - 1.5
   * - total
     - 11.49 (20.7 uW)
     - 11.5

Crossings
---------

The crossings of crossings/crossings.toml are corners that the locked set does not hold. None of
them is a CI row. OTA1 was run there on its extracted netlist, with a configuration that includes
crossings/crossings.toml and adds the same ``[[cell]]`` entry as above (``signoff sim CONFIG ota1_ac
ota1_loop --corner ff_hot_lowv,ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc -j 3``). The phi2 margin
is the lower of d = 0 and d = 1, as above.

.. list-table:: OTA1 at the crossings, extracted (benches ota1_ac, ota1_loop)
   :header-rows: 1

   * - Corner
     - gain_db
     - ugf_mhz
     - PM phi2, hold, follower, deg
     - Highest loop UGF, MHz
     - fz, MHz
     - fz ratio
   * - ff, 1.7 V, 70 C, passives low
     - 71.2
     - 1.40
     - 59.8, 66.9, 57.3
     - 1.43 (hold)
     - 3.72
     - 2.60
   * - ss, 1.7 V, 0 C, passives low
     - 78.5
     - 1.43
     - 63.9, 66.7, 57.6
     - 1.49 (hold)
     - 3.93
     - 2.65
   * - ss, 1.7 V, 70 C, passives low
     - 68.6
     - 1.36
     - 58.4, 64.5, 55.1
     - 1.39 (hold)
     - 3.95
     - 2.83
   * - ff, 1.9 V, 0 C, passives high
     - 79.0
     - 1.41
     - 73.2, 83.7, 75.7
     - 1.47 (hold)
     - 1.97
     - 1.35

Every OTA1 row holds at the crossings. With slow transistors, hot, and low passives, Cc is small
while gm2 and the mirror pole are low, and the phi2 margin is 58.4 degrees. With fast transistors
and high passives the zero ratio is 1.35.

``make ota-crossings`` gives OTA2 at the same corners from its schematic.

.. list-table:: OTA2 at the crossings (bench ota2_loop)
   :header-rows: 1

   * - Corner
     - PM phi2, hold, deg
     - fz ratio
   * - ff, 1.7 V, 70 C, passives low
     - 75.3, 83.2
     - 3.82
   * - ss, 1.7 V, 0 C, passives low
     - 75.4, 82.6
     - 4.34
   * - ss, 1.7 V, 70 C, passives low
     - 71.8, 79.0
     - 5.00
   * - ff, 1.9 V, 0 C, passives high
     - 90.9, 102.5
     - 1.74

Not run
-------

- Mismatch. The locked rows on these benches have no samples, and the follower offset row belongs to
  the follower_offset bench.
- Resistance of the OTA1 wiring. The extraction is capacitance only (parasitics "c").
- Noise of OTA2, and OTA1 noise in the switched-capacitor loop. The model bench takes those from
  .noise.
- The comparator cell as the y2 load. The OTA2 benches use a 10 fF capacitor for its input gate.
