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
 clk, rst_n, pd ──> sar ──> code[4:0] to Ga..Gq and Gr, int_rst, strobe, done
 iref ──> bias ──> one current per cell, vcm, vcmr
 pd ──> bias, node pull-downs, comparator (power-down)    bw ──> switches of C1..C3 (2 MHz)
```

## Results

The extracted column comes from the whole CI run named under Use, with the drawn and extracted
second cut of gm_cell (build/extracted/gm_cell_merged.spice) in the six filter cells and Gr, and
the bias block, the comparator and the logic drivers on their schematics, since only gm_cell is
drawn. The schematic column comes from `signoff sim signoff/modilp.toml trim model gm_match
--schematic` on the same circuits (commit 2b7b31c); the top and loop benches were not run on the
schematic. The model column comes from the Verilog-A model with parameters from the extracted
cell's block simulations at the same corner (model bench, and `make model-spectra` for HD3 and the
tone gain, doc/model_records.md). Each cell gives tt / slow / fast, where tt is 1.2 V and 27 C,
slow is ss, 1.14 V, -40 C with worst-case passives, and fast is ff, 1.26 V, 105 C with best-case
passives.

| figure | limit | schematic | extracted | model | bench |
|---|---|---|---|---|---|
| cut-off after calibration (MHz) | 0.95 to 1.05 | 0.987 / 0.983 / 0.994 | 1.0054 / 0.9816 / 0.9945 | | trim |
| the same, calibration sources at the datasheet's limit (MHz) | 0.95 to 1.05 | 1.005 / 0.999 / 1.016 | 1.0054 / 0.9969 / 1.0170 | | trim |
| settled code | 1 to 30 | | 14 / 23 / 4 | | top |
| attenuation at 4 MHz (dB) | at least 30 | 36.8 / 36.8 / 36.7 | 36.3 / 36.8 / 36.6 | | trim |
| HD3, 300 mVpp at 200 kHz (dBc) | at most -40 (stretch -50) | | -58.7 / -57.4 / -75.4 | -57.2 / -56.3 / -73.8 | top |
| tone gain at 200 kHz (dB) | within 0.5 (tt), 1 | | -0.146 / -0.155 / -0.170 | -0.175 / -0.177 / -0.199 | top |
| code held after done | 1 | | 1 / 1 / 1 | | top |
| start-up of every common mode (us) | at most 5 | | 2.46 / 2.50 / 2.82 | | top |
| supply current (mA) | at most 2.5 (tt); project's target 2.2 | | 1.732 | | top |
| least super-source-follower phase margin (deg) | at least 45 | | 78.4 / 78.1 / 80.2 | | ssf_loop |
| the same, one drawn gm_cell loaded by its next stage (deg) | at least 45 | | 81.3 / 81.6 / 81.5 | | cell_loop |
| least CMFB phase margin (deg) | at least 45 | | 59.4 / 55.2 / 57.8 | | cmfb_loop |
| input noise, 10 kHz to 1 MHz, slow at 105 C, .noise estimate (uVrms) | at most 150; project's target 120 | 111.1 | 111.1 | | trim |
| replica-to-filter gm mismatch, sigma of 30 samples (%) | at most 1.667 | 0.44 | 0.41 | | gm_match |
| comparator offset of the threshold, sigma of 30 samples (%) | at most 1.667 | | 0.53 | | comparator |
| cut-off error with 3 sigma of mismatch (goal, %) | at most 5 | | 3.86 | | goal |
| model cut-off against the transistors, worst of codes 0, 16, 31 (%) | at most 3 | 0.41 / 0.36 / 0.48 | | 0.44 / 0.37 / 0.56 | model |
| smallest cut-off step of the trim sweep (%) | at least 0.1 | 1.42 / 1.42 / 1.44 | | 1.42 / 1.41 / 1.42 | model |
| largest cut-off step of the trim sweep (%) | at most 2.5 | 2.43 / 2.41 / 2.45 | | 2.44 / 2.42 / 2.47 | model |
| dynamic range, 300 mVpp over 10 kHz to 1 MHz noise (dB) | stretch, at least 60 | 60.09 / 59.96 / 59.84 | | 60.09 / 59.96 / 59.85 | model |
| least saturation margin in the signal path (mV, the project's own row) | at least 0, 50 at tt | | 29.2 / 10.0 / 6.6 | | saturation |

The modes have rows of the project's own, all on the extracted gm_cell in the same run:

| figure | limit | extracted | bench |
|---|---|---|---|
| supply current in power-down, less the iref pin's current (uA) | at most 1 at tt | 0.41 | powerdown |
| wake-up after 20 us of power-down (us) | at most 5 | 2.39 / 1.90 / 2.78 | top |
| 2 MHz cut-off after calibration (MHz) | 1.90 to 2.10 | 2.008 / 1.946 / 1.994 | trim |
| attenuation at 8 MHz in 2 MHz mode (dB) | at least 30 | 37.1 / 37.6 / 37.5 | trim |
| HD3 in 2 MHz mode, 300 mVpp at 400 kHz (dBc) | at most -40 | -59.9 / -56.5 / -68.9 | trim |
| cut-off error after a change of bw with the code held (%) | at most 5 | 0.54 / 2.71 / 0.55 | trim |
| 2 MHz cut-off error with 3 sigma of mismatch (goal, %) | at most 5 | 4.73 | goal |

In the schematic column the model rows use a model fitted to the schematic cell. The logic and its
flow are judged once, on the RTL and the routed design:

| figure | limit | result | bench |
|---|---|---|---|
| sequence failures | 0 | 0 | logic (Icarus) |
| unknown outputs after reset | 0 | 0 | logic (Icarus) |
| route violations | 0 | 0 | flow (OpenROAD) |
| setup slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.733 | flow |
| hold slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.1385 | flow |

The six planted faults are caught: the half-size CMFB sense capacitors by cmfb_phase_margin, the
bit-1 trim branch of three units by trim_step (and trim_monotonic), the open capacitor bottom plates
by LVS, the 15-period integration window by logic_bench, the bias block without its iref sink by
powerdown_current, and the output node's bw switches on the wrong polarity by cutoff_2mhz. The project's own saturation row is
met at tt, slow and fast; its 50 mV target at tt (saturation_typical, 29.2 mV) and the crossing of
slow silicon and 105 C (-13.3 mV) are open (doc/notes/headroom.md), and so is the stretch row on
dynamic range, reached at tt and missed by 0.04 and 0.15 dB at slow and fast (doc/notes/noise.md).
The schematic filter now finds its operating point at slow, where the first cut's found none at code 25 (doc/notes/schematic_op.md). The runs at the crossings (slow silicon at 105 C, fast silicon at -40 C and 1.14 V)
are in doc/notes/crossings.md. At slow silicon and 105 C, three sigma of mismatch moved into the
calibration's decision point lands the cut-off at 1.0515 MHz, over its limit, whatever the
calibration sources (trim bench's sources runs on the extracted gm_cell, open, doc/notes/crossings.md). Every open item stands in `signoff/pending`.

The second cut of gm_cell (doc/design_review.rst, fourth review) lowered the input noise at slow and
105 C from 136.3 to 111.1 uVrms with longer sinks and a larger PMOS unit on the gate buses, placed
vcm by a replica at a higher density, and brought every signal-path device into saturation at tt,
slow and fast. Its cost is a larger excess phase, which Cr's re-centring absorbs
(doc/notes/excess_phase.md, doc/notes/cr_centre.md). The cut-off drifts by about 0.025% a degree
once calibrated (datasheet, "Cut-off drift after calibration").

The modes (doc/design_review.rst, fifth review) add a power-down that keeps the code (pin pd,
doc/notes/powerdown.md), a 2 MHz bandwidth from the same calibration (pin bw,
doc/notes/bandwidth.md) and two-flop synchronisers on rst_n and pd, so the reset may be released at
any phase of the clock (doc/notes/logic_modes.md). The mode changes run on the whole circuit are in
doc/notes/modes.md.

gm_cell is 147.3 um by 385.6 um, clean in the kit's KLayout deck, in Magic's full rules and in the
project's LU.b and wide-metal checks, and matched by LVS (doc/notes/layout.md). The datasheet is
doc/datasheet.md.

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
| rst_n | input | low resets; a calibration starts when it rises, at any phase of clk |
| pd | input | high powers down and keeps the code |
| bw | input | high selects the 2 MHz cut-off, low 1 MHz |
| code[4:0], done | output | trim code, calibration done |

## Design files

| path | contents |
|---|---|
| cells/ | leaf cells gm_cell, bias, strongarm (hand-written SPICE) |
| circuit/ | filter, replica, calibration, logic drivers and the top level modilp |
| rtl/ | the search logic sar (SystemVerilog) and its d_cosim wrapper |
| veriloga/ | the Verilog-A model of gm_cell, compiled by OpenVAF (`make model`) |
| flow/ | the OpenROAD flow of sar: configuration, constraints, per-corner timing and the bench's figures |
| benches/ | ngspice benches, the model bench, the logic testbenches and their measurement scripts |
| measure/ | measurement code shared by the benches |
| layout/ | the gdstk script that draws gm_cell, and the Magic DRC script |
| scripts/ | gm/ID tables, headroom margins, comparator characterisation, layout rules, finger merge of the extraction, excess-phase split of the cut-off, the model's long records, the datasheet plots |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, datasheet and design notes |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Verilator, Icarus Verilog, Python 3 with venv,
the IHP SG13G2 PDK under `PDK_ROOT`, KLayout, Magic and netgen, OpenROAD, Yosys with slang and the stock
OpenROAD flow under `FLOW_HOME`, and `signoff`, the sign-off command. gdstk
and KLayout's Python module (klayout) come from the package index into the project's venv.
`signoff run` ends with a verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failure is an open item in `signoff/pending`.

## Use

`make sim` builds what the top bench reads (the venv, the logic library, the Verilog-A model, and
gm_cell's layout, Magic's extraction and the merged netlist) and runs the whole circuit at the
typical corner, printing its figures (`make sim CORNER=slow` for another corner). In a fresh clone
with an empty HOME it ran through in 7.7 minutes (commit 30f85cd); tests/test_make_sim.py checks that a fresh
clone's `make -n sim` builds the extraction before the top bench. `make check` runs the project's tests, builds
build/gds/gm_cell.gds (`make layout`), runs Magic's DRC on it (`make drc-magic`) and writes the
merged extraction that signoff simulates (`make extracted`), then runs `signoff run` on every
configuration in `signoff/`, then `make layout-rules`, which measures LU.b and the wide-metal
spacing rules on the GDS (doc/notes/layout_rules.md). `make extract-time` compares the simulation
time of the extracted cell with the schematic, and `make layout-png` draws doc/gm_cell_layout.png.
`make excess-phase CORNER=C CODE=N` splits the filter's cut-off above gm/(2 pi C) into the cells'
excess phase and the rest (doc/notes/excess_phase.md). `make drift` calibrates at -40, 27 and 105 C
at tt and slow and holds each code over the three temperatures (the datasheet's drift table).
`make model-sweep` and `make model-spectra` run the Verilog-A model's trim-code sweep and long spectra at
every corner of scripts/kit.py, with the parameters of the extracted cell at that corner, and write
doc/model_records.md (the sweep also doc/plots/cutoff_vs_code.png).
`make modes` runs pd in mid-search, rst_n pulsed in power-down, pd from power-up and a long
power-down on the whole circuit (doc/notes/modes.md).
`make flow` places and routes sar with the stock OpenROAD flow in build/flow/ and prints the bench flow's
figures (doc/flow.md).
`make cell` characterises one gm_cell at every code (doc/notes/cell.md), and `make headroom` gives
the stack margins from the gm/ID tables.
`make plots RUN=build/signoff/modilp` draws the datasheet's plots from a whole sign-off run
(doc/plots.md). `make logic-test` runs the logic's tests, and `benches/logic.py` runs the logic
bench alone.

.ci/run installs what it uses, builds everything from source with an empty HOME, runs `make check`
and prints signoff/pending. `make check` runs the two sign-off configurations side by side. Its last
run on a clean clone, of commit 30f85cd on 8 cores, took 19.2 minutes: 460 passed and 3 listed
misses (expected failures) in the project's tests, SIGNOFF PASS for gm_cell (with its layout fault
caught by LVS), SIGNOFF OPEN for modilp with every failure an open item of signoff/pending
(saturation_typical; the stretch row on dynamic range is printed as missed), its five planted faults
caught, the goals at 3.86% (1 MHz) and 4.73% (2 MHz), and 0 violations of LU.b and the wide-metal
spacing from `make layout-rules`. The clean-clone runs of 79b2169 and 0cf4a42 were green but took 29.9
and 27.1 minutes, over the project's 25; the planted faults took 617 and 520 s of them. The benches
now run their independent ngspice runs in threads, and the trim bench calibrates once for both
modes; the run of 4247a70, with the same circuits and bench decks as 30f85cd, took 22.4 minutes
(doc/notes/ci_time.md).

## Release

`signoff run --release` was last run on the first cut (commit 21f5331), where gm_cell ended SIGNOFF
PASS and modilp SIGNOFF FAIL on its two saturation rows. It was not rerun on the second cut. A release
admits no open item, so modilp cannot pass it while saturation_typical (29.2 mV at tt against 50)
stands in signoff/pending; the saturation row itself is now met at every corner.
