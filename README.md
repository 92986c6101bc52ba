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

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| inp, inn | input | signal around vcm, 300 mVpp differential |
| outp, outn | output | filtered signal, at most 0.5 pF a side |
| vcm | output | input common mode for the driving stage |
| iref | input | 10 uA reference current |
| refp, refn | input | 125 mV floating calibration reference, at most 20 pF a pin |
| thp, thn | input | 396.6 mV floating calibration threshold, at most 20 pF a pin |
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
| scripts/ | gm/ID tables, headroom margins, comparator characterisation |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, datasheet and design notes |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3 with venv,
the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` ends with a
verdict line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item
in `signoff/pending`.

## Use

`make sim` builds the logic library and runs the whole circuit at the typical corner, printing its
figures (`make sim CORNER=slow` for another corner). `make check` runs the project's tests and then
`signoff run` on every configuration in `signoff/`. `.ci/run` installs what the project uses and calls
`make check`. CI_TIME
