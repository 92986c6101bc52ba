# Common-mode limit cycle of v2 and out at fast

## Failure

With the extracted gm_cell, the trim range moved down two codes (41 units at code 0) and the fixed
output sinks cut to 18.4 uA to keep the CMFB's share, the top testbench at fast
(`signoff sim signoff/modilp.toml top --corner fast`) ended without figures: the common mode of v2
swung between 0.1 V and 1.15 V with a period of 1 to 2 us until the end of the 21 us record,
and out followed it. v1, vcm and the replica stayed settled. The search still ran and settled at
code 4. The cmfb_loop testbench, which settles the same circuit from a supply ramp with the inputs
held at vcm, found every loop stable at codes 0 and 31, with 45.6 degrees least margin (out, code 31).
With the range moved and the fixed sinks left at 20 uA, the margin there was 37 degrees. The same
circuit with the schematic cell (`--schematic`) settled at fast, at code 4 with HD3 at -61.9 dBc, so
the extracted cell's added capacitance is what tipped it.

## Cause

Each cell's output common-mode current rises with its input common mode, because M2's source
follows the input and the mirror gate moves down with it. v2 and out drive each other's inputs
through Gd and Ge, so their common modes form a positive loop that only the CMFBs of the two nodes
hold. Once out reaches the rail, Gd's followers turn off and its mirror runs to the clamp limit,
twice its quiescent current, which drives v2 up and Ge with it. The CMFB must then sink that
current through its controlled sinks, and with the fixed sinks carrying most of the quiescent
current the controlled sinks had too little of it. Their gm, and with it the loops' gain at code 31,
was low, which the falling margin with a smaller controlled share also shows, and the nodes relaxed
from rail to rail.

## Fix

The fixed sinks (xsfp, xsfn) carry 13 uA, so that the controlled sinks carry about 60% of the
output branch's current at code 0. Runs of cmfb_loop on copies with the cell drawn and extracted
again, least margin in degrees (code 31, out, at every corner):

| fixed sinks | tt | slow | fast | top at fast |
|---|---:|---:|---:|---|
| 18.4 uA | 65.4 | 64.2 | 45.6 | limit cycle |
| 16.4 uA | 66.1 | 62.1 | 51.8 | not run |
| 14.7 uA | 65.1 | 60.5 | 54.8 | not finished |
| 13.0 uA (kept) | 63.9 | 59.1 | 56.9 | settles, code 4, HD3 -61.7 dBc, start-up 2.81 us |

The top testbench at fast now settles. A smaller fixed share would add margin at fast and take it
at slow.
