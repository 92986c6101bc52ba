# Comparator at the replica's operating point

The comparator decides the sign of (intp - intn) - (thp - thn) at the rising strobe. At the decision
point int sits about 198 mV either side of vcmr and so does the threshold, so each input differs
from its neighbour by the whole 396.6 mV.

## Failure of the first cut

The first cut was a dynamic StrongARM whose four PMOS inputs shared one clocked tail. Only the two
devices at vcmr - 198 mV conducted, so the decision compared intn with thn and a common-mode
difference between int and the threshold entered doubled. When the strobe switched the tail and the
drains, the inputs kicked charge into their gates. The threshold pins hold 20 pF each behind 1 kOhm,
but int has only the comparator's gates and Gr's output (about 0.6 pF a side) to hold its common
mode, because Cr floats between intp and intn. With a model of that load (100 kOhm to the common
mode, Cr, 0.3 pF a side) the kick lifted int by 175 mV during the decision and moved the trip point
by 143 mV, 36% of the threshold, at tt. With stiff pins on int it was under 0.1 mV, so the probe
benches with 1 kOhm on every pin could not see it.

## Fix

A static preamplifier now sits in front of the latch, so the strobe swings no node attached to the
inputs. Its pairs take intp against thp and intn against thn. Each pair is balanced at the decision
point, so a common-mode difference between int and the threshold enters both pairs alike and
cancels. The pair at vcmr + 198 mV is NMOS, folded onto the outputs through a PMOS mirror, and the
pair at vcmr - 198 mV is PMOS, which keeps both in saturation at 1.14 V. The NMOS tail (6 uA) is set
against the PMOS tail (10 uA) so that both pairs reach the outputs with the same gain. Two 6 fF
capacitors from the strobe's complement to the preamplifier outputs take back the charge that the
latch inputs push there.

## Results

From scripts/strongarm_char.py, schematic. Int carries Cr, 0.3 pF a side and 100 kOhm to vcmr, the
threshold pins 1 kOhm and 20 pF, the strobe a kit inverter behind 50 Ohm. The delay runs from the
strobe at the cell to cmp, at 0.1 mV beyond the trip point. The kickback shift is the trip point with
these loads less the one with stiff pins. The common-mode sensitivity is the trip shift for a shift
of int's common mode alone.

| corner | delay (ns) | trip (mV) | kickback shift (mV) | common-mode sensitivity | static current (uA) |
|---|---|---|---|---|---|
| tt | 3.14 | -0.06 | -0.08 | 0.00 | 28.3 |
| slow | 3.49 | 0.09 | 0.07 | 0.06 | 20.9 |
| fast | 3.31 | -0.27 | -0.28 | 0.01 | 37.5 |
| slow_hot | 4.34 | 0.06 | 0.05 | 0.12 | 22.9 |
| fast_cold | 2.65 | -0.21 | -0.23 | -0.10 | 30.5 |

Over 30 mismatch seeds at tt the trip point has a sigma of 1.58 mV and a mean of -0.31 mV. Every
corner resolves 0.1 mV or less.

## Open points

The static current is 21 to 38 uA, over the 30 uA that the plan gives the comparator and drivers
together. The preamplifier lags int by about 6 ns, and int ramps at 0.79 mV/ns at the end of the
window, so the comparator decides about 4.6 mV early. The comparator bench shows this as a mean
offset_pct of +1.2% at tt (+1.05% at slow, +1.32% at fast, no mismatch), which would put the cut-off
high by that much. A faster mirror (4u/1u) cut it to +0.73% at 2.1 mV of sigma. Cr is not adjusted
for it. Each preamplifier input adds 0.31 to 0.48 pF to int, which Cr absorbs.

## Time step too small in one mismatch sample

With the extracted gm_cell in Gr, sample 25 of the 30 mismatch samples at tt
(`signoff sim signoff/modilp.toml comparator --corner tt`) stopped at the strobe of its sixth
window on a time step too small, with ngspice naming xbias.nc, and the row went unmeasured. The
bisection had brought the threshold within 1.5 mV of the integrated value, so the latch regenerated
from a small input across a 10 ns step. Rerun on its own, the same sample finished with steps of at
most 5 ns and of at most 2 ns, and both gave the windows of the 10 ns run within 3 uV. The bench now
steps at most 2 ns, which took about the same time as 5 ns, and all 30 samples give a sigma of
0.40% (extracted gm_cell, comparator on its schematic).

With the second cut of gm_cell drawn and extracted, the whole sign-off run left the
comparator_offset row without a value: sample 4 at tt stopped in its first window, 1 ns after
int_rst fell, on a time step too small at a node between two segments of Gr's common-mode sense
resistor. With steps of at most 1 ns, the next whole run (trim units at 0.98, so other mismatch
draws) stopped sample 7 at the release of int_rst and sample 8 at the chopper's swap, at the same
kind of node. Each window was rerun on its own from the netlist of the run, copied: node voltages
printed up to the failure move smoothly, and the failure stayed with steps of 0.25 ns, the
trapezoidal method, reltol 1e-5, a larger trtol, vntol 1e-7, chgtol 1e-16 and slower or faster
edges, so it is not a step in the circuit. It went away with the KLU solver in place of ngspice's
sparse solver, with abstol at 1e-10 and with a 1e12 Ohm shunt on every node, which points at the
linear solve of nodes with 0.3 fF on chains of 100 kOhm segments. The loop benches already use KLU,
and the comparator bench now does too, with steps of at most 2 ns as before.
