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

## Second cut: flicker noise

The first cut left 136.3 uVrms at slow and 105 C on the extracted cell, and the model's 126 to 133
uVrms from 10 kHz to 1 MHz held the dynamic range at 58.0 to 58.5 dB, where 60 dB needs about
106 uVrms at tt, slow and fast. The trim testbench now also prints the share of the output noise
power that the devices' 1/f sources make (`noise_flicker_pct`, read from the `_flicker` lines of the
same listing), which was 58% to 65% in the first cut.

The levers were taken in the order of their cost. A sink below a cascode sees its own drain
capacitance only at the cascode's source, so a longer channel at the same W/L cuts its 1/f noise
(which goes as gm^2/(W L)) at no cost in speed or headroom. The PMOS on gp and gn (M2, the output
mirror, the trim branches and the clamp's replica) set the follower loop's pole, so a larger unit
there lifts the cut-off through the cells' excess phase (excess-phase note). The controlled output
sinks take their gate from the CMFB amplifier, so they are not a free lever. Every attempt below
ran the trim testbench on the schematic (`signoff sim signoff/modilp.toml trim --schematic --corner
slow --at temp=105`, and `--corner tt` for the tt column).

| attempt | change | slow, 105 C (uVrms, code, fc MHz) | tt (uVrms, code, fc MHz) | kept |
|---|---|---|---|---|
| 0 | first cut | 137.11, 28, 1.0080 | 129.25, 14, 0.9920 | |
| 1 | X sinks, fixed and trim output sinks and every device on vbn at twice W and L | 128.42, 29, 1.0206 | | no |
| 2 | as 1, with the local bias resistor at 22.1 kOhm, fixed sinks 18.4/2 and trim sink fingers 1.5/2 | 128.77, 28, 1.0094 | 121.82, 14, 0.9928 | yes |
| 3 | 2 with the PMOS unit on gp and gn at 1.2 times 0.7/0.5 in W and L | 119.69, 28, 1.0143 | 113.58, 14, 0.9963 | no |
| 4 | 2 with the unit at 1.41 times | 112.73, 29, 1.0353 | 107.98, 14, 1.0010 | no |
| 5 | 2 with the unit at 1.55 times (1.085/0.775) | 109.85, 29, 1.0398 | 105.34, 14, 1.0043 | yes |
| 6 | 2 with the unit at 1.73 times (1.21/0.865) | 107.03, 29, 1.0464 | 101.64, 15, 1.0281 | no |
| 7 | M1 twice as wide, unit 1.21/0.865, Cr 1.8% smaller | 115.59, 28, 1.0352 | 110.75, 13, 0.9938 | no |
| 8 | 5 with the saturation changes of the headroom note (X sink cascodes at L 0.5, controlled sinks 4/0.5, vcm replica) | 109.65, 29, 1.0417 | 104.06, 14, 1.0087 | yes, with controlled sinks 3/0.5 |

Attempt 1 alone lowered vbn by 35 mV, since devices at L 2 need less VGS, and the narrow trim and
fixed fingers carried 19% and 5% less than the reference at L 2. The controlled sinks then took a
larger share of the sink current and left saturation (-38 mV at tt), so attempt 2 restored the
bottom drains and the current split. Attempt 6 came within 0.4% of the 1.05 MHz limit at slow and
105 C before any layout parasitics, and attempt 7 (M1 at 512/0.5 for headroom) doubled the cells'
excess phase and cost the fast corner's PMOS cascodes 32 mV. Attempt 5, the unit of 1.085/0.775
(drawn as 1.09/0.78, rounded to 10 nm) with 2.4 times the gate area of the first cut, is the
second cut's choice. It reaches the
dynamic-range figure at tt and stays clear of the cut-off limit at slow and 105 C. With it the 1/f
share at slow and 105 C fell from 58% to 48%.

The largest group is now the controlled output sinks at tt, slow and fast (about 26% of the output
noise power, inside output_sinks). Their gate is the CMFB loop's output, and the 4/0.5 device that
the headroom note tried cut the least CMFB phase margin to 46.6 degrees at fast silicon, -40 C and
1.14 V, so they stay at 3/0.5.

On the extracted second-cut cell (trim units at 1.07/0.78, trim-step note) the trim testbench gives
111.2 uVrms at slow and 105 C, with a 1/f share of 48.7%, against 136.3 uVrms in the first cut,
and 99.7 uVrms at fast silicon, -40 C and 1.14 V (crossings note). The project's target of
120 uVrms is met. The model bench's dynamic range, from the model's noise at each corner, is
60.09 dB at tt, 59.95 dB at slow and 59.84 dB at fast in the whole sign-off run that the README
names: the stretch row's 60 dB is reached at tt and missed by 0.05 and 0.16 dB at slow and fast.
The unit of attempt 6 would close that gap, at the cost of the cut-off margin at slow silicon and
105 C that the excess-phase note weighs.

## ngspice's device totals

In the listing that `print all` gives for the integrated noise, ngspice prints a total for each
device followed by its sources. With the kit's compiled models that total reads 8% to 55% above
the root sum square of the device's own sources, and the device totals together come to 14% above
onoise_total at tt, while the sources add up to onoise_total exactly. The breakdown therefore sums
each device's sources and ignores its printed total.
