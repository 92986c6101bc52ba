# Largest trim step after the second cut

## Failure

The first whole sign-off run on the second cut of gm_cell (`signoff run signoff/modilp.toml`,
extracted cell, Cr at 68.52 um) gave a largest cut-off step of 2.506% at fast in the model bench's
trim-code sweep, against the specification's 2.5%, at codes 0 to 1. The same run gave 2.481% at tt
and 2.465% at slow; the first cut had given 2.46, 2.44 and 2.47%.

## Cause

A trim unit was 1/57 of M2, so it adds 1/41 of the code-0 mirror, 2.44% of gm. The cells' excess
phase lifts the cut-off by 3 to 5% (excess-phase note), and it grows with gm, so each step of the
cut-off is a little larger than its step of gm, most at the lowest code, where the unit is the
largest share of the mirror. The second cut's longer PMOS unit loads the gate buses more and raised
the lag at fast from 1.10 to 1.59 degrees at 1 MHz, which pushed the first step over the limit.

## Fix

Every trim branch was drawn from a unit of 1.07/0.78 in place of 1.09/0.78 (0.98 of M2's unit), and
every trim sink finger from 1.47/2 in place of 1.5/2, so that the sinks keep their share of the
current. The step from code 0 then scales to about 2.46% at fast, and the range of the trim falls
from 72/41 to about 71.4/41 of the code-0 gm, about 0.8% less at code 31. The calibration moves each
settled code by at most one. The results are in the second whole sign-off run named in the README.
