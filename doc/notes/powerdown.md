# Power-down

The pd pin (high: powered down) turns off every analog branch of MODILP and leaves the trim code
and done where they are. It reaches the analog blocks through the kit inverter pair of
mode_drivers as sleep (pd buffered) and sleep_n. The cells are not changed: each gm_cell makes its
local bias from its own current line, so pulling that line to vss from the bias block turns the
whole cell off from outside.

## Devices

| block | device | size | gate | action in power-down |
|---|---|---|---|---|
| bias | xsi | 2/0.13 nmos | sleep | sinks the iref pin's current to vss, so iref, nb and every nmos gate of the block sit near vss |
| bias | xsb | 1/0.13 pmos | sleep_n | holds bp at vdd, which turns off the pmos reference, the eight outputs and the vcm buffer's tail; ap follows through xrp |
| bias | xs1 to xs8 | 0.5/0.5 nmos | sleep | hold the current lines ib1 to ib8 at vss |
| bias | xsv | 1/0.13 nmos | sleep | holds vcm at vss |
| filter | xsd1p to xsd3n | 0.5/0.5 nmos | sleep | hold v1, v2 and the outputs, each side, at vss |
| strongarm | xsr | 1/0.13 nmos | sleep_n | opens the preamplifier's bias resistor |
| strongarm | xsp | 0.5/0.13 pmos | sleep_n | holds the preamplifier's pmos gates at vdd |

With ib1 to ib8 at vss, the local bias of every cell (vbn, the cascode gates on ibias) is at vss
and no nmos of a cell conducts. The cells' pmos diodes (pb and qp) then carry no current but do not
float: each charges towards vdd through its own channel until it conducts no more than the leakage
of the nmos below it, so it settles one subthreshold gate voltage below vdd (pb 1.056 V at tt 7.9 us
after pd rose, and still rising slowly) and the devices that it drives copy only that leakage. The
gate buses gp and gn follow the same way, since M1 conducts with its gate at vss and ties M2's
gate to its drain. The replica Gr is off the same way from ib7, and the threshold buffer from ib8.

The comparator's preamplifier is biased by its own resistor and would draw about 20 uA whatever its
clock did, so the strongarm has a sleep_n port, which the calibration block connects. Its latch
draws nothing with its clock low, which it is after done.

The pull-downs add 0.47 fF to a filter node of 31.5 pF, a shift of the cut-off under 0.002%, and
leak about 10 nA into a node at fast and 105 C, against the cells' microamperes of output current.
The trim code did not move with them: `signoff sim signoff/modilp.toml trim --corner tt` gives code
14, a cut-off of 1.0051 MHz and 104.9 uVrms of input noise, as before the change.

## Levels in power-down

The levels below are read from the first wake-up run 0.1 us before pd falls, 7.9 us after it rose.
Nodes inside a cell are those of Gc.

| node | tt | slow | fast | set by |
|---|---|---|---|---|
| v1, v2, outp, outn (V) | 0.0001 | 0.0001 | 0.0022 | filter pull-downs |
| vcm (V) | 0.0000 | 0.0000 | 0.0001 | xsv |
| iref, nb (V) | 0.0033 | 0.0035 | 0.0036 | xsi with the pin's 10 uA |
| ap, bp (V) | vdd | vdd | vdd | xsb, and xrp for ap |
| ib1 to ib8, a cell's vbn (V) | 0.0000 | 0.0000 | 0.0000 | xs1 to xs8 |
| vcmr (V) | 1.1999 | 1.1400 | 1.2567 | its rppd from vdd, with no current |
| vcmx (V) | 1.025 | 0.845 | 1.150 | the diode xm1r below its rppd, with no current |
| a cell's pb, qp, vbpc (V) | 1.056 to 1.057 | 0.874 to 0.884 | 1.134 to 1.161 | pmos diodes with no current |
| a cell's gp, xp, sp (V) | 1.053 | 0.880 | 1.145 | M2 as a diode through M1, whose gate is at vss |
| a cell's cmo (V) | 0.249 | 0.357 | 0.112 | the CMFB mirror with no tail current |
| replica intp, intn (V) | 1.032 | 1.070 | 0.015 | leakage of Gr's outputs, left floating |
| threshold common mode cmth (V) | 0.566 | 0.459 | 0.532 | its capacitors, left floating |
| comparator pb, nb (V) | vdd, 0.003 | vdd, 0.117 | vdd, 0.002 | xsp, and the nmos diode with no current |

The input pins follow vcm in the testbench, whose source is referred to it, so they sit at vss with
the tone on them. The reference and threshold sources are floating, so refp and refn sit at vss plus
and minus 61 mV through their 50 kOhm pins, which keeps refn well short of a junction's forward
voltage. The replica has no sleep input, so its integrator and the threshold common mode are left as
they are. Nothing conducts through them, since Gr, the threshold buffer and the comparator are off,
and the next search starts with int_rst high and the 192-period wait.

## Figures

Two benches of signoff/modilp.toml carry the rows. The power-down bench (benches/powerdown.sp,
benches/powerdown_post.py) runs the whole of MODILP from a static supply with rst_n held low and the
clock stopped, raises pd at 0.5 us and runs to 12.5 us. The supply current in power-down is the
current into vdd less the current of the bench's iref source, averaged over the last microsecond, and
the run fails unless the two halves of that microsecond agree within 20 nA or 5%. The row
powerdown_current judges it at tt; the bench prints it at any corner it runs at. The top bench holds
the calibrated code through 20 us of power-down after its tone window, with its clock stopped, and
gives the wake-up row
(doc/notes/modes.md): the time from pd falling until the differential output stays within
1 - 10^(-0.5/20) of the amplitude of the tone fitted over the two cycles before pd rose, continued in
time (which bounds its gain within 0.5 dB), and v1, v2, out and vcm stay within 20 mV of their levels
over those cycles.

| figure | limit | tt | fast | run |
|---|---|---|---|---|
| supply current in power-down, less iref (uA) | at most 1 at tt | 0.407 | 12.99 | power-down bench |
| vcm, outp and outn in power-down (mV) | | 0.01, 0.11, 0.11 | | power-down bench |
| wake-up after 20 us of power-down (us) | at most 5 | 2.392 | | top bench |
| code, held through power-down | held | 14, held | | top bench |

The figures come from `signoff sim signoff/modilp.toml powerdown --corner tt` (and fast) and
`signoff sim signoff/modilp.toml top --corner tt` on the extracted gm_cell, with bias and
comparator on their schematics; the whole sign-off run named in the README gives the figures at
every corner. The power-down bench takes 18 s at tt.

The first form of the wake-up run was a top-level transient of its own with pd high for 8 us, from
which the powered and power-down figures below were read:

| figure | tt | slow | fast |
|---|---|---|---|
| supply current in power-down, less iref, 8 us after pd rose (uA) | 0.463 | 0.174 | 12.93 |
| wake-up (us) | 2.389 | 1.883 | 2.783 |
| the tone's share of the wake-up (us) | 1.784 | 1.883 | 1.867 |
| the common modes' share of the wake-up (us) | 2.389 | 1.871 | 2.783 |
| last to wake | vcm | tone | vcm |
| held tone gain (dB) | -0.155 | -0.185 | -0.164 |
| supply current, powered (mA) | 1.723 | 1.777 | 1.741 |

It cost a second calibration transient at every corner in the sign-off run, so the wake-up moved into
the top bench and the current into the short bench above.

The current in power-down falls slowly after pd rises (0.70 uA at tt 3.5 us after it, 0.53 uA at 5.5
us), because the gate buses and pmos diodes of the seven cells charge towards vdd through channels
that conduct less and less, so the current goes as about 1.6 uA us over the time since pd rose,
above a floor of about 0.24 uA at tt. The row's figure therefore includes about 0.2 uA of this tail.
At fast and 105 C the current is leakage of the wide cell devices and is within 1% of its final
value 3 us after pd rises. A run of the filter, bias and calibration blocks with static logic levels
and a meter on each block's supply put it at 10.4 uA in the six filter cells, 2.1 uA in the replica,
0.4 uA in the code drivers and 0.2 uA each in the comparator and the bias block.

At tt and fast the wake-up is set by vcm, whose buffer recharges the 40 pF of the reference pins
behind 25 kOhm. The filter's common modes overshoot to about 1.15 V 0.5 us after pd falls and are
back within 20 mV of their held values before vcm is.

The planted fault tests/faults/bias_iref_sink_missing.patch (the bias block without xsi) gave
30.77 uA in power-down at tt in the first wake-up run, on a patched copy of the project, and so fails
powerdown_current, which the sign-off run checks on the power-down bench.

Normal operation is unchanged: `signoff sim signoff/modilp.toml trim --corner tt` gives code 14,
1.0051 MHz and 104.9 uVrms as before, and `signoff sim signoff/modilp.toml saturation --corner tt`
gives the same least margin of 29.2 mV in the X sinks.

## Failures

### The comparator drew current with its clock low

The strongarm's preamplifier takes its bias from a resistor and a pmos diode to vdd, and its two
pairs run continuously (2 uA a branch in the bias, a 10 uA pmos tail and the folded nmos tail), so
by its sizes the comparator would have drawn about 20 uA in power-down however the strobe stood,
twenty times the row's limit on its own. A switch in series with the bias resistor and a pull-up on
its pmos gates, both on sleep_n, turn it off. The switch adds under 1 kOhm to the 350 kOhm resistor.

### The current in power-down had not settled

In the first wake-up run pd was high for 2.5 us. The two halves of the last microsecond
averaged 1.23 and 0.99 uA, so the post script failed the run. The cause is the slow charging of
the cells' inner nodes described under Figures, which no device outside gm_cell can hurry, since
the nodes that charge (gp, gn, pb, qp) are not ports. The current is now read 11 to 12 us after pd
rises, in a bench with the clock stopped that takes seconds, and its halves agree within 20 nA or 5%.
