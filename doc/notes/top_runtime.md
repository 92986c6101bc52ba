# Time points of the whole-circuit testbench

## Failure

The first top testbench ran at about 5,000 time points per microsecond, so a 21 us run would have
taken over half an hour on one thread, against 8 minutes.

## Cause

Two effects multiplied. Any deck with XSPICE devices has its truncation tolerance cut from 7 to 1,
which alone tripled the time points. Every clock edge then cost about 80 time points, because the
32 MHz clock drove a 1 pF pin capacitor and a kit inverter pair before the logic's input bridge, so
the whole circuit was stepped through 128 fast edges each microsecond.

## Fix

The decks set `xtrtol=7`, the usual analog truncation tolerance. The clock pin drives the logic's
input bridge directly through its 50 Ohm source, since the bridge stands for the logic's own input
cell. The clock still has 1 ns edges from a pulse source, whose corners are breakpoints, so the
bridge sees each edge at a consistent point and the 16-period window keeps its length. A 21 us run
now takes about 5 minutes on one thread at tt (`signoff sim signoff/modilp.toml top --corner tt`,
schematic).

With the extracted gm_cell the same run takes about 11 minutes of wall time at tt (10.7 minutes
for `signoff sim signoff/modilp.toml top --corner tt`, with seven other runs side by side on
8 cores). The bench's time-out was raised from 12 to 20 minutes for it, since CI runs three corners
beside the other benches.
