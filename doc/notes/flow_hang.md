# Flow: Yosys waiting on ABC

## Failure

In two whole CI runs (clean clone, empty HOME, signoff running every bench at once), the bench
flow did not finish within its 10 minutes, so flow_route, flow_setup and flow_hold gave no value.
Both times the flow's log stopped in synthesis at "Extracting gate netlist of module sar". After
the second run the processes were still alive 47 minutes later: Yosys was blocked reading ABC's
output pipe, and ABC (yosys-abc -s) was waiting in select() on its input pipe, after it had written
output.blif into its temporary folder. Yosys sends ABC its script followed by an echo of
YOSYS_ABC_DONE and reads until that line, so the line never reached it.

## Cause

Not found. The same script finished the whole flow in 38 to 61 s in every other run: alone with
an empty environment, through `signoff sim` with the CI run's own folder path, through `signoff sim`
called from make, and with ten busy processes loading the machine. Yosys's issue tracker has a
report of its ABC pass hanging without end ("ABC pass hangs for an indefinite time", YosysHQ/yosys
issue 5495).

## Fix

flow/run.sh runs the stock flow's synthesis (`make synth`) under timeout(1), which ends the whole
process group, with a limit of 120 s (about 25 times its time when run alone), and tries at most
three times, removing the flow's work folder between attempts. A synthesis error, or a third
time-out, stops the bench with an error, so the rows get no value rather than a figure from an
unfinished run. The rest of the flow runs as before, and the bench's log says how many attempts
synthesis took. A first version ended synthesis from a shell loop that counted seconds, which did
not end it within the bench's 10 minutes in the second CI run, for reasons not found.

## Third run

With synthesis under timeout, the third whole CI run hung in the same place in all three attempts,
so the hang is certain in a whole `signoff run` and absent from every other way of running the same
bench. The rows flow_route, flow_setup and flow_hold stand open in signoff/pending with reasons that
start with "tool:". `make check` runs `make flow-sim` after the whole sign-off runs: it runs the flow
bench alone with `signoff sim signoff/modilp.toml flow` and stops unless signoff reports all three
rows met there.
