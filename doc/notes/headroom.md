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

## Second cut

The first cut's runs showed devices short at both ends of the stack at opposite corners (the nmos
output cascodes and X sinks at slow, the X and output sinks and the PMOS side at fast) while others
had room to spare, so the bias voltages were placed wrong as well as the supply being short at
slow and 105 C. Each attempt below was run with the saturation testbench on the schematic at tt,
slow, fast and slow silicon at 105 C (`signoff sim signoff/modilp.toml saturation --schematic
--corner C`, the last with `--corner slow --at temp=105`). Least margins in mV, on top of the
noise note's attempt 5 except where the row says otherwise. Where only the group that an attempt
aimed at was read, the table gives that group and says so.

| attempt | change | tt | slow | fast | slow, 105 C | kept |
|---|---|---:|---:|---:|---:|---|
| 0 | first cut | 10.8 | -25.3 | -13.0 | -30.4 | |
| 1 | noise note's attempt 5 (long sinks, 1.085/0.775 unit on gp and gn) | 9.4 | -21.4 | -11.3 | -23.6 | yes |
| 2 | wide-swing MOS bias in place of the rppd drops in gm_cell and the bias block (first cut's sizes otherwise) | 50.2 | 9.2 | 17.8 | -102.1 | no |
| 3 | M1 twice as wide (512/0.5) with its replica in the bias block, unit 1.21/0.865 on gp and gn, first cut otherwise | 11.6 | -7.1 | -16.3 | -21.2 | no |
| 4 | M1 three times as wide, first cut otherwise | not read | not read | -33.6 (pmos cascodes) | not read | no |
| 5 | M1 at L 0.25, first cut otherwise | not read | not read | not read | -27.9 (nmos stack as a sum) | no |
| 6 | 1 with vcm's replica at 6.6 times M1's density and 0.18 V of rppd above it | 9.0 | -5.8 | -11.3 | -20.9 | yes |
| 7 | 6 with the X sink cascodes at L 0.5 | 8.3 | 12.7 | -13.0 | -10.8 | yes |
| 8 | 7 with the controlled output sinks at 4/0.5 | 28.1 | 12.7 | 5.7 | -14.3 | no |
| 9 | 8 with the X sink cascodes twice as wide | 37.5 | -16.5 | 10.8 | -48.3 | no |
| 10 | 7 with the controlled output sinks at 3/0.5 | 28.1 | 12.7 | 5.7 | -12.3 | yes |

Attempt 2 changes the architecture of the bias. It used a diode of 0.6/4.6 for the nmos cascode
gate and the same scheme in the bias block, with a start-up device because the pmos branch is
cascoded from the gate it makes. It meets the margin at tt, slow and fast, but a bias that keeps
the bottom devices' margin steady over the corners is exactly what slow silicon at 105 C cannot
afford. There the X stack is about 20 mV short as a sum and the output stack about 29 mV, so the
margin that the bottom devices keep is taken from the cascodes, and the X cascode fell to -102 mV.
It also raised the noise by 2 to 5 uVrms and made the operating point at slow fragile, so it was not
kept. Attempts 3 to 5 are the plan's lower VSG1. Twice the width gave the nmos stack 31.5 mV at slow
and 105 C, against the 40 mV needed, but since vcm follows VSG1 it rose at fast as well, where the
PMOS cascodes fell to -16.3 mV, and the excess phase doubled. Three times the width ran the
calibration out of codes at slow and 105 C, and L 0.25 gained only 11 mV there because the PMOS
threshold rises at short length. Taking the nmos output cascode out of the stack was worked by hand
from the operating point at tt: the sinks below it show 23 uS a side, and without the cascode the
cell's differential output conductance would rise from about 0.5 uS to about 12 uS, twelve times
the cell's 1 uS budget, so it was not built.

Attempts 6 to 10 move what the corners share. vcm's replica at a higher density tracks the output
stack's need better than M1's own density (vcm rises 20 mV at tt, 45 at slow and 15 at slow and
105 C, and falls 5 mV at fast, from `loops.bias_point` on both bias blocks), which moves the slow
corner's nmos cascodes from -21 to +22 mV. The X sink cascodes at L 0.5 need about 18 mV less
saturation voltage, which lifts the X sinks at slow from -6 to +13 mV. The controlled output sinks
at 3/0.5 give the output sinks 20 mV more at tt and 18 mV more at fast than 2/0.5. Their gate is
the CMFB output, so `cmfb_loop` ran at every corner and crossing on the schematic for both widths:
4/0.5 left 49.4, 46.7, 50.5, 51.6 and 46.6 degrees (tt, slow, fast, slow at 105 C, fast at -40 C and
1.14 V), 3/0.5 left 52.4, 50.2, 52.9, 54.4 and 49.9 degrees. Attempt 9 showed that a wider X sink
cascode loses in its own margin what its lower VGS gives the bottom device, since in weak inversion
its saturation voltage stays near 4 kT/q.

With attempt 10 every signal-path device is saturated at tt, slow and fast on the schematic. The
margin at tt is 28.1 mV in the X sinks' bottom devices, under the project's 50 mV. At slow
silicon and 105 C the nmos output cascodes are 12.3 mV and the X sink cascodes 10.8 mV short.

## Status

On the extracted second-cut cell the saturation testbench gives least margins of 29.2 mV at tt, 10.0 mV
at slow and 6.8 mV at fast, each in the X sinks, in the whole sign-off run that the README
names, so the saturation row is met at every signed-off corner, and 36.2 mV at fast silicon,
-40 C and 1.14 V. The typical corner misses the project's 50 mV (saturation_typical), and slow
silicon at 105 C leaves the nmos output cascodes 13.3 mV and the X sinks 13.1 mV in the linear
region at the tone's extremes (crossings note). The filter's HD3 stays within its limit there
(-65.5 dBc). Both misses are listed in signoff/pending with these figures. A wider margin at slow
silicon and 105 C needs a lower VSG1 than attempts 3 to 5 found without costing the fast corner, or
one device fewer in the output stack, which changes the architecture of the output stage.
