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
     - ``tests/sar_tb.sv``; top bench from a supply ramp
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
     - trim bench at every corner; model trim sweep (pending)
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
     - tests of the measurement code with errors of both signs; model bench pending
