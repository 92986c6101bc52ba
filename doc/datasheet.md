# MODILP datasheet

MODILP is a third-order Butterworth gm-C low-pass filter with a 1 MHz cut-off, calibrated at
power-up, for IHP SG13G2 at 1.14 to 1.26 V and -40 to 105 C.

## Operation

The filter is a lossy integrator (Ga, Gb, C1) followed by a two-integrator biquad (Gc, Gd, C2 and
Ge, Gq, C3). All six transconductors are equal, and each node holds 31.5 pF in two halves with
swapped plates, each half two cap_cmim devices. A grounded capacitor of 1 pF a side (0.5 pF at the
output, which carries the load's own 0.5 pF) gives each node the common-mode capacitance on which
the CMFB loops cross over. Gb, Gd and Gq have crossed outputs because the cell does not invert. The
DC gain is 1 and the biquad's Q is 1.

Each transconductor is a flipped super-source follower. Per side, a PMOS follower M1 in its own
n-well carries a fixed 45 uA, and M2 supplies its source, so the input difference appears across a
5 kOhm rppd resistor between the two sources. The current of M2 is copied to the output by a
cascoded PMOS mirror. The output carries cascoded NMOS sinks, part of which the cell's own CMFB
amplifier sets from two 2 MOhm sense resistors.

After rst_n rises, the search waits 192 clocks for the bias and the common-mode loops to settle.
For each bit from the MSB it resets the replica integrator for 5 clocks, integrates the 125 mV
reference on the replica for 16 clocks (500 ns at 32 MHz), strobes the comparator against the
396.6 mV threshold and keeps the bit unless the replica crossed the threshold. The decision point
is 1.010 MHz. After 302 clocks done is asserted and the code is held until the next reset.

## Changes from the published cell

| item | published cell | here | reason |
|---|---|---|---|
| supply and followers | 1.5 V, NMOS followers | 1.14 V minimum, PMOS followers in their own n-wells, 0.27 V level shift between X and the gate bus | the PMOS follower has no body effect, and the window without a shift is narrower than the tone needs |
| common mode | fixed | vcm from a replica of M1 and M2 referred to VDD, buffered | the follower window moves with the threshold voltages, and vcm runs from 0.36 V at slow to 0.70 V at fast (make cell, schematic) |
| mirror ratio | 1:1 | 41/57 at code 0 plus binary branches of 1 to 16 units of 1/57 | trim without a switch in the signal path, and a range that holds the crossings between codes 2 and 29 |
| resistor | silicided-blocked p+ poly | rppd, 260 Ohm/sq | the kit's linear poly resistor |
| follower loop | no damping | series 2 kOhm and 0.22 pF from X to VDD, clamp of X from below | the gate bus carries up to 1.71 times its code-0 load, and the level shift adds a pole |
| output sinks | plain | cascoded, with a wide-swing bias | plain sinks leave 20 dB of node gain and a tone gain 1.4 dB low |

## Performance

The sign-off figures at tt, slow and fast are in the results table of the README. The cell's own
figures below come from `make cell` on the schematic (doc/notes/cell.md).

| figure | tt | slow | fast |
|---|---|---|---|
| vcm (V) | 0.520 | 0.361 | 0.697 |
| gm at code 0 (uS) | 144.1 | 133.4 | 156.2 |
| gm at code 31 (uS) | 250.4 | 232.1 | 270.2 |
| LSB, share of the code-0 gm (%) | 2.38 | 2.39 | 2.36 |
| largest cut-off step (%) | 2.40 | 2.40 | 2.39 |
| differential output conductance, code 0 to 31 (uS) | 0.50 to 0.85 | 0.45 to 0.78 | 0.60 to 0.99 |
| worst static HD3 of one cell, 75 mV a side (dBc) | -61.4 | -64.4 | -67.7 |

## Calibration pins

The reference and threshold are floating sources. Each pin is tied inside through a 50 kOhm rppd
resistor (Rt) to its common mode (vcm for the reference, a buffered copy of the replica's sense
node for the threshold), so the source resistance of the driving circuit divides both. Gr is
chopped at the middle of each window, so its own offset integrates with both signs and cancels.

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
above, and the sum stays under 0.5%. The means cancel whatever their size, so the 2 kOhm limit
is set by that charge and by sources that track within 10%, which meet the matching at 2 kOhm.

The trim bench runs one more calibration at this limit, with 2 kOhm a pin on the reference and
1.8 kOhm a pin on the threshold, and prints the cut-off at the code it settles
(fc_source_limit_mhz, row cutoff_source_limit). That order is the worst one, because the static
shift and the charge drawn by Gr's gates both raise the cut-off there, while in the other order
they partly cancel.

## Known limits

The open items of `signoff/pending` apply. In particular, at the tone's extremes some devices of
the signal path leave saturation at slow (-25.3 mV, nmos output cascodes) and fast (-13.1 mV,
X sinks), and the least margin at tt is 10.5 mV (saturation bench on the extracted cell,
doc/notes/headroom.md). The filter's HD3 still lies between -57.2 and -63.7 dBc over the corners and
crossings (top bench, extracted cell). Noise at slow and 105 C is 140.1 uVrms (trim bench,
extracted cell), within the 150 uVrms row.
