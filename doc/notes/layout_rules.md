# Latch-up and wide-metal spacing rules

Two of the kit's rules are measured by the project's own script, scripts/layout_rules.py, on the
flattened top cell of a GDS. `make layout-rules` runs it on build/gds/gm_cell.gds, and `make check`
runs that target after `signoff run`. The script prints one line for each rule with its count of
violations and its worst case, places in um of the top cell, then a verdict line. It exits with 1
on any violation and with 2 when a rule cannot be checked: a missing or unreadable GDS, a missing
top cell, a layer map without one of the layers below, a layout with no Activ or no metal, or N+
diffusion outside a well with no substrate tie.

Layer numbers are read by name from the kit's KLayout layer properties (sg13g2.lyp under
`PDK_ROOT`), or from the file given with `--layers`. The derived layers are those of the kit's
KLayout DRC deck.

| layer | derivation |
|---|---|
| N+ area | Activ not under pSD or nSD.block |
| well | NWell, and PWell.block where no p-well is formed |
| substrate tie | Activ under pSD, outside every well |

## LU.b

Every part of an N+ area outside a well must lie within 20 um of a substrate tie. The ties are
grown by a 256-sided polygon inscribed in a 20 um circle, so the reach is round and falls short of
20 um by at most 4 nm on a 1 nm grid. Each piece of N+ area left outside the grown ties counts as one violation.
The worst case is the farthest part of any N+ area, found by bisection on the radius to within
2 nm. The line gives it for a clean layout too, as the margin.

The kit's deck flags a whole N+ area only when no part of it reaches a grown tie, so a long strip
whose far end is out of reach passes there and fails here.

## Wide-metal spacing

| layer | kit rule | line wider than | parallel run above | space at least |
|---|---|---|---|---|
| Metal1 | M1.e | 0.3 um | 1 um | 0.22 um |
| Metal1 | M1.f | 10 um | 10 um | 0.6 um |
| Metal2 to Metal5 | Mn.e | 0.39 um | 1 um | 0.24 um |
| Metal2 to Metal5 | Mn.f | 10 um | 10 um | 0.6 um |
| TopMetal2 | TM2.bR | 5 um | 50 um | 5 um |

The wide part of a layer is what survives shrinking by half the width and growing back, as in the
kit's deck. TopMetal2 under IND is never wide, as in the kit's TM2.bR. Only one of the two lines has
to be wide, and a notch inside one shape counts as a space. The run is the length over which the
facing edges overlap, and it must exceed the run of the table by at least one grid step.

The kit's deck checks each layer against its own wide part. With shielding on, as there, a
separation check of that form never measures two wide lines side by side against each other,
because each wide line's own edges shield it.
The script checks wide lines among themselves and the rest of the layer against them. Between two
wide lines only wide shapes shield, so a narrow line between them can add a violation, never hide
one. The gaps of both classes of a layer are merged before counting, so a gap that breaks both
classes counts once, and the worst case is the largest shortfall from its own limit.

## Left to the kit's deck

Minimum width and space (M1.a, M1.b, Mn.a, Mn.b, TM2.a, TM2.b), the 45-degree rules (M1.g, M1.i,
Mn.g, Mn.i), LU.a and the tie extension rules LU.c to LU.d1 are checked only by the kit's KLayout
deck, which signoff runs. TopMetal1 and the gaps that the kit's deck cuts out of PWell at DigiSub
edges are not part of this script.

## Tests

tests/test_layout_rules.py draws each case with gdstk into its own temporary folder and runs the
script on it.

| case | expected |
|---|---|
| N+ area 19 um and 21 um from a tie | pass, 1 violation |
| N+ area off a tie's corner by 13 um and 14.5 um on both axes | pass, 1 violation (round reach) |
| N+ area 50 um from a tie, in NWell or under PWell.block | pass; fails without the well |
| N+ strip from 1 um to 41 um off a tie | 1 violation, worst 41 um at the far end |
| N+ areas 25 um and 30 um from a tie on either side, both ways round | 2 violations, worst 30 um on its own side |
| tie inside NWell | not checked, no substrate tie |
| pairs of 0.5 um lines on Metal1 to Metal5 just under and over the limit | 1 violation, pass |
| lines of 0.30/0.31 um on Metal1 and 0.39/0.40 um on Metal3 | pass, 1 violation |
| narrow line beside a wide one, either side; two narrow lines | 1 violation; pass |
| run of 0.99 um and 1.01 um | pass, 1 violation |
| 10 um class on Metal1 and Metal4, width 9.9 um, run 9.9 um and 10.1 um | violations name the .f rule |
| TopMetal2 at 4.9 um and 5.1 um, run 49 um, width 4.9 um, under IND | 1 violation, then pass |
| two gaps of different space on Metal2, and on Metal1 against Metal2, both ways round | 2 violations, the larger shortfall is the worst |
| missing, garbled and truncated GDS, missing or ambiguous top cell, missing or incomplete layer map, no Activ, no metal | not checked, exit status 2 |
