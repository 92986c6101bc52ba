# Noise by device group

The trim testbench (benches/trim.py) runs .noise on the filter at the settled code and prints the
share of the output noise power, integrated from 10 kHz to 1 MHz, that each group of devices
makes (`noise_share_GROUP_pct`). A device of a transconductor is placed in its group by the nets
it touches, never by its instance name, so the same rules hold for the extracted cell, whose
devices are renumbered but keep the schematic's nets. The shared bias block and everything
outside the six filter cells are counted apart. The bench fails when the shares do not add up to
100% within 1%, and it keeps its checks that every rppd shows thermal noise and that the
integrated input noise agrees with ngspice's own total.

| group | nets that place a device |
|---|---|
| followers | gate on inp or inn (M1) |
| m2 | PMOS channel on sp or sn |
| x_sinks | NMOS channel on xp, xn or their cascode nodes (I1 and its cascode) |
| level_shift | PMOS from vdd to gp or gn, and the rppd and bypass between gp and xp |
| mirror_trim | PMOS from vdd to dp or dn_p (output mirror and trim branches), and the trim gate switches |
| pmos_cascodes | PMOS channel on outp or outn |
| nmos_cascodes | NMOS channel on outp or outn |
| output_sinks | NMOS channel on sp_n or sn_n, and the trim sink switches |
| cmfb | ct, la, cmo, cz or cms (amplifier, compensation and sense) |
| resistor | rppd between sp and sn (R) |
| local_bias | the cell's own bias (vbn, pb, vbpc and their internal nodes) |
| clamp_damping | lp, ln, xdp or xdn |
| bias_block | the shared bias block |
| rest | every other device (code drivers, capacitor series resistance) |

## Results

`signoff sim signoff/modilp.toml trim --corner slow --at temp=105` on the extracted cell settles
code 28 and gives 138.07 uVrms input-referred (a .noise estimate at the settled code). Its shares of
the output noise power are:

| group | share (%) |
|---|---:|
| mirror_trim | 28.57 |
| m2 | 28.48 |
| x_sinks | 21.11 |
| output_sinks | 11.21 |
| level_shift | 4.39 |
| resistor | 3.21 |
| followers | 3.00 |
| nmos_cascodes | 0.01 |
| every other group | under 0.01 |

The cascodes, the CMFB, the cells' local bias and the shared bias block add nothing measurable,
because their noise reaches both outputs of a cell alike and the differential output rejects it.
The same run at slow and -40 C gives 149.18 uVrms, since flicker noise rises in the cold.

## Attempts on the 130 uVrms target

The first cut gave 146.97 uVrms at slow and 105 C on the schematic, in which flicker noise made
64% of the output noise power. The project's target is 130 uVrms, under the specification's
150 uVrms. Runs on the schematic with the same command:

| attempt | change | noise (uVrms) | kept |
|---|---|---:|---|
| first cut | | 146.97 | |
| 1 | M1 four times wider, bias drops re-centred for the saturation margin (headroom note, attempt 8) | 136.6 | yes |
| 2 | bias resistor 17 kOhm and no X sink cascode (headroom note, attempt 3) | 164 | no |
| 3 | PMOS unit of M2, mirror and trim branches 1.4/1 in place of 0.7/0.5 | 114 | no |

Attempt 3 halves the flicker noise of M2 and the mirror, but their larger gate capacitance slows the
follower and adds to Gr's charge loss at the chopper swap, and the cut-off after calibration rose to
1.09 MHz at slow and 105 C. The target stays open in signoff/pending at 138.07 uVrms (extracted),
which meets the specification's row. A lower figure needs longer PMOS devices in M2 and the mirror
together with a Cr re-centred for their slower response, which moves the saturation margin again.

## ngspice's device totals

In the listing that `print all` gives for the integrated noise, ngspice prints a total for each
device followed by its sources. With the kit's compiled models that total reads 8% to 55% above
the root sum square of the device's own sources, and the device totals together come to 14% above
onoise_total at tt, while the sources add up to onoise_total exactly. The breakdown therefore sums
each device's sources and ignores its printed total.
