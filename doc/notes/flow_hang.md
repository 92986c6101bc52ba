# Flow: Yosys waiting on ABC

## Failure

In three whole CI runs (clean clone, empty HOME), the bench flow did not finish within its 10
minutes, so flow_route, flow_setup and flow_hold gave no value. Each time the flow's log stopped in
synthesis at "Extracting gate netlist of module sar". The processes were still alive long after:
Yosys was blocked reading ABC's output pipe, and ABC (yosys-abc -s) was waiting in poll() on its
input pipe, after it had written output.blif into its temporary folder. Yosys sends ABC its script
followed by an echo of YOSYS_ABC_DONE and reads until that line, so the line never reached it.

A later CI run ran the flow bench alone after the whole run (`signoff sim signoff/modilp.toml
flow --out build/signoff/flow-sim`, from `make check`), and it hung in the same place in all three
synthesis attempts.

## Cause

The length of TMPDIR. flow/run.sh set TMPDIR to a folder inside the bench's run folder, and Yosys
makes ABC's temporary folder there. One synthesis of sar through the stock flow, run with env -i and
only TMPDIR changed, finished in 5 to 6 s with TMPDIR of 7, 25, 26, 30, 34 and 35 characters and
never returned (ended at 45 or 60 s) with 36, 37, 38, 42, 46, 54 and 62 characters; 35 and 36 were
each run twice more with the same results. Nothing else mattered: the work folder's path, MAKELEVEL
and MAKEFLAGS made no difference. The run folders of the whole sign-off run
(build/signoff/modilp/spec/flow/tt/tmp inside a checkout under /work, 48 characters or more) and of the bench run
alone inside the clone are over the limit, while the runs that passed used a shorter folder (for
example /tmp/fs2/spec/flow/tt/tmp, 25 characters). Where the limit comes from inside Yosys or ABC
was not traced. Yosys's issue tracker has a report of its ABC pass hanging without end ("ABC pass
hangs for an indefinite time", YosysHQ/yosys issue 5495).

## Fix

flow/run.sh gives the flow a temporary folder of its own, made by mktemp under /tmp
(/tmp/sar-flow.XXXXXX, 20 characters) and removed when the script ends; HOME stays in the run
folder. The bench then finished in 68 s through `make flow-sim` on the clone where it had hung. The
earlier stand-ins were removed with it: synthesis is no longer under a 120 s limit with three
attempts, `make check` no longer runs the flow bench a second time, and the flow rows are judged in
the whole sign-off run, so they are no longer open items.
