# Cut-off after calibration lands high

The trim testbench (benches/trim.py) runs the power-up calibration on transistors, reads the settled code, and then measures the filter's .ac response and .noise at that code. On the schematic netlists, the cut-off lands 7% to 14% above 1 MHz at every signed-off corner, against the specification's limit of 1.00 MHz within 5%. Attenuation at 4 MHz and noise are met.

## Results

The rows come from `signoff sim signoff/modilp.toml trim --corner CORNER --samples 0` at tt, slow and fast on the schematic, which also runs each corner at 105 C for the noise row. The replica's differential output at the start of every window is within 0.02 mV of zero at every corner.

| corner | code | fc (MHz) | attenuation at 4 MHz (dB) | noise (uVrms) |
|---|---|---|---|---|
| tt, 27 C | 18 | 1.090 | 34.0 | 129.3 |
| slow, -40 C | 28 | 1.070 | 34.6 | 150.1 |
| slow, 105 C | 31 | 1.067 | 34.5 | 144.7 |
| fast, 105 C | 10 | 1.141 | 32.9 | 124.2 |

The noise row is judged at slow, 105 C only. It is a .noise estimate at the settled code, since ngspice has no periodic noise analysis.

## Causes

Two errors add up, and each is larger than the cut-off budget allows for it.

The comparator trips well past the threshold. The testbench prints the replica output less the threshold at the end of every window (`window_end_over_threshold_mv_b4` to `_b0`). A positive value must clear the bit under trial. The table lists the largest value at which the bit was kept and the smallest value at which it was cleared.

| corner | largest kept (mV) | smallest cleared (mV) | share of the 389 mV threshold |
|---|---|---|---|
| tt | 16.0 | 22.4 | 4% to 6% |
| slow | 5.6 | 11.0 | 1.4% to 2.8% |
| fast | 31.4 | 39.0 | 8% to 10% |

The replica also integrates slower than the filter responds. At the settled code the replica's integrated value implies a cut-off of 1.052 MHz at tt, 1.025 MHz at slow and 1.092 MHz at fast, while the .ac response at the same code gives 1.090, 1.070 and 1.141 MHz. The gap is 3.7% to 4.5% against a budget of 1.2%. The filter's response is Butterworth within 0.2 dB up to 4 MHz, so the gap is not a change of shape.

Probes at tt and code 16 narrow it down:

- A DC sweep of one gm_cell gives 204.6 uS with its outputs at vcm and 204.5 uS with them at vcmr, linear within 0.1% up to 130 mV, so neither the replica's output common mode nor the size of the reference moves its transconductance.
- Gr's gates see 122.45 mV on average over the window, the reference less the 1 kOhm and 50 kOhm divider, as intended.
- The replica output rises at 0.787 mV/ns in mid-window. With 204.6 uS that is the slope of 31.8 pF, against 31.2 pF drawn for Cr. The filter's cut-off at the same code (1.054 MHz) corresponds to 30.9 pF a node.
- Removing the comparator from the replica output raised the integrated value by 0.2% only, so the comparator's input capacitance does not explain the gap.

## Fix

The comparator now has a static preamplifier ahead of the latch, with one pair comparing intp
with thp and the other intn with thn (see the comparator note), so the strobe no longer kicks the
replica's common mode and the trip point lies within a few mV of the threshold.

The replica-to-filter gap was taken into Cr. Gr is chopped at mid-window, which costs about 1.7%
of the charge at each swap, and the filter's -3 dB point lies about 3.7% above what the replica's
integration gives at the same code (3.0% at tt, 4.4% at slow and 4.0% at fast, from the runs
above with the new comparator). The halves of Cr are now 98.6 um square against 102 um in the
filter, which takes 4.7% and centres the three corners on 1 MHz. A share of the gap is the cells'
excess phase in the biquad, which lifts its -3 dB point above gm/(2 pi C). doc/notes/excess_phase.md
separates that share from the rest.

With both fixes, `signoff sim signoff/modilp.toml trim --corner C` on the schematic gives:

| corner | code | fc (MHz) | attenuation at 4 MHz (dB) | noise (uVrms) |
|---|---|---|---|---|
| tt, 27 C | 13 | 1.000 | 36.2 | 132.5 |
| slow, -40 C | 24 | 1.009 | 36.0 | 154.3 |
| slow, 105 C | 28 | 1.024 | 35.6 | 147.0 |
| fast, 105 C | 3 | 0.990 | 36.5 | 130.9 |

The noise row is judged at slow, 105 C only, where 147.0 uVrms leaves 2% under the limit.
