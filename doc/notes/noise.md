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

`signoff sim signoff/modilp.toml trim --corner slow --at temp=105` on the schematic settles code
28 and gives 146.97 uVrms input-referred (a .noise estimate at the settled code). Its shares of
the output noise power are:

| group | share (%) | of which flicker (%) |
|---|---:|---:|
| m2 | 25.47 | 19.55 |
| mirror_trim | 25.12 | 16.49 |
| x_sinks | 23.76 | 14.45 |
| level_shift | 8.98 | 4.60 |
| followers | 7.19 | 4.91 |
| output_sinks | 6.62 | 3.95 |
| resistor | 2.84 | 0 |
| nmos_cascodes | 0.02 | |
| every other group | under 0.005 | |

Flicker noise makes 64% of the output noise power in the band. The bottom devices of I1 (xi1pc,
xi1nc) carry almost the whole x_sinks share. Of mirror_trim, the output mirror M3 makes 13.0% and
the branches that code 28 turns on, with their gate switches, the rest. The cascodes, the CMFB, the cells'
local bias and the shared bias block add nothing measurable, because their noise reaches both
outputs of a cell alike and the differential output rejects it.

## ngspice's device totals

In the listing that `print all` gives for the integrated noise, ngspice prints a total for each
device followed by its sources. With the kit's compiled models that total reads 8% to 55% above
the root sum square of the device's own sources, and the device totals together come to 14% above
onoise_total at tt, while the sources add up to onoise_total exactly. The breakdown therefore sums
each device's sources and ignores its printed total.
