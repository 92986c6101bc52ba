# Excess phase and the cut-off

The filter's -3 dB point would lie at gm/(2 pi C) with ideal cells and the integrating capacitors
alone. Each node also carries the inputs and outputs of its cells, the grounded common-mode
capacitors, its wire and, at the output, the next stage, which lower the cut-off, and the cells'
output conductance damps the biquad. The cells' gm lags its input by about one degree at 1 MHz,
which raises the biquad's Q and lifts the cut-off. The replica integrates a DC reference, so it sees
neither the lag nor the filter's node capacitance. This note separates these shares at the code the
calibration settles at.

## Method

`make excess-phase CORNER=C` runs scripts/excess_phase.py at one corner. Without `CODE=N` it first
runs the trim testbench's calibration to find the settled code. The script makes four kinds of run.

1. The trim testbench's filter deck at the code gives the filter's .ac cut-off and the level at
   which its nodes sit.
2. One gm_cell, fed by the bias block and driven with the code through the kit drivers, has its
   inputs held at that level and its outputs open at DC, so that its own CMFB sets them as in the
   filter. Two .ac runs from 10 kHz to 10 MHz, one with 1 V differential at the input and one with
   1 A injected differentially into the output, give the differential Y11, Y12, Y21 and Y22.
3. The passive elements of circuit/filter.spice, with the testbench's source and output load from
   benches/stimulus.spice, are simulated in .ac with every node held. This gives each node's
   admittance, the source's injection and, from a copy in the same run, the integrating capacitors
   alone. No capacitor value is retyped, so the kit's corner applies to every MIM device.
4. The ladder is built in numpy from the gm_cell instances of circuit/filter.spice, with each cell's
   Y parameters stamped with the signs of its crossed pins, and solved at every frequency.

The model is solved for the cases below. Each share is the ratio of the cut-offs of two neighbouring
cases, less one.

| case | cell admittances | figure |
|---|---|---|
| measured | Y11, Y12, Y21 and Y22 as simulated | fc_model_mhz |
| fixed gm | Y21 held at its real value at 10 kHz | fc_fixed_gm_mhz |
| conductance only | also Y11, Y12 and Y22 held at their real values at 10 kHz | fc_conductance_only_mhz |
| ideal cells | Y21 at 10 kHz, no Y11, Y12 or Y22, every capacitor of the filter kept | fc_ideal_cells_mhz |
| gm/C | gm(0)/(2 pi C), C being the integrating capacitors of one node | fc_gm_over_c_mhz |

| share | ratio |
|---|---|
| excess phase | measured / fixed gm |
| cell capacitance | fixed gm / conductance only |
| output conductance | conductance only / ideal cells |
| common-mode capacitors, wires and load | ideal cells / gm/C |
| model residual | filter testbench / measured |

The five ratios multiply to the filter testbench's cut-off over gm(0)/(2 pi C), so the distance of
the cut-off from gm/C is fully accounted.

## Results, second cut

The second cut (noise note, "Second cut: flicker noise") drew M2, the output mirror and the trim
branches from a PMOS unit of 1.09/0.78 in place of 0.7/0.5, which loads the gate buses gp and gn
with 2.4 times the gate area. The table comes from `make excess-phase CORNER=C CODE=N` on the
extracted second-cut cell (build/extracted/gm_cell_merged.spice), with its trim units at 1.07/0.78
(trim-step note) and Cr's devices at 68.52 um square, at the codes that `signoff sim signoff/modilp.toml trim --corner C` settled at
(slow_hot: `--corner slow --at temp=105`; fast_cold: `--corner fast --at temp=-40 --at vdd=1.14`).
The filter testbench's cut-offs are that bench's.

| figure | tt | slow | fast | slow_hot | fast_cold |
|---|---:|---:|---:|---:|---:|
| code | 14 | 23 | 4 | 28 | 2 |
| gm(0) (uS) | 192.9 | 208.6 | 171.2 | 214.0 | 171.2 |
| lag of gm at 1 MHz (degrees) | 1.37 | 1.09 | 1.60 | 1.60 | 1.17 |
| cell input capacitance, differential (pF) | 0.071 | 0.065 | 0.077 | 0.069 | 0.073 |
| cell output capacitance, differential (pF) | 0.178 | 0.185 | 0.171 | 0.188 | 0.170 |
| cell output conductance (uS) | 0.79 | 0.87 | 0.81 | 1.07 | 0.67 |
| integrating capacitors of a node (pF) | 30.72 | 33.78 | 27.66 | 33.80 | 27.65 |
| cut-off, filter testbench (MHz) | 1.0051 | 0.9811 | 0.9947 | 1.0210 | 0.9838 |
| cut-off, model (MHz) | 1.0051 | 0.9810 | 0.9948 | 1.0210 | 0.9837 |
| gm(0)/(2 pi C) (MHz) | 0.9993 | 0.9826 | 0.9852 | 1.0077 | 0.9854 |
| excess phase (%) | +4.02 | +3.15 | +4.60 | +4.76 | +3.35 |
| cell capacitance (%) | -1.39 | -1.28 | -1.49 | -1.30 | -1.48 |
| output conductance (%) | -0.27 | -0.28 | -0.31 | -0.33 | -0.26 |
| common-mode capacitors, wires and load (%) | -1.68 | -1.68 | -1.70 | -1.68 | -1.70 |
| model residual (%) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| filter testbench against gm(0)/(2 pi C) (%) | +0.58 | -0.16 | +0.97 | +1.32 | -0.17 |

The model's magnitude lies within 0.02 dB of the filter testbench's up to 4 MHz at every corner
and crossing. The excess-phase share spreads from +3.15% (slow) to +4.76% (slow_hot), 1.6 points,
against 1.7 points over tt, slow and fast in the first cut, while the capacitive and conductance
shares move by less than 0.25 points. Against the first cut the lag rose at tt and fast (1.00 to
1.37 and 1.10 to 1.60 degrees) and fell at slow (1.59 to 1.09 degrees), where the second cut also
moved the common mode from about 0.37 V to 0.41 V (vcm's new replica, headroom note, attempt 6).
The runs made do not separate the two changes at slow. The corners changed places: slow is now the
lowest and fast and slow_hot the highest.

## Spread and the gate area on gp

Cr sets a capacitance ratio and cannot follow a phase, so the excess-phase spread and the code's
quantization (about 2% of gm a code) are what remain of the cut-off error after calibration, and
both come out of the 5% budget together with three sigma of the gm mismatch and the comparator
offset. A larger unit on gp and gn trades in two directions at once:

- its 1/f noise falls as 1/(W L), which the dynamic-range row needs (noise note, attempts 3 to 6);
- its gate capacitance lowers the follower loop's pole, which raises the lag and lifts the
  calibrated cut-off at the corner where the loop is slowest. On the schematic at slow and 105 C the
  unit at 1.73 times 0.7/0.5 came within 0.4% of the 1.05 MHz limit (noise note, attempt 6), and
  the first cut's 1.4/1 trial unit moved it to 1.09 MHz;
- the gm mismatch falls with gate area: gm_match at tt gave a sigma of 0.35% over 30 samples on the
  second cut before its trim units went to 0.98 (`signoff sim signoff/modilp.toml gm_match --corner
  tt`) and 0.51% in the whole sign-off run that the README names, whose changed netlist draws other
  samples from the same seeds, against 0.97% in the first cut's CI run.

The second cut chose the unit at 1.56 times 0.7/0.5 (1.09/0.78): it is the smallest step that
reached the dynamic-range figure at tt on the schematic, and it leaves slow silicon at 105 C at
1.021 MHz on the extracted cell, 2.8% under the limit, where 1.73 times left 0.4% on the
schematic. With Cr re-centred (cr_centre note, "Second cut") the whole sign-off run gives the goal
cutoff_error_with_mismatch_pct as 1.89 (slow, 0.9811 MHz) + 3 x (0.51^2 + 0.40^2)^0.5 = 3.82%,
against 5%. The crossings lie at -1.62% (fast_cold) and +2.10% (slow_hot); the goal is judged at
tt, slow and fast only.

## Results, first cut

The table comes from `make excess-phase CORNER=tt`, `CORNER=slow` and `CORNER=fast` on the extracted
first-cut cell, with Cr re-centred for it. The calibration settled at the codes that
`signoff sim signoff/modilp.toml trim --corner C` gave, and the filter testbench's cut-offs are
that bench's.

| figure | tt | slow | fast |
|---|---:|---:|---:|
| code | 13 | 25 | 4 |
| gm(0) (uS) | 189.5 | 213.8 | 171.6 |
| lag of gm at 1 MHz (degrees) | 1.00 | 1.59 | 1.10 |
| cell input capacitance, differential (pF) | 0.071 | 0.065 | 0.078 |
| cell output capacitance, differential (pF) | 0.177 | 0.185 | 0.170 |
| cell output conductance (uS) | 0.84 | 0.96 | 0.85 |
| integrating capacitors of a node (pF) | 30.72 | 33.78 | 27.66 |
| cut-off, filter testbench (MHz) | 0.9761 | 1.0198 | 0.9829 |
| cut-off, model (MHz) | 0.9762 | 1.0199 | 0.9829 |
| gm(0)/(2 pi C) (MHz) | 0.9817 | 1.0075 | 0.9875 |
| excess phase (%) | +2.88 | +4.62 | +3.14 |
| cell capacitance (%) | -1.40 | -1.29 | -1.52 |
| output conductance (%) | -0.29 | -0.30 | -0.33 |
| common-mode capacitors, wires and load (%) | -1.69 | -1.68 | -1.69 |
| model residual (%) | -0.01 | 0.00 | 0.00 |
| filter testbench against gm(0)/(2 pi C) (%) | -0.57 | +1.22 | -0.47 |

The model's magnitude lies within 0.02 dB of the filter testbench's up to 4 MHz at every corner.
|gm| at 1 MHz is within 0.04% of gm(0), so the excess-phase share is phase, not roll-off. The lag
grows in proportion to frequency, as from a single pole at 57 MHz (tt), 36 MHz (slow) and 52 MHz
(fast). When all six cells lag alike by a small angle, the ladder's cut-off rises by 5/3 of that
angle in radians. With the lag at the cut-off this gives +2.85%, +4.71% and +3.14%, in line with
the shares above.

Before the trim range and the sink split changed, on the schematic cell at tt and code 13
(`scripts/excess_phase.py --corner tt --code 13 --netlist
cells/gm_cell.spice`), gm lags by 0.84 degrees at 1 MHz and the excess phase gives +2.48%, the cell
capacitance -1.15%, the output conductance -0.30% and the other capacitors -1.67%. The cut-off is
1.0090 MHz, 0.68% under gm(0)/(2 pi C). The layout adds 0.24 degrees of lag and 0.05 pF of output
capacitance.

A run took 52 to 58 s of wall time on one thread, about 40 s of it for the calibration. With the
code given it takes 8 s (schematic) to 18 s (extracted).

## Consequence for Cr (first cut)

At tt and fast the excess phase nearly cancels the extra node capacitance and the output
conductance, and the filter's cut-off lies within 0.6% of gm(0)/(2 pi C). The 3.0% (tt) to 4.4%
(slow) by which the filter lay above the replica's integration in the first cut
(doc/notes/cutoff_after_trim.md) is therefore mostly on the replica's side: the chopper's charge
loss at each swap (about 1.7%, doc/notes/replica_offset.md), Gr's output capacitance and the
comparator's inputs on Cr.

The spread between corners is the excess phase's. The capacitive and conductance shares move by
less than 0.25 points between corners, while the excess phase moves by 1.7 points, from 2.9% at tt
to 4.6% at slow. Cr sets a capacitance ratio, which cannot follow a phase, so it shifts the corners
together but cannot narrow them. With the first extracted cell the trim testbench gave 1.0138 MHz
(tt), 1.0504 MHz (slow) and 1.0271 MHz (fast), and slow missed the 1.05 MHz limit. Cr's halves were
then made 3% smaller, which centres the corners and crossings: the trim testbench now gives
0.976 (tt), 1.020 (slow) and 0.983 MHz (fast), 1.015 MHz at slow_hot and 0.967 MHz at fast_cold.
The rest of the spread is the code's quantization, a step of about 2.4% of gm. Narrowing the
spread would take less lag at slow.
