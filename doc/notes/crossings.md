# Runs at the crossings

The signed-off corners are tt, slow (ss, 1.14 V, -40 C) and fast (ff, 1.26 V, 105 C). The
specification's ranges also allow slow silicon hot and fast silicon cold at low supply, so each
block's bench was run once at those two crossings, outside CI, on the schematic:

- slow_hot: `signoff sim signoff/modilp.toml BENCH --corner slow --at temp=105`
- fast_cold: `signoff sim signoff/modilp.toml BENCH --corner fast --at temp=-40 --at vdd=1.14`

The comparator and gm_match benches ran without mismatch samples (`--samples 0`).

| figure | limit | slow_hot | fast_cold |
|---|---|---|---|
| settled code (top) | 1 to 30 | 28 | 1 |
| code held (top) | 1 | 1 | 1 |
| tone gain at 200 kHz (top) | within 1 dB | -0.39 dB | -0.16 dB |
| HD3 (top) | at most -40 dBc | -48.4 | -62.0 |
| start-up (top) | at most 5 us | 2.39 us | 2.27 us |
| supply current (top) | | 1.95 mA | 1.67 mA |
| cut-off after calibration (trim) | 0.95 to 1.05 MHz | 1.024 | 0.980 |
| attenuation at 4 MHz (trim) | at least 30 dB | 35.6 | 36.7 |
| noise, .noise estimate (trim) | at most 150 uVrms | 147.0 | 120.5 |
| least super-source-follower margin | at least 45 deg | 86.4 | 80.3 |
| least CMFB margin | at least 45 deg | 56.7 | 50.7 |
| comparator offset, nominal | | 1.31% | 1.25% |
| replica-to-filter gm mismatch, nominal | | -0.08% | -0.14% |

Every row holds at both crossings. The code at fast_cold lands at 1, one step above the end of
the range, and slow_hot at 28, three steps under it. The trim range is therefore only just wide
enough for the spread of rppd, cap_cmim and the devices. Widening it (more trim units, or a
larger code-0 mirror ratio with a smaller step) is the fix, and it is open.
