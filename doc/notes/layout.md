# Drawn gm_cell

gm_cell is drawn by layout/gm_cell.py into build/gds/gm_cell.gds (`make layout`). The script takes
every instance, its nets and its sizes from cells/gm_cell.spice, and only the placement from its
own table, so a re-sized device needs no edit and an added device needs one entry in that table.
The script stops when the table and the netlist disagree (an instance placed twice, left out,
missing or in a row of the wrong kind) and when a device has m= or a model it cannot draw. The
picture doc/gm_cell_layout.png is made from the GDS by `make layout-png`.

## Floor plan

The rows are stacked from the bottom up and centred on the cell's axis of symmetry.

| row | contents |
|---|---|
| capacitors, upside down | sense capacitors on each side of the CMFB compensation (xcc) |
| resistors | rhigh sense resistors at the ends, the CMFB source degeneration, its zero resistor (xrz) on the axis |
| PMOS | CMFB pair, each device in its own n-well, with the tail between them |
| NMOS edge | CMFB load, trim switches of the sinks, bias cascode and its references |
| NMOS edge | trim switches of the mirror gates, clamps |
| NMOS array, 2 rows | trim sinks (xsp0 to xsn4) |
| NMOS array | X sinks (xi1pc, xi1nc), fixed and CMFB output sinks |
| NMOS array | cascodes of the X sinks and of the outputs |
| resistors | R (xr) on the axis, the level shifts, damping and bias resistors |
| followers | M1 as A B B A in three n-wells, with a dummy at each end |
| PMOS array, 4 rows | M2, the output mirrors and the trim branches, all of the 0.7/0.5 unit |
| PMOS edge | output cascodes, level-shift sources, clamps and bias |
| PMOS edge | trim switches and pull-ups |
| capacitors | level-shift bypass and damping |

The CMFB amplifier sits beside its sense network and its compensation at the bottom, so that its
sense node, mirror node and output stay short. The bottom capacitor row is upside down, which puts
the bottom plates (cms of the sense capacitors) next to the sense resistors.

An array row holds each device's fingers in pairs that share their drain, spread in proportion to
the finger counts over the left half and mirrored into the right half, so every device's centroid
lies on the axis. A device's pairs are dealt over the array's rows. A finger left over from an odd
count sits in the middle of its row. Each array row ends in a dummy finger on each side whose
terminals are tied to the array's bulk. The follower row splits M1p into two groups around the two
groups of M1n, each group in its own n-well tied to its source, with a dummy tied to the well at
each end of the row.

Every device row has a well or substrate tie at both ends of each group and about every 14 um.
`make layout-rules` finds the farthest N+ area 7.7 um from a substrate tie (LU.b asks for 20 um).

## Drawing and wiring

| function | draws |
|---|---|
| draw_chain | an active area of fingers sharing diffusions, with a poly contact below each gate |
| draw_tap | a well tie or a substrate tie |
| draw_resistor | rppd or rhigh as straight segments of at most 40 um in series, joined on Metal1 |
| draw_capacitor | cap_cmim with its bottom plate on Metal5 and its top plate out through TopMetal2 |
| assemble | the rows, the channels between them and the trunks |

Drains, sources, ties and top plates rise on Metal1 into the channel above their row, and gates and
bottom plates fall into the channel below. Each channel has one Metal2 track for each net that
reaches it from each side. A net that reaches more than one channel has a Metal3 trunk among its
own terminals, where no other trunk runs. Ports and supplies have their trunks beside the device
rows, the supplies on both sides, and each port's label is on its trunk. Tracks and trunks are
0.26 um wide and the supplies 0.8 um, all at 0.30 um spacing or more, which meets the kit's 0.24 um
beside lines wider than 0.39 um, and no line reaches the 10 um of the 0.6 um rule.

The two halves are wired as mirror images where the netlist allows. Twin nets (sp and sn, gp and
gn, and so on) are found from pairs of devices named alike but for a p in place of an n. Their
trunks are placed at mirrored positions, and in each channel the twins' tracks are nested around
the nets without a twin. Resistor rows are centred on the resistor named as their axis.

A long resistor is drawn as equal segments in series. LVS merges series resistors, and the
extracted netlist keeps the segments, each with its own contacts. The extra contacts add about 0.7% to
xrpq (4 segments), 0.6% to xrz (5 segments) and 0.5% to the level-shift resistors (2 segments). Magic's resistors need
EXTBlock, and rhigh also nSD, both of which the script draws.

## Checks

| check | command | result |
|---|---|---|
| KLayout DRC, kit deck | `signoff run signoff/gm_cell.toml` | no violation |
| LVS, Magic and netgen | same | 113 devices and 19 ports match |
| extraction | same | 3,476 fF of wiring from Magic, 3,259 fF in the merged netlist |
| least follower phase margin, cell_loop on the drawn cell | same | 81.3 deg at tt, the least of the three corners (at least 45) |
| planted layout fault | same | caught by LVS |
| Magic DRC, full rules | `make drc-magic` | 0 errors |
| LU.b and wide-metal spacing | `make layout-rules` | 0 violations |

The cell is 147.3 um by 385.6 um (56,811 um², gm_cell.area_um2), 113 instances in the drawn
GDS. The table's figures come from `signoff run signoff/gm_cell.toml`, `make drc-magic` and `make
layout-rules` on the second cut, with the cells and layout script of the clean-clone CI run named in the
README. The first cut was 157.4 um by 372.7 um.

The planted fault (tests/faults/layout_open_bottom_plate.patch) stops the via stack under each
capacitor's bottom plate at Metal4, which leaves every bottom plate open.

## Extraction size and simulation time

Magic's extraction keeps every finger and every resistor segment a device of its own. Of its 698
instances in the second cut, 635 are MOS fingers (dummies included), 56 resistor segments and 7
capacitors. It gives 1,610 wiring capacitors holding 3,476 fF. Each resistor segment also has a body net of its own that
only capacitors reach, which ext2spice ties to ground through 1e15 Ohm, and several hundred
couplings are under 0.1 fF.

`make extracted` writes Magic's netlist through signoff, and scripts/merge_fingers.py then merges
the parallel fingers into one device each (summed width, finger count and junction areas). It
folds the body nets into vss, so their capacitors to other nets become capacitors to vss and those
to the substrate vanish, because the kit's resistor models carry their own body capacitance. Each
coupling under 0.1 fF becomes two capacitors of its value, one from each of its nets to vss. Both
steps remove off-diagonal terms from the circuit matrix, whose factorisation otherwise took most of
the time. signoff simulates the merged netlist (build/extracted/gm_cell_merged.spice), which matches
the schematic and holds 3,259 fF, 94% of Magic's capacitance, with its 635 fingers merged into 98
devices.

`make extract-time` runs one cell at tt with its 10 uA bias, a 1 MHz input and 0.5 pF loads, an
.op and a 1 us transient, five times in turn, and takes the least analysis time of each netlist.
The table comes from the first drawn cell (112.6 um by 379.9 um, 598 instances in Magic's
extraction), before the margins of the signal path were widened; it was not run again.

| netlist | instances | capacitors | CPU time (s) | against schematic |
|---|---:|---:|---:|---:|
| schematic, cells/gm_cell.spice | 123 | 0 | 1.13 | 1.00 |
| Magic's extraction | 598 | 1,725 | 8.94 | 7.89 |
| fingers merged and bodies folded, every coupling kept | 170 | 1,609 | 1.83 | 1.62 |
| as above, couplings under 0.1 fF to vss (the merged netlist) | 170 | 2,292 | 1.72 | 1.51 |

The machine was shared, and earlier runs of the same target gave the merged netlist 1.26 to 1.56
times the schematic's time. Before the body nets were folded, a 1.5 us run of the top bench's
circuit took 2.4 times the schematic's time, and its factorisation 14 times.

On the first drawn cell, the benches were run once with `signoff sim` on the schematic and on a
copy that gave gm_cell its layout and the merged netlist. The two runs of each bench ran side by
side, so their CPU times compare. signoff/modilp.toml now gives gm_cell its layout, so every bench
simulates the merged extraction.

| bench | schematic | drawn cell |
|---|---|---|
| top at tt, CPU time | 354 s | 544 s |
| top at tt: code, HD3, supply current | 13, -64.1 dBc, 1.745 mA | 13, -66.4 dBc, 1.745 mA |
| top at tt: tone gain, start-up | -0.19 dB, 2.46 us | -0.18 dB, 2.45 us |
| ssf_loop at tt: least phase margin, CPU time | 82.7 deg, 103 s | 83.7 deg, 166 s |
| cmfb_loop, least phase margin at tt, slow, fast | 61.4, 58.3, 57.9 deg | 66.3, 62.9, 55.3 deg |

## Design failures met

| failure | cause | fix |
|---|---|---|
| Cnt.d at the 0.13 um switch gates | the poly pad ended at the contact's upper edge, where the gate is narrower than the contact | the pad reaches 0.07 um above the contact |
| Metal2 to Metal4 area at the capacitor via stacks | a 0.29 um pad is under the 0.144 um² minimum | 0.4 um pads on the middle metals |
| Magic MIM.e on every capacitor, the kit's PCell included | Magic counts as unrelated any TopMetal1 outside the area it reads as the Vmim contact, and that area lies 0.36 um inside the array's edge | the top plate covers only that area and leaves through TopVia2 and TopMetal2 |
| Magic Slt.c on the 67.9 um CMFB capacitors of the first cut | Magic counts the Vmim contact area as TopMetal1 wider than 30 um | two Vmim columns are left out every 22, which splits a wide top plate into plates of at most 28 um joined on TopMetal2 |
| Magic DRC counting 0 on an unreadable GDS | `load` of a missing cell makes an empty one | the Magic script stops with no count unless the cell is there and not empty |
| extracted cell 9 times slower than the schematic | one device a finger and a dense matrix from the couplings and the resistor-body nets | merged netlist as above |
| CMFB phase margin of the first layout 42 deg at tt on the extracted cell (53 deg on the schematic, first-cut CMFB) | the CMFB amplifier's halves sat at the top and bottom of the cell, and every shared net ran to a trunk at the cell's edge, which put 83 fF on the mirror node la and 113 fF on cmo | the CMFB amplifier moved beside its sense network, and shared nets got trunks among their own terminals: la 11 fF, cmo 29 fF, 50 deg at tt, 45.8 deg at slow and 46.4 deg at fast |
| saturation testbench stopped on the extracted cell | M1's dummies have drain, gate and source on sp, which fits no device group | devices whose drain and source are one net are left out |
