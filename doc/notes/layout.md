# Drawn gm_cell

gm_cell is drawn by layout/gm_cell.py into build/gds/gm_cell.gds (`make layout`). The script takes
every instance, its nets and its sizes from cells/gm_cell.spice, and only the placement from its
own table, so a re-sized device needs no edit and an added device needs one entry in that table.
The script stops when the table and the netlist disagree (an instance placed twice, left out or
missing) and when a device has m= or a model it cannot draw. The picture doc/gm_cell_layout.png is
made from the GDS by `make layout-png`.

## Floor plan

The rows are stacked from the bottom up and centred on the cell's axis of symmetry.

| row | contents |
|---|---|
| capacitors | CMFB compensation (xcca, xccb) and the sense capacitors |
| NMOS edge | CMFB load, trim switches of the sinks, bias cascode and its references |
| NMOS edge | trim switches of the mirror gates, clamps |
| NMOS array, 2 rows | trim sinks (xsp0 to xsn4) |
| NMOS array | X sinks (xi1pc, xi1nc), fixed and CMFB output sinks |
| NMOS array | cascodes of the X sinks and of the outputs |
| resistors | R (xr) on the axis, the level shifts, damping, bias and CMFB resistors, the rhigh sense resistors at the ends |
| followers | M1 as A B B A in three n-wells, with a dummy at each end |
| PMOS array, 4 rows | M2, the output mirrors and the trim branches, all of the 0.7/0.5 unit |
| PMOS edge | output cascodes, level-shift sources, clamps, bias and the CMFB amplifier in its own n-well |
| PMOS edge | trim switches and pull-ups |
| capacitors | level-shift bypass and damping |

An array row holds each device's fingers in pairs that share their drain, spread in proportion to
the finger counts over the left half and mirrored into the right half, so every device's centroid
lies on the axis. A device's pairs are dealt over the array's rows. A finger left over from an odd
count sits in the middle of its row. Each array row ends in a dummy finger on each side whose
terminals are tied to the row's supply. The follower row splits M1p into two groups around the
two groups of M1n, each group in its own n-well tied to its source, with a dummy tied to the well
at each end of the row.

Every device row has a well or substrate tie at both ends of each group and about every 14 um,
so every N+ area outside a well lies within 8 um of a substrate tie (LU.b asks for 20 um).

## Drawing

| function | draws |
|---|---|
| draw_chain | an active area of fingers sharing diffusions, with a poly contact below each gate |
| draw_tap | a well tie or a substrate tie |
| draw_resistor | rppd or rhigh as straight segments of at most 40 um in series, joined on Metal1 |
| draw_capacitor | cap_cmim with its bottom plate on Metal5 and its top plate out through TopMetal2 |
| assemble | the rows, the channels between them and the trunks |

Drains, sources, ties and top plates rise on Metal1 into the channel above their row, and gates and
bottom plates fall into the channel below. Each channel has one Metal2 track for each net that
reaches it from each side. A net that reaches more than one channel, and every port, has a Metal3
trunk beside the device rows, on the side where most of its terminals lie, and the port's label is
on that trunk. Tracks and trunks are 0.26 um wide at 0.30 um spacing, and the supplies 0.8 um, so
no line is wide enough for the kit's wide-metal spacing to bind. Trunks cross the capacitor rows
clear of their via stacks.

A long resistor is drawn as equal segments in series. LVS merges series resistors, and the
extracted netlist keeps the segments, each with its own contacts. The series contacts add at most
0.5% to a resistor (xrpq, 4 segments), and the rhigh sense resistors are 19 segments each.

## Checks

| check | command | result |
|---|---|---|
| KLayout DRC, kit deck | `signoff run signoff/gm_cell.toml --only drc` | no violation |
| LVS, Magic and netgen | `signoff run signoff/gm_cell.toml --only lvs` | 122 devices and 19 ports match |
| extraction | `signoff run signoff/gm_cell.toml --only pex` | 4228 fF of wiring |
| Magic DRC, full rules | `make drc-magic` | 0 errors |
| planted fault | `signoff run signoff/gm_cell.toml` | caught by LVS |

The cell is 163.0 um by 358.3 um (58,408 um², gm_cell.area_um2), of which the CMFB compensation
row takes 163 um by 74 um.

The planted fault (tests/faults/layout_open_bottom_plate.patch) stops the via stack under each
capacitor's bottom plate at Metal4, which leaves every bottom plate open.

## Extraction size and simulation time

Magic's extraction keeps every finger and every resistor segment a device of its own, and gives
1,586 wiring capacitors, of which about 950 are couplings under 0.1 fF that together hold under 1%
of the wiring capacitance. `make extracted` writes Magic's netlist through signoff and then
scripts/merge_fingers.py merges the parallel fingers into one device each (summed width, finger
count and junction areas). The couplings under 0.1 fF become two capacitors to vss of the same
value, one on each net, because each coupling adds an off-diagonal pair to the circuit matrix and
hundreds of them doubled the factorisation time. signoff simulates the merged netlist
(build/extracted/gm_cell_merged.spice), which matches the schematic and holds all of Magic's
capacitance.

`make extract-time` runs one cell at tt with its 10 uA bias, a 1 MHz input and 0.5 pF loads, an
.op and a 1 us transient, five times, and takes the least analysis time.

| netlist | instances | capacitors | CPU time (s) | against schematic |
|---|---:|---:|---:|---:|
| schematic, cells/gm_cell.spice | 122 | 0 | 1.02 | 1.00 |
| Magic's extraction | 607 | 1,586 | 11.64 | 11.4 |
| fingers merged, every coupling kept | 166 | 1,586 | 2.46 | 2.42 |
| fingers merged, couplings under 0.1 fF to vss | 166 | 2,490 | 1.55 | 1.52 |

Of the 607 instances of Magic's netlist, 548 are MOS fingers (17 of them dummies), 51 resistor
segments and 8 capacitors. Each resistor segment also brings a body net that only capacitors
reach, which ext2spice ties to ground through 1e15 Ohm.

## Design failures met

| failure | cause | fix |
|---|---|---|
| Cnt.d at the 0.13 um switch gates | the poly pad ended at the contact's upper edge, where the gate is narrower than the contact | the pad reaches 0.07 um above the contact |
| Metal2 to Metal4 area at the capacitor via stacks | a 0.29 um pad is under the 0.144 um² minimum | 0.4 um pads on the middle metals |
| Magic MIM.e on every capacitor, the kit's PCell included | Magic counts as unrelated any TopMetal1 outside the area it reads as the Vmim contact, and that area lies 0.36 um inside the array's edge | the top plate covers only that area and leaves through TopVia2 and TopMetal2 |
| Magic Slt.c on the 67.9 um CMFB capacitors | Magic counts the Vmim contact area as TopMetal1 wider than 30 um | two Vmim columns are left out every 22, which splits the top plate into plates of at most 28 um joined on TopMetal2 |
| Magic DRC counting 0 on an unreadable GDS | `load` of a missing cell makes an empty one | the Magic script stops with no count unless the cell is there and not empty |
| extracted cell 8.6 times slower than the schematic | one device a finger and a dense matrix from the couplings | merged netlist as above |
