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
the specification holds at both crossings, and the codes land at 28 and 2, inside the target of 2
to 29. The saturation row is missed at slow_hot, where the nmos output cascodes are 13.3 mV and the
X sinks 13.1 mV short (F4 of the design review's fourth review); at fast_cold the least margin,
36.2 mV in the output sinks, misses only the 50 mV that the project holds tt to. HD3 at fast_cold
fell from the first cut's -57.2 dBc to -53.7 dBc and still meets the stretch figure of -50 dBc.

In the first cut (gate-switched trim, then drain switches and Cr re-centred) slow_hot settled at
code 28 or 29 with 1.010 to 1.025 MHz and 136.3 to 140.1 uVrms, fast_cold at code 2 with
0.967 MHz and 122 uVrms, and the saturation margin was -31.7 mV at slow_hot and 25.5 mV at
fast_cold; the table of that cut is in the history of this note.
