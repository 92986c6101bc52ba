# gm_cell output conductance and HD3

The cell's differential output conductance, sense resistors included, is meant to stay at or below
1 uS, so that a node with two cells keeps 40 dB of gain. Its static HD3 at 75 mV a side is meant to
stay at or below -60 dBc, one cell's share of the filter's HD3 budget. `make cell` measures both at
every code on the schematic (doc/notes/cell.md).

| corner | Go code 0 (uS) | Go code 31 (uS) | first code over 1 uS | HD3 worst (dBc) |
|---|---:|---:|---:|---:|
| tt | 0.74 | 1.13 | 22 | -66.1 (code 0) |
| slow | 1.26 | 1.60 | 0 | -71.3 (code 0) |
| fast | 0.85 | 1.48 | 10 | -57.7 (code 31) |

## Cause

The sense resistors give 0.25 uS of the total (4 MOhm between the outputs). The rest comes from the
cascoded output branches, and it grows with the code because every trim branch adds its current to
the shared output cascodes (xcpp, xcpn, xcnp, xcnn) without adding to their length. This split is
from the circuit values, not from a separate run.

At fast the third-order coefficient changes sign at code 22 (a3 of +12 uA/V^3 at code 0 and
-12 uA/V^3 at code 31). The higher odd-order terms grow with the code, so the static HD3 at code 31
reaches -57.7 dBc though its a3 is no larger than at code 0, where HD3 is -65.1 dBc.

## Attempts

Three changes were tried on copies of the cell with `scripts/cell_char.py --no-note` (schematic),
after the CMFB compensation fix. None was kept.

| change | Go worst, tt (uS) | slow (uS) | fast (uS) |
|---|---:|---:|---:|
| cell as it is | 1.13 | 1.60 | 1.48 |
| nmos output cascodes 80/2 in place of 40/1 | 0.96 | 4.34 | 1.13 |
| pmos output cascodes 100/1 in place of 50/0.5 | 1.10 | 1.56 | 1.44 |
| sense resistors 4 MOhm a side in place of 2 | 1.03 | 1.52 | 1.31 |

The nmos cascodes carry most of the conductance at tt and fast, but a longer cascode needs more
gate drive than the L 1 device that biases its gate, so at slow (vcm 0.30 V) it pushes the bottom
sinks into triode. A cascode bias that matches the longer device, or a gain-boosted cascode, with
a vcm raised at slow, is the way left.

## Status

Met. The cell as it stands (M1 four times wider, pmos output cascodes of 100/0.5, nmos output cascodes
of 79.92/1, 41 units at code 0 and the CMFB sinks carrying most of the sink current) gives, from
`make cell` on the schematic:

| corner | Go code 0 (uS) | Go worst (uS) | HD3 worst (dBc) | largest fc step (%) |
|---|---:|---:|---:|---:|
| tt | 0.495 | 0.852 | -61.4 | 2.40 |
| slow | 0.449 | 0.780 | -64.4 | 2.40 |
| fast | 0.600 | 0.990 | -67.7 | 2.39 |

At slow the wider M1 raises vcm from 0.30 V to 0.36 V, which gives the longer cascodes the room
they lacked in the attempts above. No run separated the share of each change.
