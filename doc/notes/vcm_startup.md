# vcm settled too slowly after the supply ramp

## Failure

In the first run of the top testbench at tt, vcm was still 20 mV below its final 0.451 V at 7 us,
6 us after the end of the supply ramp, against the 5 us start-up limit. Every filter node followed
it, since each CMFB regulates its node to vcm.

## Cause

vcm came straight from the replica branch of the bias block: 10 uA through a 32 kOhm rppd and a
diode-connected copy of M1. The calibration reference pins hang on vcm through 50 kOhm each and
carry 20 pF of pin capacitance each, so 40 pF had to be charged through the 32 kOhm branch, whose
current cannot rise above about 10 uA. The tail was set by about 60 kOhm times 40 pF.

## Fix

The replica branch now makes an internal node, and a PMOS-input unity follower with a 20 uA tail
drives the vcm port, compensated by 1 pF like the threshold buffer. In the top testbench at tt
(schematic) the common-mode nodes now settle within 20 mV in 2.6 us after the ramp, the threshold
buffer being the last; at slow 2.2 us and at fast 2.8 us.
