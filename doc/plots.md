## Datasheet plots

The datasheet's plots are drawn by `make plots` from the raw results of a whole sign-off run
(`signoff run signoff/modilp.toml`), which leaves one folder per bench and corner under
RUN/spec/BENCH/CORNER/. RUN is build/signoff/modilp unless given, and COMMIT is the commit that the run
was made from, HEAD unless given. The run folder does not record its commit, so scripts/plots.py
compares every input file that the run's report.json hashes and the commit tracks with that commit's
copy, and stops when one differs. The files are read through the project's measurement code (measure/),
and the figures in the plots are computed as the benches compute them. Each PNG is written to doc/plots/
with a caption line that names the gm_cell netlist that the bench simulated (from the bench's
cells.spice), the sign-off run, the bench, the corners and the commit. The same line is stored in the
PNG's description, which says that scripts/plots.py generated the file.

| file | bench | corners | contents |
|---|---|---|---|
| response.png | trim | tt, slow, fast | differential magnitude response at the settled code, with each corner's cut-off, an ideal third-order Butterworth response at 1 MHz and a close view of the cut-off |
| calibration.png | trim | tt | integrator output (intp - intn) against the threshold (thp - thn) through the five integration windows, the value at each strobe, and the code lines and done |
| spectrum.png | top | tt | harmonics 1 to 15 of the differential output in dBc over the last two cycles of the 200 kHz tone, with HD3 marked |
| noise.png | trim | every corner of the run | input-referred noise density from .noise, with its integral from 10 kHz to 1 MHz |

A missing, truncated or garbled result file, a calibration without exactly five windows or a top run
whose tone window does not follow done stops the script with a message, and no plot is written. A PNG
must stay under 80 kB. The model bench's responses at the 32 codes (model/CORNER/model_ac.txt) are not
drawn by this script.
