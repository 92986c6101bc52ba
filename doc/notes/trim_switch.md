# Trim switches: from the branch gates to the branch drains

## Failure

The first model bench runs on the extracted cell (`signoff sim signoff/modilp.toml model`, one
corner each) found cut-off steps over the specification's 2.5% in the trim-code sweep, with the
transconductance steps themselves even (2.40% of the code-0 gm at every code):

| corner | largest cut-off step | at code | least step | at code |
|---|---:|---:|---:|---:|
| tt | 2.53% | 0 to 1 | 1.20% | 27 to 28 |
| slow | 2.94% | 15 to 16 | 1.05% | 27 to 28 |
| fast | 2.58% | 0 to 1 | 1.14% | 27 to 28 |

The model's pole for the cell's excess phase, fitted at every code from the cell's transadmittance at
1 MHz, followed the bits: at slow it fell from 81 MHz at code 0 to 36 MHz at code 16, with steps at
every change of bit 3 and bit 4, and at tt and fast each change of bit 0 moved it by 2 to 3 MHz. On the
schematic at tt the pole fell smoothly from 70.9 to 63.9 MHz and the largest step was 2.45%.

## Cause

Each trim branch had its gate joined to the mirror's gate node (gp, gn) through a transmission gate
of 0.5/0.13 and 1/0.13. Two things followed the code:

- A branch that is switched on hangs its gate wiring on gp. The extraction puts 39 to 53 fF of wire
  on the gates of bits 0 and 1, against 3 fF of gate for one unit, so each low bit added far more
  capacitance to gp, and lag, than its share of the current.
- At slow gp sits near mid-supply, where both devices of the transmission gate are barely on, so
  every branch saw an RC of a few ns between gp and its gate. Bit 4, with 16 units of gate and 93 fF
  of wire, lagged most.

Widening the transmission gates of bits 0 to 2 (four, three and two times) left the fast sweep as it
was (2.59% at code 0 to 1), which showed the wire capacitance, not the switch resistance, to be the
cause at fast.

## Fix

The branch gates now sit on gp and gn at every code, and each branch reaches the mirror output (dp,
dn_p) through a pmos drain switch of 0.5/0.13 a unit, gated by the inverted code line. A pull-up of
0.3/0.13 holds an open branch's drain at vdd, because a floating drain stopped the filter's operating
point at slow (source stepping failed at code 16). The switch sits in the branch's drain, where its
drop only lowers the branch's source-drain voltage, and gp carries the same wiring and gates at every
code, so the excess phase no longer follows the code. The layout script placed the new devices in the
row of the old switches with no other change.

| corner | largest cut-off step | least step | excess-phase pole over the 32 codes |
|---|---:|---:|---|
| tt | 2.457% (code 0 to 1) | 1.411% | 58.4 to 60.7 MHz |
| slow | 2.442% (code 0 to 1) | 1.404% | 70.9 to 73.5 MHz |
| fast | 2.474% (code 0 to 1) | 1.397% | 49.3 to 51.2 MHz |

Figures from `signoff sim signoff/modilp.toml model --corner C` on the extracted cell of the fix.
The largest step is now the transconductance step (2.39% at code 0) raised by the excess phase,
which grows with the cut-off, so the margin to 2.5% at fast is 0.03 points.
