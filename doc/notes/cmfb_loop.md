# CMFB loop stability

Every gm_cell holds its own output common mode. Its CMFB amplifier senses the outputs through 2 MOhm
rhigh resistors with parallel capacitors at node cms, compares cms with vcm in a PMOS pair and drives
the controlled sinks (xscp, xscn) from node cmo, which carries 20 kOhm and 1 pF to ground. In the
filter the two cells on a node act on it together: Ga and Gb on v1, Gc and Gd on v2, Ge and Gq on
out. The replica has two more loops, the CMFB of Gr and the follower that sets the threshold common
mode (cmth) from Gr's sense node.

## Loop benches

benches/ssf_loop.py and benches/cmfb_loop.py are signoff command benches. Each takes the gm_cell
netlist that signoff supplies, cuts the loops in a copy of it and simulates the bias, the six filter
cells, the replica in reset with the comparator as its load, and the kit drivers at codes 0 and 31.
The inputs are held at vcm through 1 kOhm a side and each output carries 0.5 pF.

| loop | cut |
|---|---|
| super-source follower, each side of every cell | gate bus gp or gn, between the level shift (xlsp, xrlp, xcbp) and its loads (M2, the output mirror, the trim gate switches, the clamp) |
| CMFB of a filter node | cmo of both cells of the node, between the amplifier with its compensation and the gates of the controlled sinks, injected together |
| CMFB of Gr | cmo of Gr |
| threshold follower | cmth, at the gate of the follower's input device |

The cut is found by net name, and a bench stops with an error when a net or its loads are missing.
A 0 V source in series and a 0 A source into the cut form the probe, so the operating point does
not move. The return ratio comes from Middlebrook's voltage and current injections. The operating
point is found from a .nodeset of the filter nodes at the bias block's vcm and must leave every
filter node within 50 mV of vcm and the replica outputs within 50 mV of vcmr. Each bench prints the
margin of every loop (pm_LOOP_codeN) and the least of them as pm_deg, in under 40 s of CPU a corner.

At v1 and out the return ratio is negative at low frequency. Gb and Gq drive their own input node,
and a cell's output common-mode current rises by 7.4 uS a side with its input common mode at tt
(M2's source follows the input, so its gate and the output mirror gate move down). This exceeds the
node's own common-mode conductance, so without its CMFB the node has a real pole in the right
half-plane. The phase of such a loop starts at -180 degrees, and its margin is read that way.

## Results

Phase margins in degrees on the schematic, `signoff sim signoff/modilp.toml cmfb_loop --corner C`.
The replica figures belong to circuit/replica.spice with the chopper and the cascoded two-stage
threshold follower.

| loop | tt code 0 | tt code 31 | slow code 0 | slow code 31 | fast code 0 | fast code 31 |
|---|---:|---:|---:|---:|---:|---:|
| v1 (Ga, Gb) | -6.1 | 2.8 | -9.8 | -6.1 | 6.6 | 19.2 |
| v2 (Gc, Gd) | -8.6 | -0.9 | -10.8 | -8.1 | 2.0 | 19.2 |
| out (Ge, Gq) | 18.9 | 21.1 | 11.9 | 11.7 | 25.6 | 31.6 |
| Gr | 35.0 | 35.9 | 26.7 | 23.2 | 36.9 | 39.4 |
| threshold follower | 72.1 | 72.2 | 28.8 | 28.8 | 129.8 | 129.6 |

Every CMFB loop of the filter misses the 45 degrees of the specification at every corner, and the
v1 and v2 loops are unstable at tt and slow. The unity-gain frequencies of the filter loops lie
between 29 and 113 MHz.

## Cause

The integrating capacitors are floating, so a filter node's common mode sees only its wires, gates
and junctions, a few hundred fF a side. Above the zero of the compensation (20 kOhm and 1 pF,
8 MHz) the loop gain falls only as that small capacitance charges, and it reaches unity near
100 MHz, where the mirror node of the CMFB amplifier and the cascode nodes of the sinks add their
phase.

A transient from the operating point at tt, code 0, with a 2 uA, 10 ns common-mode current pulse
into v2, grows into a common-mode oscillation of about 150 mV at v1 and v2. The start-up runs
(scripts/startup.py) end in the same oscillation at 81 MHz (tt) and 95 MHz (slow), where the loop
benches put the crossovers of v1 and v2.

## Fix

The compensation at cmo was raised from 1 pF behind 20 kOhm to 13.8 pF behind 4.5 kOhm, which
puts the dominant pole at cmo and the zero at 2.6 MHz, and lowers the loop gain above the zero.
Runs at 5 kOhm with 6.3 pF, 3 kOhm with 12.6 pF, 5 kOhm with 12.6 pF and 4 kOhm with 15 pF left
the least margin under 47 degrees at one of the corners (fast favours a lower zero, slow a lower
gain above it). With the fix, `signoff sim signoff/modilp.toml cmfb_loop --corner C` on the
schematic gives these least margins:

| corner | least margin | loop |
|---|---:|---|
| tt | 53.4 | v1, code 0 |
| slow | 50.4 | v1, code 0 |
| fast | 47.5 | replica, code 31 |

The super-source-follower margins are now 82.7 degrees or more at the three corners.
