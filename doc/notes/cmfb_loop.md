# CMFB loop stability

Every gm_cell holds its own output common mode. Its CMFB amplifier senses the outputs through 2 MOhm
rhigh resistors with parallel capacitors at node cms, compares cms with vcm in a degenerated PMOS
pair and drives the controlled sinks (xscp, xscn) from node cmo, which carries 2 pF behind 82 kOhm
to ground. In the filter the two cells on a node act on it together: Ga and Gb on v1, Gc and Gd on
v2, Ge and Gq on out. Each filter node has a grounded common-mode capacitor of 1 pF a side (0.5 pF
at out, where the output load adds its own 0.5 pF). The replica has two more loops, the CMFB of Gr
and the follower that sets the threshold common mode (cmth) from Gr's sense node.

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
point is the final state of a 6 us transient from a supply ramp, and it must leave every filter
node within 50 mV of vcm and the replica outputs within 50 mV of vcmr. Each bench prints the margin
and unity-gain frequency of every loop (pm_LOOP_codeN, fu_LOOP_codeN_mhz) and the least margin as
pm_deg.

At v1 and out the return ratio is negative at low frequency. Gb and Gq drive their own input node,
and a cell's output common-mode current rises by 7.4 uS a side with its input common mode at tt
(M2's source follows the input, so its gate and the output mirror gate move down). This exceeds the
node's own common-mode conductance, so without its CMFB the node has a real pole in the right
half-plane. The phase of such a loop starts at -180 degrees, and its margin is read that way.

## First cut

Phase margins in degrees of the first cut on the schematic, with 1 pF behind 20 kOhm at cmo and no
common-mode capacitors at the filter nodes:

| loop | tt code 0 | tt code 31 | slow code 0 | slow code 31 | fast code 0 | fast code 31 |
|---|---:|---:|---:|---:|---:|---:|
| v1 (Ga, Gb) | -6.1 | 2.8 | -9.8 | -6.1 | 6.6 | 19.2 |
| v2 (Gc, Gd) | -8.6 | -0.9 | -10.8 | -8.1 | 2.0 | 19.2 |
| out (Ge, Gq) | 18.9 | 21.1 | 11.9 | 11.7 | 25.6 | 31.6 |
| Gr | 35.0 | 35.9 | 26.7 | 23.2 | 36.9 | 39.4 |
| threshold follower | 72.1 | 72.2 | 28.8 | 28.8 | 129.8 | 129.6 |

The integrating capacitors are floating, so a filter node's common mode saw only its wires, gates
and junctions, a few hundred fF a side, and the loops crossed over between 29 and 113 MHz, where the
mirror node of the CMFB amplifier and the cascode nodes of the sinks add their phase. A
common-mode current pulse into v2 grew into an oscillation of about 150 mV, and the start-up runs
ended in the same oscillation near 81 MHz (tt) and 95 MHz (slow).

A first fix raised the compensation at cmo to 13.8 pF behind 4.5 kOhm. It reached 53.4 (tt), 50.4
(slow) and 47.5 degrees (fast), but it took about 40% of all capacitor area of the IP.

## Redesign

The loop now crosses over near 8 MHz on a grounded common-mode capacitor at each node, with a
CMFB amplifier of low gain-bandwidth: a tail of about 1.25 uA, 100 kOhm of degeneration a side, a
2/1 pair with its bulk on its own source and a 0.3/1 mirror. A capacitor from each side to ground
adds no differential load that Cr does not see as well, because it lies outside the integrating
capacitors. Each cell carries 2 pF of compensation, under the 3 pF allowed a cell.

The steps are listed in the order they were run, with `signoff sim signoff/modilp.toml cmfb_loop
--schematic --corner C` at tt, slow and fast (least margin in degrees).

| step | tt | slow | fast | what it showed |
|---|---:|---:|---:|---|
| tail 2.5 uA, 15 kOhm and 2.5 pF at cmo | 16 to 39 over the corners | | | crossover near 40 MHz, gain-bandwidth too high |
| tail 1.2 uA, 2/4 pair | | | | a mirror pole near 28 MHz remained |
| 150 kOhm degeneration, 1 pF common-mode capacitors, 60 kOhm and 1.5 pF | 45.6 | | 34.8 | pair and mirror made smaller |
| 90 kOhm and 2 pF | 59.8 | no operating point | 56.2 | the bench now settles from a supply ramp |
| 60 kOhm degeneration, controlled sinks 5/1 | 48.9 | 40.8 | 49.9 | |
| 100 kOhm degeneration, controlled sinks 2/1 | 51.8 | 58.3 | 37.4 | |
| 0.5 pF at out, 85 kOhm | 57.0 | 56.5 | 48.8 | |
| 120 kOhm | 53.7 | 46.8 | 54.4 | |
| controlled sinks 1/0.5, 100 kOhm | 63.7 | 62.0 | latched | |
| controlled sinks 2/0.5, 71 kOhm | 61.8 | 60.3 | 53.9 | |
| 82 kOhm (kept) | 61.4 | 58.3 | 57.9 | |

The slow operating point failed in one step because ngspice's .op found a state with the filter
nodes near the rails, which the circuit also leaves from a supply ramp. The loop benches therefore
settle the circuit by a transient from a supply ramp and take its final state as the operating
point, and every filter node must then lie within 50 mV of vcm.

## Results

`signoff sim signoff/modilp.toml cmfb_loop --corner C` with the extracted gm_cell, least margin in
degrees at codes 0 and 31, slow_hot and fast_cold as in the crossings note:

| loop | tt | slow | fast | slow_hot | fast_cold |
|---|---:|---:|---:|---:|---:|
| v1 (Ga, Gb) | 67.0 | 64.8 | 59.5 | 68.4 | 65.2 |
| v2 (Gc, Gd) | 73.1 | 70.4 | 69.6 | 74.7 | 70.8 |
| out (Ge, Gq) | 65.9 | 63.8 | 56.9 | 67.3 | 64.0 |
| Gr | 63.9 | 59.1 | 60.4 | 65.3 | 62.2 |
| threshold follower | 91.0 | 83.8 | 97.8 | 95.7 | 88.0 |
| least | 63.9 | 59.1 | 56.9 | 65.3 | 62.2 |

Each figure is the lesser of the two codes. Code 31 is the weaker one for the filter nodes at fast,
where out crosses over near 5.6 MHz (7.6 MHz at code 0). The fixed output sinks were cut to 13 uA for that corner
(limit-cycle note): with 20 uA the least margin at fast was 37 degrees. Each cell carries 2 pF of
compensation (xcc), under the 3 pF allowed.
