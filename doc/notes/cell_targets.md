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

## Status

Open. The cell is unchanged. Because gm grows with the code as well, the DC gain of a node with two
cells, gm / (2 Go), stays near 40 dB at tt (40.1 dB at code 0, 41.1 dB at code 31) and at fast
(39.6 and 39.4 dB), but falls to 34.8 and 37.4 dB at slow. Whether this moves the tone gain or the
calibration is shown by the top and trim benches, which were not run here.
