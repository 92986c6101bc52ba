# Cr re-centred after the drain-switched trim

## Failure

The first whole CI run after the trim switches moved to the branch drains ended with the goal
cutoff_error_with_mismatch_pct at 5.13% against 5%. The goal adds the worst cut-off error after
calibration at tt, slow and fast to three sigma of the replica-to-filter gm mismatch and the
comparator offset, in root sum of squares.

| part | run | value |
|---|---|---|
| cut-off after calibration | trim bench, tt, slow, fast | 0.9926, 0.9804, 0.9840 MHz (codes 14, 24, 4) |
| worst error | | 1.96% (slow) |
| gm mismatch, sigma of 30 samples | gm_match, tt | 0.97% |
| comparator offset, sigma of 30 samples | comparator, tt | 0.42% |

## Cause

All three corners settled below 1 MHz, so the calibration sat about 1% low against its design
window of -1.2% to +1.0% around the decision point. The trim bench's window-end figures show where
the comparator decides: at every corner the accepted and rejected codes place the trip point
between +4.3 and +6.6 mV over the nominal threshold, about 1.3% of it, so the search keeps one
code less than the replica's integral alone would allow whenever the next code lies within that
margin.

The mismatch sigma also rose, from 0.54% in the previous CI run to 0.97%. Runs of gm_match with
30 samples on the schematic gave 0.82% with the gate-switched trim and 0.68% with the drain
switches, so the switch is not its cause. Each netlist draws its own fixed-seed mismatch, and a
sigma from 30 samples has a standard error of about 13%, so the figures of 0.54% and 0.97% lie on
either side of a sigma near 0.75%, which is over the 0.5% that the plan's budget gave the gm
mismatch (three sigma of 1.5%).

## Fix

Cr's four devices went from 68.66 to 69.04 um square (1.1% more capacitance), which lowers the
replica's integral at the end of the window by about 4.4 mV and moves the search's landing up by
the same share. `signoff sim signoff/modilp.toml trim --corner C` then gives:

| corner | code | cut-off (MHz) | error |
|---|---|---|---|
| tt | 14 | 0.9926 | -0.74% |
| slow | 25 | 0.9955 | -0.45% |
| fast | 5 | 1.0062 | +0.62% |
| slow, 105 C (the noise row's run, the slow_hot crossing) | 29 | 1.0248 | +2.48% |

With the mismatch figures above the goal becomes 0.74 + 3 x 1.06 = 3.9%. The crossing slow_hot
now settles at code 29, the top of the target of codes 2 to 29 and one code inside the
specification's row of 1 to 30.

The gm mismatch itself is not reduced here. Halving it needs about four times the gate area in
M2, the output mirror and the trim branches, which would load the gate bus and the follower loop
and redraw the cell.

## Second cut

The second cut's larger PMOS unit on gp and gn raised the cells' excess phase (excess-phase note),
so Cr was centred again on the extracted second-cut cell. Each row ran the trim testbench
(`signoff sim signoff/modilp.toml trim --corner C`, the crossings as in the crossings note).

| Cr device (um square) | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 69.38 | not kept | not kept | not kept | 30, 1.0581 | not run |
| 68.52 | 13, 0.9903 | 23, 0.9869 | 4, 0.9961 | 28, 1.0277 | 2, 0.9844 |
| 68.52, trim units at 0.98 (trim-step note) | 14, 1.0051 | 23, 0.9811 | 4, 0.9947 | 28, 1.0210 | 2, 0.9838 |

(code, cut-off in MHz; "not kept" marks runs of that step whose figures were not recorded). At
69.38 um slow silicon at 105 C settled at code 30 and missed the 1.05 MHz limit. At 68.52 um (1.5%
less area) every corner and crossing lies within -1.6% and +2.8%. With the trim units at 0.98 the
worst of tt, slow and fast is -1.89% at slow, and the whole sign-off run that the README names
gives sigmas of 0.51% (gm mismatch) and 0.40% (comparator offset) over 30 samples, so the goal
cutoff_error_with_mismatch_pct is 1.89 + 3 x (0.51^2 + 0.40^2)^0.5 = 3.82%, against 5%.
