# MODILP datasheet

MODILP is a fully differential third-order Butterworth gm-C low-pass filter with a 1 MHz cut-off,
calibrated at power-up to within 5%, for the baseband of an industrial wireless-sensor receiver on
IHP SG13G2. It runs from 1.14 to 1.26 V over -40 to 105 C. Its transconductor is the
super-source-follower cell of Realized Gm-C Filter 3 (Analog Filters in Nanometer CMOS, Sections
4.2 and 5.6.3), ported to the kit's 1.2 V sg13_lv devices, rppd resistors and cap_cmim capacitors.

## Block diagram

```
                 Ga            Gc            Ge
 inp, inn ──R──>─┬── v1 ──>────┬── v2 ──>────┬── outp, outn ──> next stage (0.5 pF)
                 │  C1, Gb     │  C2, Gd<-v3 │  C3, Gq
                 │  (v1 to v1) │             │  (v3 to v3)

 refp, refn ──>── Gr ──>── Cr (int_rst) ──> StrongARM ──<── thp, thn
                  chop                      strobe │ cmp
 clk, rst_n, pd ──────────────> sar <──────────────┘
                                 │ code[4:0], int_rst, strobe, chop, done
                                 └──> kit inverter pairs ──> Ga to Gq, Gr, pins
 iref ──> bias ──> one cascoded current a cell, vcm, vcmr
 pd, bw ──> kit inverter pairs ──> sleep: bias, node pull-downs, comparator, sar
                                   wide: switches of C1, C2, C3
```

## Operation

### Filter

The filter is a lossy integrator (Ga, Gb, C1) followed by a two-integrator biquad (Gc, Gd, C2 and
Ge, Gq, C3), which together give the third-order Butterworth response with unity DC gain and a
biquad Q of 1 (Analog Filters in Nanometer CMOS, Section 2.3.1). All six transconductors are
equal. Each node holds about 31.5 pF: two halves of 15.3 pF with swapped plates, each half two
cap_cmim devices, and a grounded capacitor of 1 pF a side (0.5 pF at the output, which carries the
load's own 0.5 pF) on which the common-mode loops cross over. Gb, Gd and Gq have crossed outputs
because the cell does not invert.

### Transconductor

Per side, a PMOS follower M1 (256/0.5) in its own n-well carries a fixed 45 uA, and M2 supplies its
source, so the input difference appears across a 5 kOhm rppd resistor R between the two sources
(Analog Filters in Nanometer CMOS, Section 4.2). The X node drives M2's gate (gp, gn) through a
0.27 V level shift. The current of M2 is copied to the output by a cascoded PMOS mirror of 41 units
of 1/57 of M2, and the trim adds binary branches of 1 to 16 units of 0.98/57, so gm runs from 1 to
1.74 times its code-0 value in steps of 2.4% of it. Each branch keeps its gate on gp and reaches the mirror
output through its own drain switch (Section 4.3 of the same book describes both gate and series
switching), so the load on gp and the cell's excess phase do not follow the code. The output carries
cascoded NMOS sinks, of which one share is fixed, one follows the code and one is set by the cell's
own CMFB amplifier from two 2 MOhm rhigh sense resistors (Section 4.4). M2 and the mirror are
drawn from one PMOS unit of 1.09/0.78 and the trim branches from 1.07/0.78, and every NMOS sink that sits behind a
cascode has a channel of 2 um, both for their 1/f noise, which made most of the input noise with
shorter devices (doc/notes/noise.md).

### Calibration

The replica cell Gr integrates the 125 mV reference onto Cr, which matches the filter's node
capacitance less the share that the cells' excess phase offsets. While int_rst is high, Gr's gates
are held at vcm and Cr is shorted. A StrongARM comparator with two input pairs decides whether the
replica output has passed the 396.6 mV threshold at the end of a window of 16 clock periods
(500 ns at 32 MHz), which places the decision point at gm/C = 396.6 / (125 x 500 ns), a cut-off of
1.010 MHz. Gr is chopped in the middle of each window, so its own offset integrates with both signs
and cancels.

rst_n is asserted at once and released on the clock through two flip-flops, so it may change at
any time. After the release, sar waits 192 clock periods for the bias and the common-mode loops to
settle. For each bit from the MSB it sets the bit, resets the replica for 5 periods, integrates for
16, strobes the comparator for one period and clears the bit at the next edge when the comparator
reads 1. Two periods after the last decision (306 rising edges after rst_n rises, 9.56 us) done is
asserted and the code is held, with int_rst high and the strobe low, until the next reset. The search keeps the largest code whose cut-off lies below the
decision point, so it lands between 1.2% low and 1.0% high of it.

| output | reset value | function |
|---|---|---|
| code[4:0] | 16 | trim code of the seven cells |
| int_rst | 1 | replica reset |
| strobe | 0 | comparator clock, one period |
| chop | 0 | replica chopper, second half of each window |
| done | 0 | search finished, code final |

### Power-down

pd high powers the analog down and keeps the code. It reaches the analog blocks through a kit
inverter pair as sleep. The bias block then sinks the iref current to vss, holds every current line
and vcm at vss and bp at vdd, so no mirror runs, every NMOS of a cell has its gate at vss and the
PMOS diodes inside the cells carry only the leakage below them. The filter nodes and outputs are held
at vss by six 0.5/0.5 pull-downs, and the comparator's preamplifier opens its bias resistor.

| node in power-down | level |
|---|---|
| outp, outn, v1, v2 | vss (0.1 mV at tt) |
| vcm, and the inputs that the driving stage refers to it | vss |
| iref | about 4 mV, sinking the 10 uA of the pin |
| vcmr | vdd, through its rppd |
| code[4:0], done | held |

sar takes pd through two flip-flops. After done it keeps code and done while pd is high, and the clock
may stop. Before done, pd returns sar to the start of its 192-period wait with code 16 and holds it
there until pd falls, so a search cut by pd, or asked for by rst_n while pd is high, runs afresh on a
powered replica. Before done pd must therefore stay high for at least two clock periods with the
clock running. The supply current in power-down is 0.41 uA at tt and 13 uA at fast and 105 C, where
it is the leakage of the wide cell devices. After pd falls the filter is back within 0.5 dB and every
common mode within 20 mV in 2.4 us at tt (Specification, every corner). The wake-up grows with the
time asleep over the first 8 us of power-down and is the same after longer power-downs (2.39 us at tt
after 100 us, doc/notes/modes.md).

### Second bandwidth

bw high selects a 2 MHz cut-off. Each node's integrating capacitor is two swapped-plate halves of a
kept and an opened cap_cmim device, and in 2 MHz mode a 100/0.13 NMOS in series with the bottom plate
of each opened device turns off, so the node keeps one device of each half. The kept devices hold
50.6% of the capacitance, which centres the 2 MHz cut-off over the corners and crossings. Cr is not
switched, so the one calibration serves both modes and bw may change at any time with the code held.
A change of bw leaves a common-mode step of about 60 mV, which the CMFB loops remove within 0.3 us,
and a differential disturbance under 25 uV. In 1 MHz mode the switches conduct with 29 to 43 Ohm,
which puts their zero at 495 MHz or above (doc/notes/bandwidth.md).

## Pins

| pin | direction | requirement or load |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V; 1.73 mA at tt, 0.41 uA in power-down; the benches ramp the supply in 1 us through 0.2 Ohm |
| iref | input | 10 uA into the pin from vdd; the pin sits at 0.42 V (fast) to 0.62 V (slow), so the source must comply down to 0.52 V below vdd; at most 2 pF |
| inp, inn | input | common mode at vcm, 300 mVpp differential (75 mV a side); source at most 1 kOhm and 1 pF a side |
| outp, outn | output | at most 0.5 pF a side and no resistive load; the common mode sits at vcm |
| vcm | output | input common mode for the driving stage, 0.41 V (slow) to 0.69 V (fast); gate loads of at most 1 pF |
| refp, refn | input | 125 mV floating reference, at most 2 kOhm and 20 pF a pin, means matched to thp and thn within 200 Ohm (Calibration pins) |
| thp, thn | input | 396.6 mV floating threshold, common mode set inside; as refp and refn |
| clk | input | 32 MHz, rail to rail, from 50 Ohm with 1 ns edges |
| rst_n | input | low resets at once; a calibration starts when it rises, at any phase of clk (two-flop synchroniser); through at most 1 kOhm and 1 pF |
| pd | input | high powers down and keeps the code; any time after done, at least two clock periods with the clock running before done; kit inverter input, through at most 1 kOhm and 1 pF |
| bw | input | high selects 2 MHz, low 1 MHz; any time, with the code held; kit inverter input, through at most 1 kOhm and 1 pF |
| code[4:0], done | output | kit inverter outputs; done may drive 0.5 pF, each code line carries the trim switches of the seven cells |

## Specification

The figures below come from the whole sign-off run `signoff run signoff/modilp.toml` (rows judged
at tt, slow and fast) on the commit named under Runs, with the drawn and extracted gm_cell in every
filter cell and Gr, and the bias block, the comparator, the logic drivers and the passives on their
schematics. Model figures come from the Verilog-A model whose parameters the model bench extracts
from the extracted cell at the same corner. The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V,
-40 C, worst-case passives) and fast (ff, 1.26 V, 105 C, best-case passives).

| figure | limit | tt / slow / fast | from | bench of the run |
|---|---|---|---|---|
| cut-off after calibration (MHz) | 0.95 to 1.05 | 1.0054 / 0.9816 / 0.9945 | extracted gm_cell | trim |
| the same, calibration sources at the limit of the pin table (MHz) | 0.95 to 1.05 | 1.0054 / 0.9969 / 1.0170 | extracted gm_cell | trim |
| attenuation at 4 MHz below the passband gain (dB) | at least 30 | 36.3 / 36.8 / 36.6 | extracted gm_cell | trim |
| input noise, 10 kHz to 1 MHz, slow at 105 C, .noise estimate (uVrms) | at most 150 (project target 120) | 111.1 | extracted gm_cell | trim |
| settled code | 1 to 30 | 14 / 23 / 4 | extracted gm_cell, other blocks schematic | top |
| HD3, 300 mVpp differential at 200 kHz (dBc) | at most -40 (stretch -50) | -58.7 / -57.4 / -75.4 | extracted gm_cell, other blocks schematic | top |
| tone gain at 200 kHz after calibration (dB) | within 0.5 at tt, within 1 | -0.15 / -0.15 / -0.17 | extracted gm_cell, other blocks schematic | top |
| code held after done | 1 | 1 / 1 / 1 | extracted gm_cell, other blocks schematic | top |
| start-up of every common-mode node to within 20 mV (us) | at most 5 | 2.46 / 2.50 / 2.82 | extracted gm_cell, other blocks schematic | top |
| supply current, whole circuit (mA) | at most 2.5 at tt | 1.732 | extracted gm_cell, other blocks schematic | top |
| least super-source-follower phase margin (deg) | at least 45 | 78.4 / 78.1 / 80.2 | extracted gm_cell | ssf_loop |
| the same, one drawn gm_cell loaded by its next stage (deg) | at least 45 | 81.3 / 81.6 / 81.5 | extracted gm_cell | cell_loop (gm_cell configuration) |
| least CMFB phase margin (deg) | at least 45 | 59.4 / 55.2 / 57.8 | extracted gm_cell | cmfb_loop |
| replica-to-filter gm mismatch, sigma of 30 samples at tt (%) | at most 1.667 | 0.41 | extracted gm_cell, other blocks schematic | gm_match |
| comparator offset over the threshold, sigma of 30 samples at tt (%) | at most 1.667 | 0.53 | schematic | comparator |
| cut-off error with 3 sigma of mismatch (goal, %) | at most 5 | 3.86 | from the two rows above | goal |
| model cut-off against the transistors, worst of codes 0, 16, 31 (%) | at most 3 | 0.44 / 0.37 / 0.56 | model against extracted gm_cell | model |
| smallest cut-off step over the 32 codes (%) | at least 0.1 | 1.42 / 1.41 / 1.42 | model | model |
| largest cut-off step over the 32 codes (%) | at most 2.5 | 2.44 / 2.42 / 2.47 | model | model |
| dynamic range, 300 mVpp over 10 kHz to 1 MHz noise (dB) | stretch, at least 60 (missed at slow and fast) | 60.09 / 59.96 / 59.85 | model | model |
| HD3 at 300 mVpp, 200 kHz, code nearest 1 MHz (dBc) | at most -40 | -57.2 / -56.3 / -73.8 | model | `make model-spectra` |
| least saturation margin in the signal path (mV, project's own row) | at least 0, 50 at tt (missed) | 29.2 / 10.0 / 6.6 | extracted gm_cell | saturation |
| sequence failures of sar | 0 | 0 | RTL in Icarus | logic |
| unknown outputs after reset | 0 | 0 | RTL in Icarus | logic |
| route violations of sar | 0 | 0 | routed sar | flow |
| setup slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.733 | routed sar | flow |
| hold slack, worst of slow and fast with 5% derate (ns) | at least 0 | 0.1385 | routed sar | flow |

The rows of the modes are the project's own.

| figure | limit | tt / slow / fast | from | bench of the run |
|---|---|---|---|---|
| supply current in power-down, less the iref pin's current (uA) | at most 1 at tt | 0.41 | extracted gm_cell, other blocks schematic | powerdown |
| wake-up after 20 us of power-down (us) | at most 5 | 2.39 / 1.90 / 2.78 | extracted gm_cell, other blocks schematic | top |
| 2 MHz cut-off after calibration (MHz) | 1.90 to 2.10 | 2.008 / 1.946 / 1.994 | extracted gm_cell | trim |
| attenuation at 8 MHz in 2 MHz mode (dB) | at least 30 | 37.1 / 37.6 / 37.5 | extracted gm_cell | trim |
| HD3 in 2 MHz mode, 300 mVpp at 400 kHz (dBc) | at most -40 | -59.9 / -56.5 / -68.9 | extracted gm_cell | trim |
| cut-off error after bw changes with the code held, worse direction (%) | at most 5 | 0.54 / 2.71 / 0.55 | extracted gm_cell | trim |
| input noise in 2 MHz mode, 10 kHz to 2 MHz (uVrms) | printed | 131.5 / 132.8 / 136.4 | extracted gm_cell | trim |
| 2 MHz cut-off error with 3 sigma of mismatch (goal, %) | at most 5 | 4.73 | from the rows above | goal |

The "from" column says what was simulated: the extracted gm_cell alone or in the filter with its
kit passives; the extracted gm_cell inside a circuit whose bias block, comparator and logic drivers
are schematics (since only gm_cell is drawn); a schematic alone; the Verilog-A model; the RTL; or the
routed standard-cell design of sar. Each row's figures come from the bench named in the last column
in the run under Runs, except the model's HD3, which comes from `make model-spectra`
(doc/model_records.md). The input noise is judged at slow and 105 C only, the supply current at tt
only, and the two mismatch rows at tt with 30 fixed-seed samples.

## Verilog-A model

veriloga/gm_cell.va is compiled by OpenVAF (`make model`) and loaded from [spice] osdi. It models
one cell at one trim code, with the equations below, and one model card a code.

| parameter | meaning | block simulation of the extracted cell |
|---|---|---|
| gm | slope of the output current at zero input | DC sweep of the input with the outputs held, odd cubic over +/- 20 mV |
| a3, a5 | third- and fifth-order terms, i = gm v + a3 v^3 + a5 v^5 | odd part of the same sweep less gm v, fitted over +/- 150 mV |
| go | differential output conductance | DC sweep of the held output difference |
| cin, cout | input and output capacitance a side | .ac at 1 MHz, input driven, then output driven |
| fp | one pole for the cell's excess phase | lag of the output current at 1 MHz |
| sw, sf | input-referred white (V^2/Hz) and flicker (V^2) noise | .noise from 1 kHz to 1 MHz, S = sw + sf / f |
| gcm | common-mode conductance to vcm | fixed at 100 uS, a DC stand-in for the CMFB |

The outputs are held differentially while their common mode is left to the cell's own CMFB, and
the code reaches the cell through the kit's inverter pairs. The model bench builds the filter from
model cells and the kit's capacitors and compares it with the transistor filter at codes 0, 16 and 31.
tests/test_model_va.py checks the compiled model against its own equations in ngspice.

The parameters at codes 0, 16 and 31, from the model bench of the whole sign-off run named under
Runs (build/signoff/modilp/spec/model/CORNER/gm_cell_models.lib, one card a code); sf is the
flicker term of S = sw + sf / f, and the pole fp stands for the cell's excess phase at 1 MHz:

| corner | code | gm (uS) | a3 (uA/V^3) | a5 (uA/V^5) | go (uS) | cin (fF) | cout (fF) | fp (MHz) | sqrt(sw) (nV/rtHz) | sf (pV^2) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 144.20 | 18.99 | 103.9 | 0.674 | 141.5 | 351.0 | 60 | 30.8 | 685.59 |
| tt | 16 | 199.13 | 23.18 | 134.8 | 0.871 | 141.5 | 353.6 | 60 | 29.2 | 533.65 |
| tt | 31 | 250.15 | 24.73 | 153.6 | 1.059 | 141.5 | 355.8 | 61 | 28.3 | 463.40 |
| slow | 0 | 133.45 | 12.95 | 44.9 | 0.613 | 130.4 | 365.5 | 73 | 30.5 | 861.34 |
| slow | 16 | 184.36 | 17.18 | 62.3 | 0.826 | 130.4 | 368.2 | 73 | 28.8 | 682.93 |
| slow | 31 | 231.74 | 20.63 | 77.7 | 1.039 | 130.4 | 370.4 | 74 | 27.8 | 595.38 |
| fast | 0 | 156.22 | 21.65 | -334.5 | 0.806 | 155.3 | 338.4 | 50 | 31.3 | 542.58 |
| fast | 16 | 215.40 | 19.15 | -495.0 | 0.979 | 155.3 | 341.2 | 51 | 29.8 | 420.02 |
| fast | 31 | 270.09 | 7.54 | -667.4 | 1.150 | 155.3 | 343.7 | 51 | 29.0 | 365.05 |

At fast, a5 is negative while a3 stays positive, so the two cancel at the tone's amplitude near code
22, where the cell's static HD3 falls to -119.0 dBc. The model reads -112.9 dBc there, 6.1 dB apart
at a level far below the tone's, and within 0.13 dB at codes 0 and 31 (model bench, fast, same run).

## Logic

sar is synthesisable SystemVerilog (rtl/sar.sv), with two-flop synchronisers on rst_n and pd
(doc/notes/logic_modes.md). The logic bench runs a self-checking testbench around a real-valued
model of the replica and comparator for every answer from 0 to 31 and both ends, with pd raised in
every state, and a reset test that asserts rst_n in every state and before the first clock edge,
releases it at many phases of the clock and counts unknown outputs (doc/logic.md). The stock OpenROAD flow places and routes sar on sg13g2_stdcell at
32 MHz with the slow and fast Liberty corners and a 5% derate (doc/flow.md).

## Changes from the published cell

| item | published cell (0.12 um, Section 4.6) | here | reason |
|---|---|---|---|
| headroom | 1.5 V supply, NMOS followers | 1.14 V minimum, PMOS followers in their own n-wells, a 0.27 V level shift between X and the gate bus, vcm from a replica of M1 at 6.6 times its current density, 0.18 V of rppd below vdd (0.41 V at slow to 0.69 V at fast) | the PMOS follower has no body effect, and without the shift the follower window is narrower than the tone needs |
| mirror ratios | 1:1 | 41/57 at code 0 plus binary branches of 1 to 16 units of 0.98/57, each through a drain switch | the range holds the crossings between codes 2 and 28, and a switch in the branch drain leaves the gate node's load the same at every code |
| resistor type | silicided-blocked p+ poly | rppd, 260 Ohm/sq, 19 squares of 2 um | the kit's linear poly resistor; the width keeps contact resistance under 1% |
| damping of the follower loop | none | 2 kOhm and 0.22 pF from X to vdd, a clamp of X from below, and a 1.35 pF bypass of the level shift | the gate bus carries M2, the mirror and every trim branch (98 units of 1.09/0.78 and 31 of 1.07/0.78) at every code, and the level shift adds a pole |
| output sinks | plain | cascoded, with a wide-swing bias | plain sinks left 20 dB of node gain and a tone gain 1.4 dB low |

## Calibration pins

The reference and threshold are floating sources. Each pin is tied inside through a 50 kOhm rppd
resistor (Rt) to its common mode (vcm for the reference, a buffered copy of the replica's sense
node for the threshold), so the source resistance of the driving circuit divides both.

| pin | function | source resistance | matching | capacitance |
|---|---|---|---|---|
| refp, refn | 125 mV floating reference | at most 2 kOhm a pin | mean of refp and refn within 200 Ohm of the mean of thp and thn | at most 20 pF a pin |
| thp, thn | 396.6 mV floating threshold | at most 2 kOhm a pin | as for refp and refn | at most 20 pF a pin |

With source resistances R_refp, R_refn, R_thp and R_thn, the reference reaches Gr's gates as
Vref Rt / (Rt + R_ref) and the threshold reaches the comparator as Vth Rt / (Rt + R_th), where
R_ref = (R_refp + R_refn) / 2 and R_th = (R_thp + R_thn) / 2. Only the means count, because the
loop current of a floating source leaves the pins symmetric about their common mode. The search
sets gm in proportion to the threshold over the reference, so the cut-off moves by

    dfc / fc = (R_ref - R_th) / (Rt + R_th)

Rt is 48.9 kOhm at the typical corner and 43.6 kOhm at least (best-case sheet resistance at
-40 C), so 200 Ohm of mismatch moves the cut-off by at most 0.44%. Gr's inputs (about 23 fF a
gate) also draw charge through the reference's source when a window starts and when the chopper
swaps, which lowers the integrated reference by about 3 Cin R_ref / Tw (Tw = 500 ns). The
calibration was centred with 1 kOhm sources, so a reference at 2 kOhm adds 0.014% to the shift
above, and the sum stays under 0.5% (0.445% at slow silicon and 105 C in the trim bench's sources runs, extracted gm_cell, doc/notes/crossings.md). The means cancel whatever their size, so the 2 kOhm limit
is set by that charge and by sources that track within 10%, which meet the matching at 2 kOhm.

The trim bench runs one more calibration at this limit, with 2 kOhm a pin on the reference and
1.8 kOhm a pin on the threshold, and prints the cut-off at the code it settles
(fc_source_limit_mhz, row cutoff_source_limit). That order is the worst one, because the static
shift and the charge drawn by Gr's gates both raise the cut-off there, while in the other order
they partly cancel.

## Cut-off drift after calibration

The calibration sets the code once, after rst_n rises, and holds it until the next reset. The
cut-off then follows temperature through the cells' gm and the capacitors. `make drift`
(scripts/drift.py) calibrates the filter with the trim testbench's calibration at -40, 27 and
105 C, holds each code found and runs the filter's .ac at the three temperatures, on the extracted
gm_cell, at tt (1.2 V, typical passives) and at slow (ss, 1.14 V, worst-case passives). Each cell
gives the cut-off in MHz and, in brackets, its drift from the cut-off at the calibration
temperature.

| process | calibrated at | code | at -40 C | at 27 C | at 105 C |
|---|---|---|---|---|---|
| tt | -40 C | 12 | 0.9827 (+0.00%) | 0.9682 (-1.48%) | 0.9492 (-3.42%) |
| tt | 27 C | 14 | 1.0199 (+1.47%) | 1.0051 (+0.00%) | 0.9854 (-1.96%) |
| tt | 105 C | 16 | 1.0563 (+3.49%) | 1.0410 (+1.99%) | 1.0207 (+0.00%) |
| slow | -40 C | 23 | 0.9811 (+0.00%) | 0.9660 (-1.54%) | 0.9461 (-3.57%) |
| slow | 27 C | 25 | 1.0118 (+1.53%) | 0.9966 (+0.00%) | 0.9762 (-2.04%) |
| slow | 105 C | 28 | 1.0579 (+3.61%) | 1.0421 (+2.07%) | 1.0210 (+0.00%) |

The cut-off falls by about 0.025% a degree with the code held (2.0 to 2.1% from 27 to 105 C, 1.5%
from -40 to 27 C). A part calibrated at one end of the range and run at the other moves by 3.4 to
3.6%: calibrated at 105 C and run at -40 C it reaches 1.056 MHz (tt) and 1.058 MHz (slow), and
calibrated at slow and -40 C and run at 105 C it falls to 0.946 MHz, outside the specification's
0.95 to 1.05 MHz in each case. Calibrate at the temperature of use: the 5% of the specification
holds at the calibration temperature, and the cut-off error with three sigma of mismatch leaves
about 2% of it (goal, Specification) for drift. Recalibrate (pull rst_n low and release it) when
the die temperature has moved by more than about 40 C since the last calibration, which keeps the
drift under 1%.

## Plots

The plots are drawn from the sign-off run named under Runs by `make plots` (doc/plots.md), except
the cut-off against code, which `make model-sweep` draws from the model (doc/model_records.md). The
layout of gm_cell is drawn from build/gds/gm_cell.gds by `make layout-png`, and that of sar from the
flow's GDS (doc/flow.md).

![magnitude response at tt, slow and fast](plots/response.png)

![cut-off against code on the model, every corner](plots/cutoff_vs_code.png)

![calibration at tt](plots/calibration.png)

![output spectrum of the top bench at tt](plots/spectrum.png)

![input noise density](plots/noise.png)

![gm_cell layout](gm_cell_layout.png)

## Known limits

The open items of signoff/pending apply. Every device of the signal path is saturated at the
tone's extremes at tt, slow and fast, but the least margin at tt is 29.2 mV against the project's
own 50 mV target, and at slow silicon and 105 C the nmos output cascodes and the X sinks leave
saturation by 13 mV at the tone's extremes (saturation bench, doc/notes/headroom.md,
doc/notes/crossings.md). The filter's HD3 meets its row with more than 13 dB to spare over the
corners and crossings all the same. The dynamic range on the model is 60.1 dB at tt and 59.96 and
59.85 dB at slow and fast, against the stretch row's 60 dB (doc/notes/noise.md). The largest
cut-off step of the trim sweep lies 0.03 points under the 2.5% row at fast (doc/notes/trim_step.md).
At slow silicon and 105 C a calibration with its decision point moved up by three sigma of the gm
and comparator mismatch settles code 30 and 1.0515 MHz, over the 1.05 MHz limit, with sources at
this datasheet's limit and with matched 1 kOhm sources alike, so no source limit holds that case
(trim bench's sources runs on the extracted gm_cell, doc/notes/crossings.md). Every other corner and crossing holds with the sources at the limit and
three sigma of mismatch either way.
The cut-off drifts by about 0.025% a degree after calibration (Cut-off drift after calibration).
The supply current in power-down rises to 13 uA at fast and 105 C, all of it leakage of the wide
cell devices; only the tt figure has a limit. The wake-up is measured after 20 us of power-down in the
sign-off run; a power-down of 100 us gave the same figure within 1% (doc/notes/modes.md).
Only gm_cell is drawn, so the wiring between the filter's cells carries estimated loads, and the
bias block, the comparator and the drivers are simulated on their schematics.

## Runs

| figures | run | commit | date |
|---|---|---|---|
| specification table, modes table, model table | `signoff run signoff/modilp.toml` and `signoff run signoff/gm_cell.toml` in the clean-clone CI run (`make check` from .ci/run, empty HOME) | 30f85cd | 2026-12-25 |
| plots of response, calibration, spectrum and noise | `make plots RUN=build/signoff/modilp COMMIT=30f85cd` on that run | 30f85cd | 2026-12-25 |
| power-down levels, power-down at fast, wake-up after 100 us, mode changes | `signoff sim` of the power-down and top benches, `make modes` (doc/notes/powerdown.md, doc/notes/modes.md) | 0cf4a42 | 2026-12-25 |
| 2 MHz sizing, switch resistance, bw toggle | trim bench and one-off decks (doc/notes/bandwidth.md) | 7fce5e5 | 2026-12-25 |
| cut-off against code, long spectra, model HD3 | `make model-sweep`, `make model-spectra` (doc/model_records.md) | 2b7b31c | 2026-12-25 |
| drift after calibration | `make drift` | 2b7b31c | 2026-12-25 |
| schematic figures quoted beside the extracted ones (README) | `signoff sim signoff/modilp.toml trim model gm_match --schematic` | 2b7b31c | 2026-12-25 |
| flow details (cell count, area, path slacks) | `make flow` (doc/flow.md) | 6179048 | 2026-12-25 |
| layout of gm_cell | `make layout-png` on build/gds/gm_cell.gds (doc/notes/layout.md) | 2b7b31c | 2026-12-25 |

Commit 2b7b31c holds the second cut of gm_cell as drawn today, before the mode devices were added
to the bias block, the filter and the comparator. The mode devices move the 1 MHz cut-off by -0.01
to +0.06% (doc/notes/bandwidth.md), so the drift table and the model records of 2b7b31c were not
run again. 6179048 holds the same rtl/ and flow settings as 30f85cd, whose whole run gives the same
route violations and slacks.
