# Time of the clean-clone run

The modes added a power-down bench, a longer top bench, the 2 MHz runs of the trim bench and two
planted faults, and the clean-clone run of .ci/run went over the project's 25 minutes on 8 cores.

| commit | minutes | what went wrong | fix |
|---|---|---|---|
| 79b2169 | 29.9 | a wake-up bench of its own repeated the calibration at every corner, and the machine also carried other runs | the wake-up moved into the top bench after its tone window, and the power-down current into a bench of 18 s |
| 0cf4a42 | 27.1 | the planted faults took 520 s: each fault's bench ran longer than it does alone, the trim bench of the bw fault at three corners most of all | the trim bench calibrates once for both modes and runs its independent ngspice runs in threads, the loop benches run their two codes in threads and the model bench its transistor runs beside the model sweep; `make check` runs the two configurations side by side |
| 7c10bbc | not finished | with the two configurations side by side every core was loaded, and the cell-loop bench's supply-ramp run at fast passed its 5-minute time-out, so gm_cell failed | the time-outs of the benches' runs were raised to 20 minutes, as guards against a hung run rather than limits |

With those fixes the run of 4247a70 took 22.4 minutes, and that of 30f85cd, which adds the top
bench's tone window as a function that the datasheet plots share, and documents, 19.2 minutes (tests 82 s, modilp's benches 688 s and its
planted faults 342 s, with gm_cell's run beside them).

The run of f282e7c took 26.3 minutes (tests 110 s, modilp's benches 928 s and its planted faults
493 s). It runs the same benches as that of 30f85cd, with the mends of 3702b33 and a hand-run option
of the trim bench that the sign-off run does not call; why each part took longer was not traced.

The threads do not lower the CPU time of the sign-off run; they fill the cores that a bench with one
run at a time leaves idle, which is the case while the planted faults run.
