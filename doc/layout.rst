First integrator layout
=======================

.. image:: int1_layout.png

layout/int1.py draws the first integrator with klayout.db and writes one GDS file a cell under
build/gds/ (``make layout``). Every transistor, resistor and MIM unit is a cell from the kit's own
generator in Magic, and the script places and wires them. The leaf cells are drawn in
layout/leaves.py and OTA1 in layout/ota1.py (doc/ota1.rst gives its floor plan). The bias cell is
drawn too, in layout/bias.py, so that the benches of OTA1 run on extracted netlists only.

Floor plan
----------

int1 is 363.3 x 164.0 um. The capacitor array takes the upper left, OTA1 the upper right, and one
row of switch cells runs under both.

- cap_int1 holds Cs1 (4 x 1 pF) and Cf1 (8 x 1 pF) as a 3 x 4 core, with the Cs1 row between the
  two Cf1 rows, so that both centroids sit at the array centre. 18 dummy units at vss ring the
  core. Every core unit sees the same top-plate rails around it.
- The switch row holds, from the left, the four vin and four VREFP transmission gates of Cs1, the
  20 kOhm VREFN resistor, the two VREFN switches, the sample and transfer switches of Cs1, the two
  plate switches and the park switch of Cf1, the reset gate from vg1 to y1, and testsw.
- testsw holds the three transmission gates onto OTA1's positive input (VREFN, VCM and vin), the
  pad gate, and the 20 kOhm pad resistor laid along the row.
- The bias cell (28.7 x 13.6 um) is a cell of its own outside int1. Its two NMOS mirror rows are in
  common centroid, with the reference device between the two mirror devices.

Wiring
------

The wiring is straight, with met2 running vertically and met3 horizontally. Each switch terminal
drops on met2 into a channel of met3 tracks. The gate inputs (en) go to the channel below the row,
and every other terminal to the channel above it. The array and OTA1 are reached on met2 risers
from the upper channel, in a column between the two, ordered so that no jog crosses another riser.
The supplies enter the column from the row's rails. Each port of int1 is the left end of its track,
labelled on met3. selnb has a port and no device, as in int1.sp.

The upper channel puts the clock complements next to the row and vg1 between VREFN and the
supplies, so that no clock track runs beside the virtual ground. ch and chb, the chopper phases of
OTA1, take the two tracks nearest the row. They leave OTA1 at its lower edge, right of the riser
column, and drop straight down to their tracks, crossing vg1, y1 and the other tracks of the
channel at right angles. The row leaves a hole under the drops as it does under the risers, so no
clock wire runs beside vg1 or y1.

Checks
------

signoff/int1.toml lists bias, ota1, cap_int1, tgate, nswitch, testsw and int1 with their layouts.
Each has zero errors in the kit's KLayout deck and in Magic's rules, matches its schematic in netgen,
and is extracted for capacitance only. One row, OTA1's gain from bench ota1_ac, is judged on the
extracted OTA1 at the four corners. The planted fault tests/faults/cap_int1_extra_unit.patch turns
the left dummy of the Cs1 row into a Cs1 unit whose top plate floats, and LVS of cap_int1 must fail.

signoff/pamsd.toml gives the same cells their layouts, so every bench that uses int1 or one of its
leaf cells simulates the extracted netlist. The schematics of the drawn cells no longer carry
estimated wire loads.

Extracted capacitance
---------------------

The table sums every capacitance that Magic extracts on a net of int1, coupling included, from
the pex netlist of ``signoff run signoff/int1.toml -j 2`` with the chopper drawn. OTA1's nets
inside int1 are its own (the pair's gates are gate_a and gate_b), so vg1 and inp1 end at the
chopper's switches.

.. list-table:: Extracted capacitance on the main nets of int1
   :header-rows: 1

   * - Net
     - fF
     - Largest part
   * - vg1
     - 57
     - tracks and risers
   * - cf1_l
     - 445
     - 367 to y1, the Cf1 top plates over their bottom plates
   * - cs1_r
     - 246
     - 184 to cs1_l, the Cs1 top plates over their bottom plates
   * - cs1_l
     - 297
     - 184 to cs1_r, then 71 to vss
   * - y1
     - 700
     - 367 to cf1_l, then 174 to vss
   * - inp1
     - 22
     - tracks and the switches of testsw and of the chopper
   * - ch, chb
     - 46, 44
     - 22 to each other, then 17 and 11 to vss

ch and chb couple 0.29 fF each to vg1 and 0.13 fF each to y1, where their drops cross those tracks.
The two phases move in opposite directions, so their kicks on vg1 cancel to the mismatch of the two
crossings.

Magic reports the overlap of each unit's met4 top plate on its met3 bottom plate as wiring beside
the MIM device, 46 fF a unit. Cs1 and Cf1 gain the same fraction, so their ratio holds at 0.500.
