# Schematic filter at slow: no operating point at code 25

## Failure

The schematic runs of the README's schematic column (`signoff sim signoff/modilp.toml trim model
gm_match --schematic -j 4`, commit 4e99e51) finished at tt, fast and slow at 105 C, but the trim
bench stopped at slow. Its first calibration settled at code 24 and the filter's run there passed
(0.982 MHz and 36.6 dB at 4 MHz, read from that run's filter_ac.txt with measure/response.py, since
the bench stopped before printing). The calibration with the sources at the limit of the pin table
settled at code 25, and the filter there found no operating point: dynamic gmin stepping, true gmin
stepping and source stepping failed, the transient operating point ended with "timestep too small",
and the AC analysis reported trouble at node iref. The same run on the extracted gm_cell, which is
what signoff judges, settles at code 25 at slow and converges (0.996 MHz).

## What was run

The failing deck was run again alone, unchanged: the three steppings failed again, the transient
operating point finished, but with NaN on every node of the filter cells, and the AC analysis
failed. With KLU in place of the sparse solver (`option sparse` removed) the result was the same.
During the steppings r3_cmc warned that the voltage from the rppd resistors' bodies to their ends
exceeded vmax in cells Ga and Gb.

## Cause

Not found. The deck differs from the converging one at code 24 only in two code lines, so a
branch state is involved, as in the operating-point failure at code 16 that the pull-ups of the
drain-switched trim ended (doc/notes/trim_switch.md). Why the extracted netlist converges at the
same code was not found either.

## State

Open, as a project row of signoff/pending (schematic:trim_slow). No sign-off figure depends on it,
since every bench runs the extracted gm_cell, but a schematic that finds no operating point at
one code hides whatever a designer would read there. The next steps are a .nodeset of the cells'
common modes from the code-24 solution, and a scan of every code at slow on the schematic to see
whether code 25 stands alone.
