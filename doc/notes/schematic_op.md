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

Each run below is the failing deck (filter_limit.sp of that run, code 25, slow) run alone with
ngspice in a copy of its folder, changed only as stated.

| change | result |
|---|---|
| none | the three steppings failed; the transient operating point finished (v1p 0.3696 V, vcm 0.3615 V); the AC analysis, which computes its own operating point, failed with NaN on every node of the filter cells |
| KLU in place of the sparse solver | as above |
| the operating point alone, no AC | steppings failed, the transient operating point finished with the same values |
| supply 1.141 V in place of 1.140 V | dynamic gmin stepping converged at once (v1p 0.3705 V, vcm 0.3624 V) |
| `.option rshunt=1e12` | steppings and the transient operating point failed, trouble at node iref |
| `.option gmin=1e-10` | as above |
| the ideal 10 uA on iref replaced by a PMOS mirror (4/2) from vdd | as above |

During the steppings r3_cmc warned that the voltage from the rppd resistors' bodies to their ends
exceeded vmax in cells Ga and Gb. In the sign-off run itself the transient operating point failed too.

## Cause

Numerical, as far as these runs show: the circuit has an operating point at code 25 (the transient
operating point finds it, and 1 mV more supply lets Newton's method converge from the start), and
neither a larger gmin, a shunt on every node nor a source with finite compliance on iref helped,
so the ideal reference current is not its cause. Which device sends Newton's method astray from
the deck's starting point was not found. The deck differs from the converging one at code 24 only
in two code lines. Why the extracted netlist converges at the same code was not found either.

## State

Open, as a project row of signoff/pending (schematic:trim_slow). No sign-off figure depends on it,
since every bench runs the extracted gm_cell, but a schematic bench that finds no operating point at
one code hides whatever a designer would read there. Three recorded attempts at a change
(gmin, rshunt, a real reference source) did not help. The next steps are a .nodeset of the cells'
common modes from the code-24 solution, and a scan of every code at slow on the schematic to see
whether code 25 stands alone.

## Second cut

With the second cut of gm_cell the schematic trim testbench at slow settled at code 23 (0.9832 MHz)
and found the source-limit calibration's operating point too (0.9986 MHz), in `signoff sim
signoff/modilp.toml trim model gm_match --schematic`. The first cut's failure at code 25 was not
reproduced on it again, and its cause was not isolated.
