# Reset synchroniser and power-down in sar

sar takes rst_n and pd through two flip-flops each. rst_n clears both chains at once, and the
second flop of the reset chain clears every search flop, so the outputs go to their reset values
as soon as rst_n falls, with or without a clock. The release is taken on the clock: the first flop
loads a 1 at the first rising edge after rst_n rises, the second at the next one, and the search
flops move from the third rising edge on. rst_n may therefore change at any time, and the
datasheet's requirement that it rise within 0 to 6.25 ns after a rising clock edge (Pins) no longer
applies.

A release close to a clock edge can leave the first flop metastable. The second flop gives it a
whole clock period, less a clock-to-output and a setup time (about 30 ns), to settle, and the
search then starts from that edge or the next one, so done rises 306 or 307 edges after rst_n
rises. RTL simulation has no metastability, since the Icarus models take a release 1 ps before the
edge as met and one 1 ps after it as missed, so the testbenches check the logic and its counts, and
the two flops are what answers the metastable case.

## Power-down

pd is taken through its own two flops, which rst_n also clears. The search sees pd at the third
rising edge after pd rises. From then on, until pd has fallen and passed the two flops again, sar
behaves as in the table below.

| state when pd is seen | int_rst | strobe | chop | done | code | action |
|---|---|---|---|---|---|---|
| wait | 1 | 0 | 0 | 0 | 16 | back to the start of the wait |
| settle, integrate, strobe | as in the search | | | | | back to the start of the wait |
| final (two periods after the last decision) | 1 | 0 | 0 | 0 | answer | back to the start of the wait |
| done | 1 | 0 | 0 | 1 | answer | held, and the clock may stop |

At the start of the wait the outputs are int_rst high, strobe, chop and done low and code 16, and sar
stays there while pd is high. A search cut by pd, or one started by rst_n while pd is high, therefore
runs afresh once pd falls. It keeps the timing of a search after rst_n, counted from pd's fall, so
done rises 306 edges after the later of rst_n's rise and pd's fall. When pd falls after done, the
code and done stay as they were and no search starts.

| event | rising edge after rst_n rises or pd falls |
|---|---|
| first step of the wait | 3 |
| int_rst falls for bit b (4 down to 0) | 199 + 22 (4 - b) |
| chop rises | 207 + 22 (4 - b) |
| strobe high for one period | 215 + 22 (4 - b) |
| last decision, code final | 304 |
| done rises | 306 |

The final state holds done low for two periods after the last decision. Without it, done rose at
the edge of the last decision, and pd rising in the last window period was seen only after done. The
last bit was then decided on a replica that had started to power down, and the code was kept until
the next reset. With the final state, pd rising at any time before the edge of the last decision
restarts the search, and pd rising after that edge keeps the code.

pd must be high at a rising clock edge to be seen, so a pulse shorter than a clock period may be
missed while it still turns the analog blocks off. Before done, pd must therefore last at least two
clock periods, and the clock must run for three rising edges after pd rises. After done the clock
may stop at any time.

## Timing

rst_n and pd are false paths in flow/constraint.sdc, with sg13g2_buf_4 and sg13g2_inv_2 as their
drivers. The release of the synchronised reset on the search flops is timed as recovery and
removal. `signoff sim signoff/modilp.toml flow` gave:

| figure | slow | fast | bench |
|---|---|---|---|
| setup slack (ns) | 0.733 | 1.355 | 0.733 |
| hold slack (ns) | 0.270 | 0.139 | 0.139 |
| route violations | | | 0 |

At slow the recovery check keeps 29.6 ns of slack and the removal check 0.51 ns. The design holds
189 cells with 2,820 um² of cell area, against 145 cells and 2,172 um² without the synchronisers and
the final state.

## Sequence testbench

benches/logic_tb.sv models both synchronisers and the search count, stepped at every rising edge
from the levels just before it, and compares every output 2 ns after each clock edge with the value
that follows from the count and the answer. While pd is high before done the comparator is taken as
unpowered, so cmp moves at random, and any code that the decisions before the restart leave is
accepted until the restart. It makes 82,608 checks.

| part | cases |
|---|---|
| every answer from 0 to 31 and both ends of the range | 34 searches, each released at its own phase and held with cmp at random |
| rst_n asserted in a search | 14 cuts (synchroniser, wait, settle, window, strobe, later bits, final), each followed by a search |
| pd raised in every state | 39 cuts, from the synchroniser's periods through the wait, settle, window, strobe, later bits and final state to done, at 7 phases and for 1 to 40 edges, 13 of them with the clock stopped |
| rst_n pulsed while pd is high | before done, after done with the clock stopped, and rst_n released in pd with pd falling one edge later |
| pd pulses | one between two edges (not seen, the search runs on) and one over a single edge (the search restarts) |
| short reset | one rst_n pulse shorter than a clock period |

After each pd cut the bench checks that a search seen before done ends at the answer with done 306
edges after pd falls, five strobe periods, 85 periods with int_rst low and 45 with chop high, and
that a cut seen after done keeps done and the code with no window opening. pd rising up to edge 303
after release (search edge 301, the last strobe) restarts the search, and from edge 304 on the code
is kept.

## Reset test

benches/logic_reset_tb.sv runs six copies of sar from power-up and makes 1,570,447 checks over 256
resets.

| copy | case |
|---|---|
| 0 | rst_n unknown at power-up, asserted at 1 ns |
| 1 | rst_n high at power-up, asserted at 9 ns, before the first clock edge |
| 2 | rst_n asserted at the first clock edge |
| 3 | rst_n asserted at 32 edge counts after release (the synchroniser, wait, settle, window, strobe, later bits, final and done), each at 7 delays from the edge (0, 2 ps, 0.5 ns, 7.8 ns, the falling edge, 24 ns and 2 ps before the next edge) |
| 4 | 26 releases at delays from a rising edge of -5, -3, -2, -1, 0, 1, 2, 3 and 5 ps, within 3 ps of the falling edge, and across the period, each followed by a whole search to its own answer |
| 5 | pd high from power-up through the reset and 40 edges beyond it |

Every output is sampled 1 ns after each assertion, 2 ns after each clock edge while rst_n is low and
2 ns after every rising edge from a copy's first reset on. An X or Z counts in reset_unknowns, and a
value other than the reset value while rst_n is low counts in failures. For copy 4 each release must
show the reset values through the synchroniser's two periods and the first edge of the wait, int_rst
falling at edges 199, 221, 243, 265 and 287 after release, strobe rising at 215, 237, 259, 281 and
303, done rising once at 306 and the code ending at the answer. A release at the edge itself may be
taken at that edge, so there the whole sequence may come one edge early. Copy 5 must wait while pd is
high and raise done 306 edges after pd falls.

## Results

| RTL | failures | reset_unknowns | checks (sequence, reset) | time |
|---|---|---|---|---|
| rtl/sar.sv | 0 | 0 | 82,608 and 1,570,447 | 7 s |
| planted fault sar_window_15_periods | 19,833 | 0 | 82,608 and 1,570,447 | 7 s |

benches/logic.py now asks for at least 80,000 and 1,500,000 checks. The cosimulation test in
tests/test_sar.py runs sar through d_cosim with pd raised after done, cmp turned over and the clock
stopped for 0.5 us, and checks that done, int_rst and the code stay where the search left them.
