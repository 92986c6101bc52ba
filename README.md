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

Every figure below comes from the drawn and extracted gm_cell (build/extracted/gm_cell_merged.spice)
in the six filter cells and Gr, with the bias block, the comparator and the logic drivers on their
schematics, since only gm_cell is drawn. The figures at each corner come from
`signoff sim signoff/modilp.toml BENCH --corner C` (cell_loop from signoff/gm_cell.toml), and the
worst case of each row is judged again by the CI's `signoff run`. The corners are tt (1.2 V, 27 C),
slow (ss, 1.14 V, -40 C, worst-case passives) and fast (ff, 1.26 V, 105 C, best-case passives).

| figure | limit | tt | slow | fast | bench |
|---|---|---|---|---|---|
| cut-off after calibration | 0.95 to 1.05 MHz | 0.976 | 1.020 | 0.983 | trim |
| cut-off with the calibration sources at the datasheet's limit | 0.95 to 1.05 MHz | 0.994 | 1.020 | 0.983 | trim |
| settled code | 1 to 30 | 13 | 25 | 4 | top |
| attenuation at 4 MHz | at least 30 dB | 36.9 | 36.3 | 36.8 | trim |
| HD3, 300 mVpp at 200 kHz | at most -40 dBc (stretch -50 dBc) | -60.3 | -63.2 | -61.7 | top |
| tone gain at 200 kHz | within 0.5 dB (tt), 1 dB | -0.17 | -0.17 | -0.20 | top |
| code held after done | 1 | 1 | 1 | 1 | top |
| start-up of every common mode | at most 5 us | 2.44 | 2.59 | 2.81 | top |
| supply current | at most 2.5 mA (tt) | 1.72 | 1.81 | 1.71 | top |
| least super-source-follower phase margin | at least 45 deg | 75.1 | 75.4 | 76.6 | ssf_loop |
| the same, one drawn gm_cell loaded by its next stage (signoff/gm_cell.toml) | at least 45 deg | 78.0 | 78.9 | 78.2 | cell_loop |
| least CMFB phase margin | at least 45 deg | 63.9 | 59.1 | 56.9 | cmfb_loop |
| input-referred noise, 10 kHz to 1 MHz, .noise estimate | at most 150 uVrms (slow, 105 C) | | 140.1 | | trim |
| replica-to-filter gm mismatch, sigma of 30 samples | at most 1.667% | 0.54 | | | gm_match |
| comparator offset of the threshold, sigma of 30 samples | at most 1.667% | 0.40 | | | comparator |
| cut-off error with 3 sigma of mismatch (goal) | at most 5% | 4.4 (worst corner) | | | goal |
| least saturation margin in the signal path (the project's own row) | at least 0 mV, 50 mV at tt | 10.5 | -25.3 | -13.1 | saturation |

The saturation rows are open (doc/notes/headroom.md), as is the project's noise target of
130 uVrms. The runs at the crossings (slow silicon at 105 C, fast silicon at -40 C and 1.14 V) are
in doc/notes/crossings.md, and every row of the specification holds there too. A top run takes
about 11 minutes on one thread with the extracted cell. The Verilog-A model, the logic bench, the
OpenROAD flow and the planted model and logic faults are not built yet. They and every other open
item stand in `signoff/pending`.

gm_cell is 157.4 um by 382.2 um, clean in the kit's KLayout deck, in Magic's full rules and in the
project's LU.b and wide-metal checks, and matched by LVS (doc/notes/layout.md).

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
| flow/ | the OpenROAD flow of sar: configuration, constraints, per-corner timing and the bench's figures |
| benches/ | ngspice benches and their measurement scripts |
| measure/ | measurement code shared by the benches |
| layout/ | the gdstk script that draws gm_cell, and the Magic DRC script |
| scripts/ | gm/ID tables, headroom margins, comparator characterisation, layout rules, finger merge of the extraction, excess-phase split of the cut-off |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, datasheet and design notes |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with venv,
the IHP SG13G2 PDK under `PDK_ROOT`, KLayout, Magic and netgen, OpenROAD, Yosys with slang and the stock
OpenROAD flow under `FLOW_HOME`, and `signoff`, the sign-off command. gdstk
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
`make model-sweep` and `make model-spectra` run the Verilog-A model's trim-code sweep and long spectra at
every corner of scripts/kit.py, with the parameters of the extracted cell at that corner, and write
doc/model_records.md (the sweep also doc/plots/cutoff_vs_code.png).
`make flow` places and routes sar with the stock OpenROAD flow in build/flow/ and prints the bench flow's
figures (doc/flow.md).
`make cell` characterises one gm_cell at every code (doc/notes/cell.md), and `make headroom` gives
the stack margins from the gm/ID tables.
`.ci/run` installs what the project uses and calls `make check`. On a clean clone of commit 2a303b3
with an empty HOME and 8 cores, the whole CI took 934 s (15 minutes 34 seconds) of wall time: the
project's tests 1.5 minutes (302 passed, 3 listed misses), and `signoff run` on signoff/modilp.toml
about 12 minutes, of which the spec rows took 592 s and the planted circuit fault 145 s. It ended
with SIGNOFF PASS for gm_cell and SIGNOFF OPEN for modilp, whose every failure is an open item in
`signoff/pending`.
