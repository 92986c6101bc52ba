# Second bandwidth: 2 MHz

With bw high the filter's cut-off is 2 MHz. Each node's integrating capacitor is two halves with
swapped plates, and each half is a kept and an opened cap_cmim device. In 2 MHz mode an NMOS switch in
series with the bottom plate of each opened device opens, so the node keeps one device of each half
and its plates stay swapped. Cr in the replica is not switched. The search sets gm/Cr, which the 2 MHz
filter needs just as the 1 MHz filter does, so one calibration serves both modes and a change of bw
needs no new search. A halved Cr would make the search halve gm and land at 1 MHz again.

| device (node N = 1, 2, 3) | size | role |
|---|---|---|
| xcNa, xcNc | cap_cmim 71.75 x 71.75 um, 7.73 pF | kept in both modes |
| xcNb, xcNd | cap_cmim 70.91 x 70.91 um, 7.55 pF | opened in 2 MHz mode |
| xsNb, xsNd | sg13_lv_nmos 100/0.13, 10 fingers, gate wide_n | closed in 1 MHz mode |
| xwa in mode_drivers | sg13g2_inv_4 | drives wide_n, about 1.5 pF of switch gates |
| xwb in mode_drivers | sg13g2_inv_1 | drives wide, which the filter does not use |

## Sizing

The opened share was expected to be larger than half, because the fixed node capacitance (cell ports,
common-mode capacitors, wiring) is a larger share of the halved node. The simulation says the opposite.
With equal halves and the switches in place the 2 MHz cut-off at tt was 2.022 MHz at the code that
gives 1.0051 MHz, because the cells' excess phase is twice the share of a 2 MHz cut-off and lifts it
more than the fixed capacitance lowers it. The kept devices therefore hold 50.6% of the MIM.

The cut-off in 2 MHz mode is centred over the corners and crossings, as Cr is for 1 MHz. Centred at tt
alone (2.000 MHz) the 2 MHz mode read 1.939 MHz at slow, which with 3 sigma of mismatch leaves the
goal at 5.01%. Centred over the corners and crossings, tt reads 2.0075 MHz and the two ends, slow and
slow silicon at 105 C, sit 2.7% either side of 2 MHz.

## Switch

Only an NMOS conducts at slow, where vcm is 0.41 V, so no PMOS is used. Its on-resistance was simulated
with the device alone between two nodes at the corner's vcm and the gate at vdd, from the AC voltage
that a 1 A AC current gives at 1 MHz. The zero is that of one switch against its 7.55 pF device.

| corner | vcm (V) | on-resistance (Ohm) | zero (MHz) |
|---|---|---|---|
| tt | 0.541 | 34.4 | 613 |
| slow | 0.407 | 29.4 | 717 |
| fast | 0.692 | 42.6 | 495 |
| slow_hot | 0.456 | 34.2 | 617 |
| fast_cold | 0.525 | 37.7 | 559 |

In 1 MHz mode the switch lowers the cut-off by its resistance and, more, by its own capacitance: the
channel faces a static gate, and drain and source add their junctions. Both act on the node unseen by
the calibration. Resistance times gate capacitance is L²/(µ·Vov) whatever the width, so no width gets
the sum under 0.3%: at tt, widths of 25, 50, 100 and 200 um lowered the cut-off by 0.60, 0.42, 0.44 and
0.68%. At 100 um about 0.13 points come from the resistance and 0.31 from the capacitance. The MIM is
therefore 0.45% under four 71.5 um devices, so that each node holds the same 31.5 pF in 1 MHz mode as
before the switches, and what remains is the spread over corners.

1 MHz cut-off at the corner's own 1 MHz code (filter response deck of the trim bench):

| corner | code | no switches, 71.5 um devices (MHz) | no switches, this MIM (MHz) | this filter (MHz) | shift from the switches | shift from the 71.5 um filter |
|---|---|---|---|---|---|---|
| tt | 14 | 1.00510 | 1.00983 | 1.00540 | -0.44% | +0.03% |
| slow | 23 | 0.98106 | 0.98562 | 0.98161 | -0.41% | +0.06% |
| fast | 4 | 0.99473 | 0.99960 | 0.99467 | -0.49% | -0.01% |
| slow_hot | 28 | 1.02098 | 1.02598 | 1.02150 | -0.44% | +0.05% |
| fast_cold | 2 | 0.98377 | 0.98838 | 0.98368 | -0.48% | -0.01% |

The charge that a switch injects when it opens or closes settles in a fraction of a microsecond (see
Mode change) and leaves no lasting error, because in 1 MHz mode the switch conducts and in 2 MHz mode
the opened device holds its charge on a plate that no DC path reaches.

## Opened plate in 2 MHz mode

The opened plate is left to its switch. At the operating point of 2 MHz mode it sits below the node
that its switch joins it to, by 296 mV at tt, 313 mV at slow, 330 mV at fast, 198 mV at slow silicon
and 105 C and 362 mV at fast silicon, -40 C and 1.14 V (about 0.17 V above vss at the last). It comes
to rest where the off switch's subthreshold current, which falls as the plate rises above the grounded
gate, equals the plate's junction leakage. Right after bw rises the plate is still at its node's level
and drifts down to that rest at the rate of the leakage. Neither level does harm. The plate follows its
other node's signal through 7.55 pF against a few tens of fF of junction, the switch stays off while
both its ends are above vss, and the junction stays reverse-biased unless the signal takes the plate
more than a few hundred millivolts below vss. No holding switch is used, since one that held the plate
at a fixed level would put the opened device on the node as a grounded capacitor. When bw falls, the
switch pulls the plate back to its node, which the transient below shows as a common-mode step only.

## Figures

Trim bench on the extracted gm_cell, each mode at the code of its own calibration. The 1 MHz columns
give the figure before the switches and after.

| corner | code | 1 MHz cut-off (MHz) | attenuation at 4 MHz (dB) | noise, 10 kHz to 1 MHz (uVrms) |
|---|---|---|---|---|
| tt | 14, 14 | 1.0051, 1.0054 | 36.29, 36.27 | 104.90, 104.87 |
| slow | 23, 23 | 0.9811, 0.9816 | 36.81, 36.78 | 107.45, 107.42 |
| fast | 4, 4 | 0.9947, 0.9947 | 36.63, 36.61 | 107.89, 107.86 |
| slow_hot | 28, 28 | 1.0210, 1.0215 | 35.99, 35.95 | 111.16, 111.12 |
| fast_cold | 2, 2 | 0.9838, 0.9837 | 36.77, 36.75 | 99.74, 99.72 |

| corner | code with bw high | 2 MHz cut-off (MHz) | attenuation at 8 MHz (dB) | HD3, 400 kHz (dBc) | tone gain (dB) | noise, 10 kHz to 2 MHz (uVrms) | mode change (%) |
|---|---|---|---|---|---|---|---|
| tt | 14 | 2.0075 | 37.10 | -59.88 | -0.127 | 131.51 | 0.54 |
| slow | 23 | 1.9459 | 37.62 | -56.49 | -0.142 | 132.81 | 2.71 |
| fast | 4 | 1.9939 | 37.47 | -69.46 | -0.145 | 136.46 | 0.53 |
| slow_hot | 28 | 2.0551 | 36.85 | -68.46 | -0.152 | 141.83 | 2.75 |
| fast_cold | 2 | 1.9495 | 37.58 | -54.67 | -0.130 | 122.79 | 2.53 |

The calibration with bw high settled the same code as the one with bw low at every corner, since the
replica does not see bw. The calibration deck of the trim bench leaves the filter out, and bw reaches
only the filter, so a calibration with bw high runs the same circuit; the trim bench now calibrates
once and gives both modes that code, which saves one calibration transient a corner in the sign-off
run. The mode change is the worse of the 2 MHz cut-off at the 1 MHz code against
2 MHz and the 1 MHz cut-off at the 2 MHz code against 1 MHz. The goal, the 2 MHz cut-off error plus 3
sigma of gm mismatch and comparator offset, is 2.71 + 3 x (0.41² + 0.53²)^0.5 = 4.73% in the whole
sign-off run named in the README. With the sigmas of the run before the mode devices were added
(0.51% and 0.40%) it was 4.65%; the 30 fixed-seed samples of the circuit with the mode devices and the
comparator's power-down switch gave 0.41% and 0.53%, and why each moved was not traced.

## Mode change

bw was switched twice with the code held (14, tt), no input signal, from each mode's operating point, so
that the plates start once where the switch leaves them and once at their resting level.

| change | peak differential (mV) | peak common mode (mV) | every node within 1 mV (us) |
|---|---|---|---|
| 1 to 2 MHz, from 1 MHz | 0.024 | 60.5 | 0.30 |
| 2 to 1 MHz, back | 0.020 | 58.4 | 0.29 |
| 2 to 1 MHz, plates at rest | 0.016 | 51.0 | 0.28 |
| 1 to 2 MHz, back | 0.024 | 60.4 | 0.30 |

The two switches of a node are symmetric, so the gate charge and the plate's return are common-mode
steps of about 60 mV, which the CMFB loops remove in 0.3 us. The differential disturbance stays under
25 uV. The slowest node is always node 1's common mode.

## Commands

- Trim bench: `signoff sim signoff/modilp.toml trim --corner tt` (slow, fast); the slow run also
  covers slow silicon at 105 C through the noise row, and fast silicon cold ran as
  `signoff sim signoff/modilp.toml trim --corner fast --at temp=-40 --at vdd=1.14`.
- Mode change: header.spice and cells.spice copied from the tt run folder of the trim bench
  (build/signoff/modilp.sim.trim/spec/trim/tt, which the next run empties) into build/toggle, then
  `SIGNOFF_DIR=build/toggle SIGNOFF_HEADER=build/toggle/header.spice
  SIGNOFF_NETLIST=build/toggle/cells.spice SIGNOFF_VDD=1.2 build/venv/bin/python benches/trim.py toggle
  14 0.5407` (code and vcm of that run), about 2 minutes.
- The sizing runs used the trim bench's filter response deck at each corner's code with the capacitor
  block varied (switch width, device sizes, switches replaced by plain devices), and the on-resistance
  runs a deck of the switch alone. Neither is kept in the repository.
- The planted fault `tests/faults/bw_switch_polarity.patch` was applied to a copy of the project and
  the trim bench run there at tt: cutoff_2mhz 1.7367 MHz and mode_change 13.17% (1 MHz cut-off 0.8932
  MHz), against 2.0075 MHz and 0.54% without it.

## Failures met

| failure | cause | fix |
|---|---|---|
| 2 MHz cut-off 2.022 MHz at tt with equal halves | the excess phase lifts a 2 MHz cut-off more than the fixed capacitance lowers it | kept devices larger than the opened ones |
| 1 MHz cut-off 0.41 to 0.49% under the same MIM without switches | the switch's channel and junction capacitance on the node, which no width avoids | MIM 0.45% smaller, so the node keeps 31.5 pF |
| .noise in 2 MHz mode stopped at 1.995 MHz | the 50-a-decade grid from 10 kHz does not land on 2 MHz | sweep started just below 10 kHz, so that it lands on the band's top |
| ngspice's input noise total 2.2% from the integral of the density with the fault planted | a density that peaks near the cut-off, on 50 points a decade | 100 points a decade in 2 MHz mode |
| HD3 window held 1.99 cycles | no time point falls exactly two cycles before the end | half a cycle more handed to the harmonic fit, which takes the last two whole cycles |
