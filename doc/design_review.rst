Design review
=============

The plan was reviewed twice before and during the first transistor cut. Each reviewer worked
concrete cases through the plan by hand analysis, and each case that held is kept here with the
fix and the test or run that covers it. Rows marked pending are listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ff, 1.26 V, 105 C with the input common mode near 0.3 V, M1 falls into triode and the
       code pins at 31. The follower window is only about 0.16 V wide and moves with the
       threshold voltages.
     - breaks the circuit at fast
     - vcm is made by a replica of M1 and M2 referred to VDD, and a 0.3 V level shift sits
       between X and the gate bus.
     - ``tests/test_headroom.py`` (window and stack margins from the gm/ID tables at every corner
       and crossing; the margins still under 50 mV are listed misses); the code, cutoff, hd3 and
       function rows at every corner
   * - R2
     - The reset switch shorts Cr while Gr still drives about 25 uA, so each window starts at
       I times Ron and the cut-off lands about 10% low.
     - breaks cutoff
     - During reset the reference is disconnected from Gr's gates, which are tied to vcm, so the
       switch carries no DC current.
     - trim bench prints the replica output at the start of every window (limit 0.5 mV)
   * - R3
     - At the decision point one device of each comparator pair is nearly off, so a common-mode
       difference between the replica output and the threshold enters doubled.
     - breaks the cut-off goal unseen
     - The threshold common mode is a buffered copy of the replica's own CMFB sense node. The
       comparator has a static preamplifier whose pairs compare intp with thp and intn with thn,
       so a common-mode difference no longer counts double.
     - comparator bench, 30 mismatch samples at the real operating point
   * - R4
     - From the rails, M1 is off, the mirrors run fully on and a loop of cells holds itself at
       VDD.
     - breaks the circuit and the supply current
     - X is clamped from below so that M2 carries at most about 2.5 times its quiescent current;
       the damping network returns to VDD; loop benches set nodesets.
     - ``tests/test_startup.py`` (every filter node from VDD); startup row of the top bench
   * - R5
     - A 64-clock wait lets the MSB window run with the bias still settling, so a wrong MSB is kept.
     - breaks code and cutoff at power-up
     - The search waits 192 clocks (6 us) after reset.
     - logic bench (``benches/logic_tb.sv``); top bench from a supply ramp
   * - R6
     - The CI time was counted with one run per bench and corner, without the noise run, the
       mismatch samples and the faults.
     - CI over 30 minutes
     - Recounted; faults are aimed at short benches only.
     - the measured CI time in the README
   * - R7
     - At fast, codes 1 to 4 step by 2.2 to 2.3%, so the search can land 1.5% low and the code 0
       to 1 step nears the 2.5% limit.
     - costs cutoff margin
     - The LSB is 2.3% of the code-0 gm and the decision point is 1.010 MHz.
     - trim bench at every corner; model bench (trim_step, trim_monotonic) and ``make model-sweep``
   * - R8
     - Plain NMOS sinks give 9 to 23 uS each, so the node gain is about 20 dB, the tone gain is
       1.4 dB low and the replica integrates 6% short.
     - breaks function and cutoff
     - Cascoded output sinks, sense resistors of 2 MOhm a side, output conductance at most 1 uS.
     - ``make cell`` (output conductance at tt, slow and fast, still over 1 uS at the upper codes
       and listed as open); top and trim benches
   * - R9
     - The per-cell HD3 of -60 dBc was assumed; a probe cell of the topology gave -38 to -55 dBc.
     - costs hd3 margin
     - Linearity designed per cell and shown from a DC sweep before the filter was assembled.
     - ``make cell`` (a3 and static HD3 per corner); top bench hd3 rows
   * - R10
     - The cell does not invert, and the node equations need three negative terms.
     - wrong or unstable filter
     - Gb, Gd and Gq have their outputs crossed.
     - trim bench (.ac response) and top bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Gr's own offset current is integrated with the reference through the whole window. The
       output branch currents refer to the input at about 2 mV per 1% of mismatch, and each mV
       moves the cut-off by 0.8%, while a small-signal gm comparison and a comparator offset
       search both miss it.
     - breaks the cut-off goal unseen
     - Gr is chopped at mid-window: its reference and its output connection to Cr swap together,
       so the reference charge keeps its sign and the offset integrates with both signs. With
       every mismatch enabled the integrated offset fell from 12.2 mV to 0.04 mV sigma at tt.
     - comparator bench integrates full windows with every mismatch enabled, 30 samples
   * - S2
     - Threshold pins with 20 pF each, fed only through the megohm CMFB sense of the replica,
       take over 14 us to reach their common mode, after the search has ended.
     - wrong code at power-up
     - The pins' common mode comes from a PMOS-input unity follower of the sense node through
       50 kOhm a pin. Pin capacitance of at most 20 pF a pin is part of the port table.
     - top, trim and comparator benches drive every calibration pin through 1 kOhm and 20 pF
   * - S3
     - The cut-off row can pass on the schematic cell, while layout capacitance at the filter
       nodes moves the filter against the replica by about 1.6%.
     - cutoff passes on the wrong netlist
     - The trim and top benches take gm_cell from the netlist that signoff gives, which becomes
       the extracted cell once the layout exists; Gr's common-mode reference (vcmr) is applied
       at the cell's vcm port from outside, so one drawn cell serves filter and replica.
     - pending until the layout of gm_cell exists
   * - S4
     - Signed and unsigned readings of the error figures let bad figures pass: a signed
       fc_error_pct passes a cut-off 10% low, and a magnitude understates a sigma.
     - model and mismatch rows pass on bad figures
     - fc_error_pct is a magnitude; mismatch_pct and offset_pct are signed.
     - tests of the measurement code with errors of both signs; model bench (fc_error_pct is the
       magnitude of the worst of codes 0, 16 and 31)

Third review
------------

The first transistor cut was read as at a design review: the netlists device by device, the top
waveforms at tt, slow and fast, the trim and loop logs and the .noise breakdown. Findings 1 to 7 come
from that reading, and T1 to T12 from the review of the plan for margins, the drawn core, the model,
the logic and the faults. Figures in the fix column come from the runs named in the last column, on
the extracted gm_cell unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - 1, T1
     - At slow the common mode is 0.30 V, and at the tone's trough the cascoded nmos output sinks
       leave saturation. HD3 at slow was -43.2 dBc against -66.9 at tt, and the output
       conductance 1.6 uS.
     - costs HD3 margin
     - M1 four times wider, which lowers VSG1 and raises vcm (0.36 V at slow), wider output
       cascodes, re-centred bias drops. HD3 now lies between -57.2 dBc (fast_cold) and
       -63.7 dBc (slow_hot), -60.3 dBc at tt. The saturation target is not reached at slow, fast
       and slow_hot (see T2).
     - saturation bench at every corner and crossing (own rows saturation and
       saturation_typical, pending); top hd3 row; crossings note
   * - T2
     - The window top, the output cascode and the bottom sink share one stack below VDD less VSG1,
       so moving one drop only trades margin between them, and the rppd drops move the wrong way
       at slow.
     - makes the 50 mV target unreachable by bias alone
     - Room taken from VSG1 and the cascodes' saturation voltages. Eight attempts are recorded in
       the headroom note, the cell in use leaving 10.5 mV at tt and -31.7 mV at slow_hot. One
       device out of the stack is the remaining way, and it changes the output stage.
     - saturation bench; pending rows saturation and saturation_typical
   * - 2, T3
     - The 5 kOhm rppd gives 3% of the output noise at slow and 105 C. M2, the X sinks, the output
       mirror and the level-shift source dominate, and flicker noise is as large as thermal.
       Noise was 147.0 of 150 uVrms.
     - costs noise margin
     - The trim bench prints the noise power by device group. With M1 wider and the bias
       re-centred the noise is 140.1 uVrms at slow and 105 C, which meets the 150 uVrms row and
       misses the 130 uVrms target. A PMOS unit of 1.4/1 gave 114 uVrms but moved the cut-off to
       1.09 MHz at slow and 105 C and was not kept.
     - trim at slow and 105 C (noise row); noise note; pending row noise_target
   * - 3, T4
     - Each CMFB was compensated by 13.8 pF, about 40% of all capacitor area, and left 47.5 degrees
       at fast.
     - costs area and CMFB margin
     - Grounded common-mode capacitors at the filter nodes (1 pF a side, 0.5 pF at out), and a
       degenerated low-current CMFB amplifier with 2 pF behind 82 kOhm a cell. Least margin
       56.9 degrees (fast) to 65.3 degrees (slow_hot).
     - cmfb_loop at every corner and both crossings; CMFB note
   * - T5
     - Capacitors over 8 pF cannot be drawn as one kit MIM device.
     - blocks the layout
     - The filter's halves are two devices of 7.7 pF each, Cr's halves two devices of 7.1 pF. Every
       other capacitor is under 8 pF.
     - KLayout DRC of gm_cell through signoff; netlists read
   * - 4, T6
     - The crossings settled at codes 1 and 28, one code from the end of the range.
     - costs trim range
     - The code-0 mirror has 41 units in place of 43, which moves every code up by two and makes
       the step 2.44% of the code-0 gm. Codes at the crossings now 2 (fast_cold) and 28 (slow_hot), largest step
       2.40% (make cell, schematic).
     - top and trim at both crossings; make cell (largest step)
   * - 5, T7
     - The filter's -3 dB point lies above the replica's gm/C by a spread that was taken into Cr
       without a run that separates the cells' excess phase.
     - costs cut-off margin unseen
     - The excess-phase run splits the cut-off against gm(0)/(2 pi C): the cells' lag of 1.0 to
       1.6 degrees at 1 MHz raises it by 2.9% (tt) to 4.6% (slow), and the cells' capacitance, output
       conductance and the common-mode capacitors lower it by about 3.4%, so the gap to the replica
       is mostly the replica's own charge loss, and the 1.7-point spread between corners is the
       excess phase's, which Cr cannot follow. Cr was re-centred on the extracted runs: its halves are 3% smaller, and the
       cut-off after calibration is 0.976 to 1.020 MHz at the corners and 0.967 to 1.015 MHz at
       the crossings.
     - excess-phase run (make excess-phase); trim at every corner and crossing
   * - 6, T8
     - Each reference and threshold pin hangs on an internal common mode through 50 kOhm, so a
       1 kOhm difference of source resistance moves the cut-off by about 2%.
     - breaks cutoff in the application
     - The datasheet's pin table gives at most 2 kOhm a pin, with the mean of the reference pair
       within 200 Ohm of the mean of the threshold pair. The trim bench runs that limit in its worse
       order: 0.983 to 1.020 MHz at the corners.
     - trim row cutoff_source_limit at every corner
   * - 7
     - The code was read twice with different rail bands, one crossing finder was repeated, and the
       stimulus was typed out in three benches.
     - a figure can pass on one reader and fail on the other
     - One reader of the held code (measure.code.held) and one crossing finder (measure.wave);
       benches/stimulus.spice holds the supply ramp, reference current, calibration and logic
       pins, signal source and output load, and top.sp, trim.py and the loop benches include it.
     - tests of measure.code, measure.wave and the stimulus file
   * - T9
     - A fault patched into the schematic of gm_cell alone leaves the extracted netlist unchanged.
     - faults in gm_cell never caught
     - The layout script takes every device and size from cells/gm_cell.spice, so a patch of the
       schematic with the build ``make layout extracted`` remakes the GDS and the extraction. The
       layout fault patches the layout script and remakes the GDS.
     - ``signoff run`` with the faults of both configurations
   * - T10
     - At fast the cell's a3 changes sign near code 22, so one cubic term for every code gets the
       model's spectra wrong.
     - model's long spectra wrong
     - The model fits a3 and a5 at each code, from the extracted cell at the bench's corner.
     - model bench (static HD3 of cell and model at codes 0, 22 and 31); ``make model-spectra``
   * - T11
     - A model without the cell's input and output capacitance and excess phase lands about 1.3%
       under the transistors' cut-off.
     - uses most of the model_cutoff row
     - The model carries both capacitances and one pole for the excess phase, each fitted at each
       code.
     - model bench (model_cutoff) at every corner
   * - T12
     - No locked limits for the drawn gm_cell, so its DRC and LVS would never be judged.
     - blocks the drawn core's sign-off
     - signoff/gm_cell.toml includes the locked gm_cell limits and judges the drawn cell on
       ssf_phase_margin with the cell_loop bench, and on DRC, LVS and extraction.
     - ``signoff run signoff/gm_cell.toml``

Changes after the third review
------------------------------

The trim branches changed from gate switching to drain switching after the model bench's trim-code
sweep on the extracted cell found cut-off steps of 2.53 to 2.94% (doc/notes/trim_switch.md). The
change was not put to a separate reader. The cases it bears on are covered by runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 28 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Gate-switched trim: a branch that is switched on hangs its gate wiring (39 to 93 fF) on the
       gate bus, and at slow the transmission gates near mid-supply add a few ns of RC, so the
       cell's excess phase follows the code and the cut-off steps reach 2.94% at slow.
     - breaks trim_step
     - Each branch keeps its gate on the bus and reaches the mirror output through a pmos drain
       switch of 0.5/0.13 a unit, with a pull-up that holds an open branch's drain at vdd.
     - model bench (trim_step, trim_monotonic) at every corner; ssf_loop, saturation, trim and top
       in CI

Fourth review
-------------

The drawn and extracted first cut was read as at a design review: the netlists, the layout
picture, the top waveforms at tt, slow and fast and the noise spectra, and decks outside the
project re-ran the trimmed response, tones, a 400 mVpp tone, a blocker, a reset in mid-search and
input common-mode shifts on the extracted cell. Findings 1 to 4 come from that reading, and F3 and
F4 from the review of the plan for the second cut. The second cut's figures come from the runs in
the last column, on the extracted gm_cell, with the crossings run once as in the crossings note.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``make sim``, the first command of the README, fails in a fresh clone: the top bench reads
       the merged extraction of gm_cell, which only ``make check`` built.
     - blocks a new user
     - ``make sim`` depends on the venv, the logic library, the model and the merged extraction,
       so it draws, extracts and merges the cell first. A fresh clone with an empty HOME ran it
       through.
     - tests/test_make_sim.py (a fresh clone's ``make -n sim`` runs layout, extraction and merge
       before the top bench); the fresh-clone run recorded in the README
   * - 2
     - The input noise is mostly 1/f noise: the 1/f corner lies at 470 to 690 kHz and the 1/f part
       makes 57% to 65% of the integrated power, so the dynamic range stays at 58.0 to 58.5 dB
       against the stretch row's 60 dB.
     - misses the stretch row and the project's noise target
     - Every nmos sink behind a cascode at L 2 with the same W/L, and the PMOS unit of M2, the
       output mirror and the trim branches at 1.56 times 0.7/0.5 in W and L (1.09/0.78). The trim
       bench prints the 1/f share; at slow and 105 C the noise fell from 136.3 to 110.7 uVrms and
       the 1/f share to 48.5%. Nine attempts are recorded in the noise note.
     - trim bench (noise row, noise_flicker_pct); model bench (dynamic_range stretch row)
   * - 3
     - The common mode runs from 0.37 V (slow) to 0.70 V (fast), and devices leave saturation at
       opposite ends of the stack at slow and at fast while others keep 115 to 277 mV, because the
       cascode gates, bottom drains and vcm are IR drops of the external current on rppd, which
       do not follow the saturation voltages.
     - breaks the project's saturation rows
     - vcm from a replica of the output stack at a higher density, the X sink cascodes at L 0.5,
       the controlled output sinks at 3/0.5 (ten attempts in the headroom note, one of them a
       wide-swing MOS bias, which was not kept). On the extracted cell every signal-path device is
       saturated at tt, slow and fast (least margins 29.2, 10.0 and 6.8 mV); the tt margin stays
       under the project's 50 mV.
     - saturation bench at every corner (rows saturation and saturation_typical, the latter
       pending)
   * - 4
     - The datasheet gave no figure for the cut-off's drift after calibration: a part calibrated
       at one temperature holds its code while the temperature moves.
     - misleads the integrator
     - ``make drift`` calibrates at -40, 27 and 105 C at tt and slow and holds each code over the
       three temperatures; the datasheet gives the table (about 0.025% a degree, up to 3.6% over
       the range) with the advice to calibrate at the temperature of use and to recalibrate after
       a change of about 40 C.
     - ``make drift`` (tests/test_drift.py for its measurement code); datasheet section on drift
   * - F3
     - The controlled output sinks take their gate from the CMFB amplifier, so widening them for
       noise or headroom moves the CMFB loop: 4/0.5 and 8/1 cut its least margin at slow to
       50.6 and 34.3 degrees in the first cut.
     - a noise or headroom change that breaks cmfb_phase_margin
     - The controlled pair is not counted as a free 1/f lever. It went from 2/0.5 to 3/0.5 for
       the output sinks' margin at tt and fast, and cmfb_loop ran on the schematic at tt, slow,
       fast and both crossings for 3/0.5 and 4/0.5 (least margins 49.9 and 46.6 degrees, at fast
       silicon, -40 C and 1.14 V); on the extracted cell 3/0.5 leaves at least 54.8 degrees over
       the corners and crossings.
     - cmfb_loop at every corner in CI and at both crossings (crossings note)
   * - F4
     - At slow silicon and 105 C the nmos output cascode and sink are short together, which no
       cascode bias can move, and raising vcm to cover them leaves M2 too little room for a longer
       or degenerated M2.
     - the saturation row at slow_hot; a quieter M2 could break it further
     - Every noise and headroom attempt was run at slow and 105 C first. A lower VSG1 was tried
       (M1 twice and three times as wide, M1 at L 0.25) and one device out of the output stack was
       worked by hand from the operating point; none was kept (headroom note, attempts 3 to 5).
       The extracted cell is short there by 13.3 mV in the nmos output cascodes and 13.1 mV in
       the X sinks. Pending.
     - saturation bench at slow and 105 C (crossings note); pending row of the crossing

Fifth review
------------

The pins and modes that a receiver team expects of a channel filter were reviewed against the
second cut: findings 1 to 3 come from reading the datasheet and the logic, 4 from calibrations at
the crossings with mismatch, and F1, F2 and F5 from the review of the plan for power-down and the
second bandwidth. Figures come from the runs in the
last column, on the extracted gm_cell.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - rst_n had to rise within 0 to 6.25 ns after a rising clock edge, because sar took it straight
       into its flip-flops. An integrator cannot meet that without logic of its own, and an edge
       outside the window could leave sar in a state that the reset test never reached.
     - a wrong code or a stuck search after reset
     - rst_n asserts at once and is released through two flip-flops; the search moves from the
       third rising edge after the release, and done rises at the 306th. The release is timed as
       recovery and removal in the flow (29.6 and 0.51 ns of slack at slow).
     - reset test (26 releases from -5 to +5 ps of a rising edge and around the falling edge, each
       followed by a whole search); logic bench; flow rows
   * - 2
     - No power-down: the filter drew 1.73 mA whenever vdd was up, and the only way to stop it lost
       the code, which cost a 9.4 us search at every wake-up.
     - no sleep between bursts
     - pin pd: the bias block sinks the iref current and pulls every current line, bp and vcm to
       their off rails, the filter nodes are held at vss, the comparator's preamplifier opens its
       bias resistor, and sar keeps code and done after done. 0.41 uA at tt 12 us after pd rises;
       the top bench wakes in 5 us or less at every corner with the code held.
     - powerdown_current (power-down bench at tt); wake_up and hold (top bench at every corner);
       ``make modes``
   * - 3
     - One bandwidth.
     - a second channel needs a second filter
     - pin bw: one device of each capacitor half is opened by a series NMOS, so 2 MHz comes from
       the same calibration; the kept devices hold 50.6% of the MIM, which centres 2 MHz over the
       corners and crossings.
     - cutoff_2mhz, attenuation_8mhz, hd3_2mhz, mode_change (trim bench at every corner); the
       2 MHz goal
   * - 4
     - slow silicon, 105 C: three sigma of mismatch in the decision point settles code 30,
       1.0515 MHz, with any calibration sources.
     - cut-off row missed at a crossing
     - open; the replica's ramp droops most there
     - trim bench's sources option; doc/notes/crossings.md
   * - F1
     - bw high with Cr halved: the search sets gm/Cr, so with half of Cr it looks for half the gm,
       every bit clears and the filter sits at 1.24 to 1.79 MHz, and back in 1 MHz mode that code
       gives 0.62 to 0.90 MHz.
     - breaks the 2 MHz mode and any mode change
     - Cr is not switched, and one calibration serves both modes. Calibrations in each mode found
       the same code at tt, slow, fast and both crossings; bw reaches only the filter, which the
       trim bench's calibration deck leaves out, so the bench now calibrates once for both.
     - cutoff_2mhz and mode_change at every corner (mode change at most 2.75%)
   * - F2
     - pd rising after rst_n and before done: a frozen sar resumes mid-window on a replica still
       waking, and a running one decides on an unpowered comparator; either wrong code is then
       held. pd is also asynchronous.
     - a wrong code held until the next reset
     - pd enters through two flip-flops; seen before done, it returns sar to the start of its wait
       with code 16 and holds it there until pd falls. Two periods of a final state before done
       make pd that rises in the last window period restart the search, which done would
       otherwise have hidden behind the synchroniser's latency.
     - logic bench (pd raised in every state, 39 cases, 13 with the clock stopped); ``make
       modes`` (pd in mid-search, rst_n pulsed in power-down, pd from power-up, on the whole
       circuit)
   * - F5
     - 1 MHz mode with the bw switch's zero at 50 MHz on half a node: the node leads, and the
       calibrated cut-off falls about 1.7% unseen by the replica, with twice that spread over the
       corners.
     - breaks the cut-off budget with mismatch
     - 100/0.13 NMOS switches, 29 to 43 Ohm over the corners and crossings, put the zero at 495
       to 717 MHz. Their gate and junction capacitance move the cut-off by a further 0.3 points,
       a fixed share that the capacitor sizes take back; against the filter before the switches
       the 1 MHz cut-off moves by -0.01 to +0.06%.
     - trim at every corner in both modes; cutoff_error_with_mismatch_pct; doc/notes/bandwidth.md
