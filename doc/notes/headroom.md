# Saturation margin of the signal path

The saturation testbench (benches/saturation.py) sets one gm_cell at the extremes of the 300 mVpp
differential tone, 75 mV a side on its inputs and on its outputs in all four sign pairings, at
codes 0 and 31. It prints the least drain-source voltage above saturation (vds less the model's
vdss) of every device in the signal path: M1, M2, the output mirror and its trim branches, the
pmos and nmos output cascodes, the X sinks with their cascodes and the output sinks. Devices are
found by their nets, so the testbench reads the extracted cell as well as the schematic. Off trim
branches (under 50 nA) are left out. Its rows in the top configuration are the project's own: every
device saturated at every corner (saturation) and at least 50 mV at tt (saturation_typical). The
gm/ID-table estimate (scripts/headroom.py) stays as a design aid.

## The stack

Below vdd the output branch holds the mirror, the pmos cascode, the output swing, the nmos cascode
and the bottom sink. M2's drop sets the window top, and the mirror's drain sits where M2's does.
The input common mode is vcm, one VSG1 below M2's source, so the room for the stack is roughly
VDD less VSG1 less 150 mV of swing, against three saturation voltages and the cascode drops. At slow
(1.14 V, -40 C) vcm is 0.30 V in the first cut, and moving M2's drop or the bottom sink's drain only
trades margin between the window top, the output cascode and the bottom sink. Room came only from
VSG1 and from the saturation voltages. The rppd drops of the level shift and the cascode bias move
with the resistor corner, and at slow they move the wrong way.

## Attempts

Each attempt was run with the saturation testbench on the schematic at tt, slow, fast and both
crossings (`signoff sim signoff/modilp.toml saturation --schematic --corner C`, crossings as in the
crossings note). The table gives the least margin over the five. In these runs the testbench still
held both outputs at vcm plus or minus the swing, which overrode the cell's CMFB and left the
controlled sinks at whatever current the amplifier's balance gave.

| attempt | change | least margin (mV) | kept |
|---|---|---:|---|
| 0 | first cut | -103 | |
| 1 | M1 four times wider (256/0.5), nmos output cascodes twice as wide, X sink cascode removed | -58 | M1 and the cascodes |
| 2 | output cascode gates from diode-connected bias devices | lower than attempt 1 | no |
| 3 | bias resistor 17 kOhm, 0.30 V mirror reference drop, no X sink cascode | -14.7 | no |
| 5 | X sink cascode back, level shift 0.24 V | -25 | no |
| 7 | bias drops re-centred between attempts 5 and 8 | -29.4 | no |
| 8 | bias drops re-centred, pmos cascodes twice as wide, clamp at twice M2's current | -38.8 | yes |

Attempt 3 came closest, but it cost too much elsewhere: HD3 at fast rose to -51 dBc, gm fell by 5%,
noise at slow and 105 C rose to 164 uVrms, and the code at slow and 105 C ran to 31. Attempts 5 and 7 kept the cascode and
traded part of the margin back; their other figures were not kept. Attempt 8 is the cell in use,
with the trim range moved down two codes and the sink current split anew since.

## Results

The testbench now holds only the outputs' difference and leaves their common mode to the cell's
CMFB, which sets the controlled sinks' current as in the filter. After the fixed output sinks were
cut to 13 uA (limit-cycle note), the controlled sinks carry most of the sink current, and their
margin became the least at tt. `signoff sim signoff/modilp.toml saturation --corner C` on the
extracted cell gives, in mV:

| group | tt | slow | fast | slow_hot | fast_cold |
|---|---:|---:|---:|---:|---:|
| followers (M1) | 168.8 | 290.9 | 25.7 | 146.4 | 169.0 |
| m2 | 73.2 | 115.7 | 32.6 | 77.8 | 63.1 |
| mirror and trim branches | 64.3 | 117.6 | 15.7 | 61.4 | 62.9 |
| pmos cascodes | 160.9 | 277.5 | 14.3 | 121.3 | 173.3 |
| nmos cascodes | 107.0 | -25.3 | 244.9 | -26.2 | 139.4 |
| output sinks | 10.5 | 27.0 | -4.7 | -14.0 | 25.5 |
| x sinks | 24.5 | -20.9 | -13.1 | -31.7 | 35.2 |
| least | 10.5 | -25.3 | -13.1 | -31.7 | 25.5 |

Controlled sinks of 4/0.5 and 8/1 in place of 2/0.5 raised the output sinks' margin at tt to 44 and
48 mV, but cut the least CMFB margin at slow to 50.6 and 34.3 degrees, so neither was kept.

## Status

The typical corner misses its 50 mV, and slow, fast and slow_hot leave devices in the linear
region at the tone's extremes. The filter's HD3 stays within its limit at every corner and
crossing (top testbench), because the devices that leave saturation do so only at the peaks of the
tone and only by tens of mV. Both rows are listed in signoff/pending with these figures. A wider
margin needs a lower VSG1 than a PMOS follower of this length gives at -40 C, or one device fewer
in the output stack (for example a folded output without the nmos cascode), which changes the
architecture.
