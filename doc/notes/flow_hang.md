# Flow: Yosys waiting on ABC

## Failure

In the first whole CI run with the flow bench (clean clone, empty HOME, every core busy with the
spice benches), the bench flow did not finish within its 10 minutes, so flow_route, flow_setup and
flow_hold gave no value. The flow's log stopped in synthesis at "Extracting gate netlist of module
sar". ABC had read its script and written output.blif into its temporary folder, but Yosys never
went on. The same script, run alone with the same empty environment, finished the whole flow in
51 to 61 s, and three earlier runs of `make flow` and `signoff sim signoff/modilp.toml flow` did too.

## Cause

Not found. Yosys's issue tracker has a report of its ABC pass hanging without end with a small
design ("ABC pass hangs for an indefinite time", YosysHQ/yosys issue 5495), which matches what the
log shows. The hang was not reproduced here.

## Fix

flow/run.sh runs synthesis (`make synth` of the stock flow) in a process group of its own and ends
the group when synthesis has not finished after 180 s, about 36 times its time when run alone. It
then removes the flow's work folder and runs synthesis once more. A second failure or time-out
stops the bench with an error, so the rows get no value rather than a figure from an unfinished
run. The rest of the flow runs as before. The bench's log (command.log) says when synthesis was
repeated.
