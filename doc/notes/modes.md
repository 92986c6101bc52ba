# Mode changes

The mode pins were exercised on the whole circuit, with the extracted gm_cell in every filter cell
and in Gr, the bias block and the comparator on their schematics and sar cosimulated from its RTL.
Each run says below what it saw. The runs of pd and rst_n come from `make modes` (scripts/modes.py),
the bw toggles from the trim bench's hand-run option (doc/notes/bandwidth.md), and the wake-up of the
top bench from `signoff sim signoff/modilp.toml top`, all at commit 1310af0 or later with the same
circuits.

## pd and rst_n against the search

Every pin is driven from 1 kOhm with 1 ns edges, the supply ramps in 1 us and rst_n rises at 1 us,
so an undisturbed search raises done at 10.564 us with code 14 at tt and code 4 at fast, as in the
top bench.

| case | corner | pins | seen | verdict |
|---|---|---|---|---|
| pd in mid-search | tt | pd high from 8 to 9 us, during the search of bit 3 | done once, at 18.564 us, with code 14 | as expected: the search restarted with its 192-period wait after pd fell |
| pd in mid-search | fast | as above | done once, at 18.564 us, with code 4 | as expected, with no trace of the code 16 or 31 that a frozen or running search would have left |
| rst_n pulsed in power-down | tt | pd high from 11.5 to 13 us, rst_n low from 12.0 to 12.1 us | done at 10.564 us with code 14, down at 12.002 us with the reset, up again at 22.564 us with code 14 | as expected: no search while pd was high, a fresh one after it fell |
| pd from power-up | tt | pd high from 0 to 3 us, through the supply ramp and the release of rst_n | done once, at 12.564 us, with code 14 | as expected: sar waited while pd was high and searched on a settled replica after it fell |

In each case the search after pd ended 9.564 us after pd fell, the 306 edges after a release
that the logic note gives, so no case resumed a search that pd had cut.

## Wake-up

The top bench stops its clock at the end of its tone window, holds the calibrated code through 20 us
of power-down and measures the wake-up from pd's fall: the differential output must come back within 0.5 dB of the sinusoid
fitted over the two tone cycles before pd rose, continued in time, and v1, v2, out and vcm within
20 mV of their levels over those cycles.

| run | corner | asleep | wake-up (us) | tone (us) | common modes (us) | last | code |
|---|---|---|---|---|---|---|---|
| first top bench, clock running | tt | 2 us | 2.195 | 1.659 | 2.195 | vcm | 14, held |
| first top bench, clock running | fast | 2 us | 2.624 | 1.796 | 2.624 | vcm | 4, held |
| top bench | tt | 20 us | 2.392 | 1.824 | 2.392 | vcm | 14, held |
| earlier wake bench | tt | 8 us | 2.389 | 1.784 | 2.389 | vcm | 14, held |
| earlier wake bench | slow | 8 us | 1.883 | 1.883 | 1.871 | tone | 23, held |
| earlier wake bench | fast | 8 us | 2.783 | 1.867 | 2.783 | vcm | 4, held |
| long power-down, clock stopped | tt | 40 us | 2.392 | 1.862 | 2.392 | vcm | 14, held |
| long power-down (`make modes`) | tt | 100 us | 2.393 | 1.908 | 2.393 | vcm | 14, held |

The wake-up grows with the time asleep and levels off near 2.4 us at tt: the cells' inner pmos nodes
drift towards vdd while pd is high (doc/notes/powerdown.md), and the bias and vcm buffer have further to
bring them back, but from 8 us on they are close to their final levels. The first top bench held pd
for 2 us with the clock running and read 0.2 us less, so the top bench now holds it for 20 us; with its
clock stopped during power-down that costs less simulation time than the 2 us did. The long
power-downs ran with the top bench's deck and pd held longer (scripts/modes.py), the 40 us one in 492 s
of wall time.
The earlier wake bench was the first form of the wake-up run, a top-level transient of its own with pd
high for 8 us; it was folded into the top bench to keep the sign-off run within its time, and its
figures are kept here for the comparison.

## bw with the code held

The trim bench's toggle run switched bw twice in each direction at code 14, tt, with the input at
rest. Every change left a common-mode step of 51 to 61 mV, which the CMFB loops removed within 0.30 us,
and a differential disturbance under 25 uV. Calibrations in each mode at every corner and crossing found
the same code in both (doc/notes/bandwidth.md), and the trim bench's mode_change figure holds that code
in the other mode (at most 2.75%, at slow silicon and 105 C).

## Supply ramp with pd high

The case "pd from power-up" above is this run: the supply ramped in 1 us with pd high, rst_n rose at
1 us and pd fell at 3 us. Nothing was searched while pd was high, and the calibration after pd fell
found the same code as an undisturbed power-up.
