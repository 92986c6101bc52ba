## Logic implementation

The search logic sar is placed and routed by the stock OpenROAD flow on sg13g2_stdcell, from
flow/config.mk and flow/constraint.sdc, with rtl/sar.sv read by the slang front end of Yosys. The
clock period is 31.25 ns (32 MHz). The flow repairs timing at both Liberty corners of the platform,
slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with a hold margin of 0.1 ns, and every cell and net
delay is derated by 5% early and late. The clock tree is built with at most 8 sinks a cluster and
buffers every 100 um, because the Liberty fanout limit of 8 also binds the tree. The routing tracks
of Metal1 to Metal5 follow the cells' grid (0.48 um in x, 0.42 um in y), and global routing keeps a
layer adjustment of 0.3. Filler cells carry no decap.

| port | driver or load | delay after the clock edge | reason |
|---|---|---|---|
| clk | sg13g2_buf_4 | | uncertainty 0.2 ns for setup, 0.05 ns for hold |
| cmp | sg13g2_nand2_1 | 0.3 to 15.625 ns | the comparator's NAND latch follows strobe and is read one period after strobe rises |
| rst_n | sg13g2_buf_4 | any time | false path; enters through two flops, whose release of the search flops is timed as recovery and removal |
| pd | sg13g2_inv_2 | any time | false path; enters through two flops |
| code[4:0], int_rst, strobe, chop, done | 20 fF | settled within 2 ns | each drives a kit inverter pair, and the 500 ns window must keep its length within 0.4% |

At slow the removal check of the synchronised reset keeps 0.51 ns of slack.

The figures below come from `make flow` (the same script as the bench `signoff sim
signoff/modilp.toml flow`) on the routed design. OpenSTA reads the final database with the
parasitics that the flow's OpenRCX extracted, in one session for each corner with the clock
propagated, and the bench reports the least slack over both corners.

| figure | slow | fast | bench |
|---|---|---|---|
| setup slack | 0.733 ns | 1.355 ns | 0.733 ns |
| hold slack | 0.270 ns | 0.139 ns | 0.139 ns |
| route violations | | | 0 |

The setup slack is that of the output budget. At slow, int_rst arrives 1.07 ns after the edge against
1.80 ns, while the recovery check of the synchronised reset keeps 29.6 ns. The design holds 189 cells
(26 flip-flops, 7 clock tree cells, 21 buffers that the flow added in its repairs) with 2,820 um² of
cell area in a core of 8,361 um² (34% used), inside a die of 127.8 by 127.8 um that includes the
power rings. The run took 81 s of wall time with 2 cores. The flow's temporary files go to a short folder of
their own under /tmp, because Yosys's ABC step hangs when TMPDIR is 36 characters or longer
(doc/notes/flow_hang.md).

![routed sar](sar_layout.png)

The image was rendered from that run's 6_final.gds by `$PYTHON_EXE scripts/layout_png.py
build/flow/orfs/results/ihp-sg13g2/sar/base/6_final.gds doc/sar_layout.png --width 500`.
