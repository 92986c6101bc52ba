# Replica offset and the chopper

Gr integrates its own input offset together with the 125 mV reference through the whole window.
With the reference at zero, 30 mismatch seeds at tt integrated 12.2 mV (sigma) by the end of the
window (comparator bench, `signoff sim signoff/modilp.toml comparator --corner tt`, schematic), 3.1% of the threshold, which alone misses the comparator_offset limit of 1.667%.

## Chopper

After 8 of the 16 integration clocks, chop swaps the reference at Gr's gates and Gr's outputs at Cr
together. The reference charge keeps its sign and Gr's offset current integrates with opposite signs
in the two halves. The logic drives chop high from the 8th integration clock through the strobe and
drops it with int_rst, so that the switches never move while the comparator decides. With the
chopper the comparator bench measures Gr's integrated offset at 0.04 mV sigma.

| item | without | with chopper |
|---|---|---|
| Gr's integrated offset, sigma at tt | 12.2 mV | 0.04 mV |
| integrated signal at tt, same Cr | 390.4 mV | 384.1 mV |

## Cost of the swap

At each swap Gr's own output capacitance (about 0.23 pF differential) must go from +V to -V, which
takes that charge from Cr, and Gr needs about 6 ns to reverse its output current. Together this
loses 1.6% (tt) to 2.0% (slow) of the window's charge. Cr is made 2.2% smaller (100.9 um halves),
which restores the first cut's integration at tt within 0.1%. Against the first cut the integration
is then 0.42% lower at slow and 0.25% lower at fast, which moves the cut-off after trim up by that
much at those corners.

## Common mode of int

The output switches carry Gr's 25 uA. At slow, with 1.14 V and mid-rail signals, a transmission gate
shows up to 1.3 kOhm on one side and 100 Ohm on the other, so int's common mode moves up to about
10 mV away from Gr's sense node, while the threshold pins follow the sense node only through
25 kOhm and 40 pF (1 us). The comparator's balanced pairs reject this difference. The threshold
follower keeps its single stage, whose 2 to 9 mV of systematic offset the comparator rejects as
well. A two-stage follower without that offset was tried, and its input on rcm made Gr's CMFB ring
at about 33 MHz, so it was not kept.
