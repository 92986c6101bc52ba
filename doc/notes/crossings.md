# Runs at the crossings

The signed-off corners are tt, slow (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, 105 C). The
specification's ranges also allow slow silicon hot and fast silicon cold at low supply, so each
block's bench was run once at those two crossings, outside CI, with the extracted gm_cell:

- slow_hot: `signoff sim signoff/modilp.toml BENCH --corner slow --at temp=105`
- fast_cold: `signoff sim signoff/modilp.toml BENCH --corner fast --at temp=-40 --at vdd=1.14`

cell_loop runs from signoff/gm_cell.toml in the same way. The comparator and gm_match benches ran
without mismatch samples (`--samples 0`).

| figure | limit | slow_hot | fast_cold |
|---|---|---|---|
| settled code (top) | 1 to 30 (target 2 to 29) | 28 | 2 |
| code held (top) | 1 | 1 | 1 |
| tone gain at 200 kHz (top) | within 1 dB | -0.17 dB | -0.15 dB |
| HD3 (top) | at most -40 dBc (stretch -50) | -65.5 | -53.7 |
| start-up (top) | at most 5 us | 2.04 us | 2.25 us |
| supply current (top) | | 1.88 mA | 1.60 mA |
| cut-off after calibration (trim) | 0.95 to 1.05 MHz | 1.0210 | 0.9838 |
| the same, sources at the datasheet's limit (trim) | 0.95 to 1.05 MHz | 1.0360 | 0.9838 |
| attenuation at 4 MHz (trim) | at least 30 dB | 36.0 | 36.8 |
| noise, .noise estimate (trim) | at most 150 uVrms (target 120) | 111.2 | 99.7 |
| 1/f share of the output noise power (trim) | | 48.7% | 62.0% |
| least super-source-follower margin (ssf_loop) | at least 45 deg | 79.5 | 77.5 |
| least follower margin of one drawn cell (cell_loop) | at least 45 deg | 82.4 | 80.6 |
| least CMFB margin (cmfb_loop) | at least 45 deg (target 55) | 61.1 | 57.3 |
| least saturation margin (saturation) | at least 0 mV | -13.3 mV | 36.2 mV |
| comparator offset, nominal | | 1.32% | 1.26% |
| replica-to-filter gm mismatch, nominal | | -0.04% | -0.08% |

These are the second cut's figures (noise note, "Second cut: flicker noise"; headroom note,
"Second cut"), with the trim units at 1.07/0.78 (trim-step note) and Cr's devices at 68.52 um
square (cr_centre note, "Second cut"), with the circuits and benches of the whole sign-off run
that the README names. Every row of
the specification holds at both crossings without mismatch, and the codes land at 28 and 2, inside
the target of 2 to 29. With mismatch, the cut-off row is missed at slow_hot (Calibration sources
with mismatch, below). The saturation row is missed at slow_hot, where the nmos output cascodes are 13.3 mV and the
X sinks 13.1 mV short (F4 of the design review's fourth review); at fast_cold the least margin,
36.2 mV in the output sinks, misses only the 50 mV that the project holds tt to. HD3 at fast_cold
fell from the first cut's -57.2 dBc to -53.7 dBc and still meets the stretch figure of -50 dBc.

## Calibration sources with mismatch

The cut-off row adds mismatch, so each corner and crossing was also calibrated with the decision
point moved by three sigma of the gm and comparator mismatch of the whole sign-off run that the
README names (0.41% and 0.53%, 2.01% in root sum of squares). The threshold source is scaled by
1.0201 or 0.9799 for this, and the sources sit at the pin table's limit in the order that moves the
cut-off the same way: 2 kOhm on the reference and 1.8 kOhm on the threshold upwards, the reverse
downwards. Each case is one run of the trim bench's hand-run option, which calibrates once and
runs the filter's response at the settled code. header.spice and cells.spice are copied from the
run folder of the trim bench at the corner into a folder F, and then

    SIGNOFF_DIR=F SIGNOFF_HEADER=F/header.spice SIGNOFF_NETLIST=F/cells.spice SIGNOFF_VDD=1.14 \
      build/venv/bin/python benches/trim.py sources 2000 1800 1.0201

takes about 2 minutes. The table gives the code and the cut-off in MHz, with the extracted gm_cell
and the bw switches of the 2 MHz mode, which the table above predates (slow_hot 1.0215 against
1.0210 MHz, fast_cold 0.9837 against 0.9838 MHz with 1 kOhm sources).

| case | tt | slow | fast | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 1 kOhm sources, no shift (trim bench) | 14, 1.0054 | 23, 0.9816 | 4, 0.9945 | 28, 1.0215 | 2, 0.9837 |
| up: limit sources, threshold x 1.0201 | 15, 1.0239 | 25, 1.0124 | 6, 1.0392 | 30, 1.0515 | 3, 1.0065 |
| down: limit sources, threshold x 0.9799 | 12, 0.9685 | 22, 0.9661 | 3, 0.9723 | 27, 1.0067 | 1, 0.9608 |

slow_hot misses the 1.05 MHz limit upwards, and it does so with matched 1 kOhm sources as well
(code 30, 1.0515 MHz at 1.0201), so no narrower source limit holds this case. Scales bisected at
slow_hot put the step from code 29 to code 30 between 1.0159 and 1.017 with 1 kOhm sources and
between 1.012 and 1.0125 with the limit's sources. The comparator's three sigma alone (1.0159)
keeps code 29 (1.0365 MHz) with matched sources.

The shift of the decision point at the limit was read from the first window of each calibration,
which runs at code 16 whatever the sources: its integral over the threshold at the strobe is
0.838528 with 1 kOhm sources and 0.834815 with the limit's, at slow_hot and no shift. That is a
shift of 0.445%, under the 0.454% that the datasheet's estimate gives (Calibration pins).

A smaller Cr moves every decision point down alike, as a smaller threshold scale does. With the
scale at 0.99, which stands in for Cr 1% smaller, slow_hot upwards settles code 29 (1.0365 MHz) but fast_cold
downwards settles code 0 (0.9378 MHz). Bisected in the same way, slow_hot upwards keeps code 29 up
to 1.0122 and fast_cold downwards keeps code 1 down to 0.9707, so a decision point moved down by
0.77 to 0.94% would hold both crossings. slow downwards then settles code 21 at 0.9509 MHz (scales
0.9722, 0.9711, 0.9701 and 0.9681), 0.09% above the limit, and tt would land at 0.9871 MHz (code
13). Cr was not moved, because that re-centring does not touch the cause below and leaves slow with
less margin than the mismatch term moved by between the last two whole sign-off runs (1.94% to
2.01%). fast downwards was not run at such a centring.

slow_hot lands 2.2% high before any mismatch. The replica's ramp droops more there: over the last
fifth of each window its slope is 2.4 to 3.4% below that of the first fifth, against 1.2 to 2.1% at
the corners and at fast_cold (calibration records of the trim bench runs above), so the search
needs more gm at slow_hot. The cell's small-signal output conductance (1.07 against 0.87 uS at slow,
excess-phase note) accounts for only about 0.2 points of that difference. slow_hot is also where the
cells' output stack is short of headroom (saturation_slow_hot), but which device of Gr loses
current at the ends of the ramp was not traced.

In the first cut (gate-switched trim, then drain switches and Cr re-centred) slow_hot settled at
code 28 or 29 with 1.010 to 1.025 MHz and 136.3 to 140.1 uVrms, fast_cold at code 2 with
0.967 MHz and 122 uVrms, and the saturation margin was -31.7 mV at slow_hot and 25.5 mV at
fast_cold; the table of that cut is in the history of this note.
