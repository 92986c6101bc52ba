# MODILP

MODILP is a fully differential third-order Butterworth gm-C low-pass filter for the baseband of an
industrial wireless-sensor receiver on IHP SG13G2. Its 1 MHz cut-off is calibrated at power-up: a
replica gm-C integrator, a StrongARM comparator and a successive-approximation search set one
5-bit trim code that scales every transconductor. The transconductor is the flipped
super-source-follower cell of Realized Gm-C Filter 3 (Analog Filters in Nanometer CMOS, Sections
4.2 and 5.6.3), ported to the kit's 1.2 V devices, rppd resistors and cap_cmim capacitors.

```
          Ga          Gc          Ge
 inp/inn ──>── v1 ──>──── v2 ──>──── v3 ──┬──> outp/outn
          C1 ┤ Gb: v1→v1   C2 ┤ Gd: v3→v2  C3 ┤ Gq: v3→v3

          Gr                     StrongARM
 refp/refn ──>── int (Cr, reset) ──>──┤├──<── thp/thn
                                       │ cmp
 clk, rst_n ──> sar ──> code[4:0] to Ga..Gq and Gr, int_rst, strobe, done
 iref ──> bias ──> one current per cell, vcm, vcmr
```

## Results

Every figure below comes from the schematic netlists (the drawn gm_cell is not used by these rows
yet). The worst case of
each row is the CI's `signoff run signoff/modilp.toml`, and the figures at each corner come from
`signoff sim signoff/modilp.toml BENCH --corner C`, which gave the same values. The corners are
tt (1.2 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case passives) and fast (ff, 1.26 V, 105 C,
best-case passives).

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| cut-off after calibration | 0.95 to 1.05 MHz | 1.000 | 1.009 | 0.990 | trim |
| cut-off with the calibration sources at the datasheet's limit | 0.95 to 1.05 MHz | 1.000 | 1.009 | 1.011 | trim |
| settled code | 1 to 30 | 13 | 24 | 3 | top |
| attenuation at 4 MHz | at least 30 dB | 36.2 | 36.0 | 36.5 | trim |
| HD3, 300 mVpp at 200 kHz | at most -40 dBc | -66.9 | -43.2 | -59.4 | top |
| tone gain at 200 kHz | within 0.5 dB (tt), 1 dB | -0.16 | -0.42 | -0.18 | top |
| code held after done | 1 | 1 | 1 | 1 | top |
| start-up of every common mode | at most 5 us | 2.55 | 2.08 | 2.81 | top |
| supply current | at most 2.5 mA (tt) | 1.80 | 1.89 | 1.79 | top |
| least super-source-follower phase margin | at least 45 deg | 82.7 | 85.4 | 83.1 | ssf_loop |
| the same, one gm_cell loaded by its next stage (signoff/gm_cell.toml) | at least 45 deg | 86.4 | 89.4 | 85.7 | cell_loop |
| least CMFB phase margin | at least 45 deg | 53.4 | 50.4 | 47.5 | cmfb_loop |
| input-referred noise, 10 kHz to 1 MHz, .noise estimate | at most 150 uVrms (slow, 105 C) | | 147.0 | | trim |
| replica-to-filter gm mismatch, sigma of 30 samples | at most 1.667% | 0.85 | | | gm_match |
| comparator offset of the threshold, sigma of 30 samples | at most 1.667% | 0.39 | | | comparator |
| cut-off error with 3 sigma of mismatch | at most 5% | 3.8 (worst corner) | | | goal |

The stretch row for HD3 with extracted transconductors (at most -50 dBc) is missed at slow on the
schematic, at -43.2 dBc. Stretch rows are printed and gate nothing.

The comparator offset has a mean of +1.2% at tt, which the trim bench includes at every corner.
The runs at the crossings (slow silicon at 105 C, fast silicon at -40 C and 1.14 V) are in
doc/notes/crossings.md. A top run takes about 5 minutes on one thread.
The Verilog-A model, the logic bench, the OpenROAD flow and the planted circuit and logic faults
are not built yet. gm_cell is drawn, clean in KLayout and Magic DRC and matched by LVS
(doc/notes/layout.md). They and every other open item stand in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | signal around vcm, 300 mVpp differential |
| outp, outn | output | filtered signal, at most 0.5 pF a side |
| vcm | output | input common mode for the driving stage |
| iref | input | 10 uA reference current |
| refp, refn | input | 125 mV floating calibration reference, at most 2 kOhm and 20 pF a pin, matched to thp and thn as the datasheet states |
| thp, thn | input | 396.6 mV floating calibration threshold, at most 2 kOhm and 20 pF a pin |
| clk | input | 32 MHz clock |
| rst_n | input | low resets; a calibration starts when it rises |
| code[4:0], done | output | trim code, calibration done |

## Design files

| path | contents |
|---|---|
| cells/ | leaf cells gm_cell, bias, strongarm (hand-written SPICE) |
| circuit/ | filter, replica, calibration, logic drivers and the top level modilp |
| rtl/ | the search logic sar (SystemVerilog) and its d_cosim wrapper |
| benches/ | ngspice benches and their measurement scripts |
| measure/ | measurement code shared by the benches |
| layout/ | the gdstk script that draws gm_cell, and the Magic DRC script |
| scripts/ | gm/ID tables, headroom margins, comparator characterisation, layout rules, finger merge of the extraction, excess-phase split of the cut-off |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, datasheet and design notes |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with venv,
the IHP SG13G2 PDK under `PDK_ROOT`, KLayout and Magic, and `signoff`, the sign-off command. gdstk
and KLayout's Python module (klayout) come from the package index into the project's venv.
`signoff run` ends with a verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is an open item in `signoff/pending`.

## Use

`make sim` builds the logic library and runs the whole circuit at the typical corner, printing its
figures (`make sim CORNER=slow` for another corner). `make check` runs the project's tests, builds
build/gds/gm_cell.gds (`make layout`), runs Magic's DRC on it (`make drc-magic`) and writes the
merged extraction that signoff simulates (`make extracted`), then runs `signoff run` on every
configuration in `signoff/`, then `make layout-rules`, which measures LU.b and the wide-metal
spacing rules on the GDS (doc/notes/layout_rules.md). `make extract-time` compares the simulation
time of the extracted cell with the schematic, and `make layout-png` draws doc/gm_cell_layout.png.
`make excess-phase CORNER=C CODE=N` splits the filter's cut-off above gm/(2 pi C) into the cells'
excess phase and the rest (doc/notes/excess_phase.md).
`.ci/run` installs what the project uses and calls `make check`. On a clean clone with an empty
HOME and 8 cores, the whole CI took 8 minutes 19 seconds of wall time (44 CPU minutes), of which
`signoff run` took about 6.5 minutes and the project's tests 1.5 minutes. It ended with SIGNOFF
OPEN, in a run made before the layout targets and `make layout-rules` were part of `make check`.
