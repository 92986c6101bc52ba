# Logic bench and reset test

The search logic sar is verified on its RTL in Icarus Verilog (iverilog -g2012) by the logic bench,
benches/logic.py. signoff runs it once, as a command bench with no corners, and judges its two
figures at tt: failures (row logic_bench, at most 0) and reset_unknowns (row logic_reset, at most
0). The script takes the RTL file with --rtl, writes its logs in $SIGNOFF_DIR (build/logic when run
alone), and exits with an error when iverilog or vvp is missing or fails, or when a testbench's
summary line is missing or cannot be read.

## Sequence testbench

benches/logic_tb.sv places sar around a real-valued model of the replica and the comparator. The
replica integrates the 125 mV reference at gm(code)/C = k gm0/C (1 + 0.023 code) from the fall of
int_rst and is shorted while int_rst is high. It carries a 4 mV input offset whose sign the chopper
swaps, so the offset cancels only when chop rises in the middle of the window. The comparator
samples the replica at the rising edge of strobe, decides against the 396.6 mV threshold 1 ns later,
and holds the decision in its latch until the next strobe, so cmp is 1 when the code's cut-off lies
above the 1.010 MHz decision point. For each search the process factor k is set so that the
decision point lies half a step above one code, which makes each code from 0 to 31 the answer once.
Two more searches put the decision point beyond both ends of the range, where every decision is 1
(answer 0) or every decision is 0 (answer 31).

The answer is computed from k alone, and the expected value of every output follows from it and
from the count of rising edges since rst_n rose, through the model's own copies of the reset and
pd synchronisers. All outputs are compared 2 ns after every rising and falling clock edge, and an X
or Z is a failure. The search moves from the third rising edge after rst_n rises (two for the
synchroniser), and each bit b, from 4 down to 0, takes 22 periods.

| periods after the synchroniser | code | int_rst | chop | strobe | done |
|---|---|---|---|---|---|
| 1 to 192 | 16 | 1 | 0 | 0 | 0 |
| bit b, periods 1 to 5 | decided bits, bit b set | 1 | 0 | 0 | 0 |
| bit b, periods 6 to 13 | as above | 0 | 0 | 0 | 0 |
| bit b, periods 14 to 21 | as above | 0 | 1 | 0 | 0 |
| bit b, period 22 | as above | 0 | 1 | 1 | 0 |
| final, 2 periods | answer | 1 | 0 | 0 | 0 |
| then on | answer | 1 | 0 | 0 | 1 |

cmp is read at the edge that ends the strobe period, and bit b is cleared there when cmp is 1. Each
search must also raise done at the 306th edge after rst_n rises and show 5 strobe periods, 85
periods with int_rst low and 45 with chop high. After done, cmp is driven at random for 3 to 53 periods and the held
code must not move. The testbench also asserts rst_n at ten points of a search (wait, settle,
window, strobe, the edge that ends it, later bits and the last strobe), each followed by a fresh
search, and applies one reset pulse shorter than a clock period. pd is raised in every state of sar,
with the clock stopped in some cases, and rst_n is pulsed while pd is high; the cases and the pd
behaviour they check are listed in doc/notes/logic_modes.md. The bench makes 82,608 checks.

## Reset test

benches/logic_reset_tb.sv runs six copies of sar from power-up with cmp changing at random between
edges. rst_n is asserted in these cases:

| copy | assertion |
|---|---|
| 0 | rst_n unknown at power-up, asserted at 1 ns |
| 1 | rst_n high at power-up, asserted at 9 ns, before the first clock edge |
| 2 | rst_n high at power-up, asserted at the first clock edge |
| 3 | at power-up, then after 32 edge counts of a search at 7 delays from the edge (0, 2 ps, 0.5 ns, 7.8 ns, the falling edge, 24 ns and 2 ps before the next edge) |
| 4 | 26 releases at -5 to +5 ps from a rising edge, within 3 ps of the falling edge and across the period, each followed by a whole search |
| 5 | pd high from power-up through the reset and 40 edges beyond it |

Copy 4 checks that each release shows the reset values through the synchroniser's two periods,
int_rst falling at edges 199, 221, 243, 265 and 287 after release, strobe rising at 215 to 303,
done rising once at 306 and the code ending at its answer. A release at the edge itself may be taken
at that edge, so the sequence may come one edge early there. RTL simulation shows no metastability,
so the two flops of the synchroniser, not the test, answer a release that violates the flops'
setup or hold.

The outputs are sampled 1 ns after each assertion, 2 ns after every clock edge while rst_n is low,
and 2 ns after every rising edge from a copy's first reset on. Every output (code, int_rst,
strobe, chop, done) that is X or Z in a sample counts once in reset_unknowns. A known value other
than the reset value while rst_n is low counts in failures.

| output | reset value |
|---|---|
| code | 16 |
| int_rst | 1 |
| strobe | 0 |
| chop | 0 |
| done | 0 |

Note that sar restarts the search from any state that it does not list, and in simulation an
unknown state takes that branch at the first clock edge. A register left out of the reset can
therefore show a known value after one edge, so the sample 1 ns after each assertion, before any
edge, is the one that finds it.

## Results

Both rows are met on the RTL. The runs below were made with `build/venv/bin/python benches/logic.py`
and, for the product, also with `signoff sim signoff/modilp.toml logic`, which gave the same figures.

| RTL | failures | reset_unknowns | checks (sequence, reset) | time |
|---|---|---|---|---|
| rtl/sar.sv | 0 | 0 | 82,608 and 1,570,447 | 7 s |
| planted fault sar_window_15_periods (window of 15 periods) | 19,833 | 0 | 82,608 and 1,570,447 | 7 s |

The planted fault (tests/faults/sar_window_15_periods.patch) ends the window one count early, so
the comparator is strobed after 15 periods of integration. Every search whose answer is below 31
then ends three or four codes high over most of the range. tests/test_logic.py runs the bench on
the product, on the planted fault, on a copy with chop left out of the reset (reset_unknowns above
0) and on a copy with the last decision inverted (failures above 0), and checks that a missing RTL
file, a missing tool, RTL that does not compile and a garbled summary stop the bench with an error.
