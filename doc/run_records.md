# Run records

Every figure on this page comes from the schematic netlists (leaf cells netlisted by xschem, the typed-out column and top level, and the sequencer as synthesised by Yosys onto kit cells), with no layout extracted. Each whole CI run below is `bash .ci/run` on a fresh clone of the named commit with an empty HOME, on this machine's 8 cores, with `../shared` beside the clone for `signoff lock`.

Times per run are taken from the run folders that `signoff run` leaves in `build/signoff/potbuf/`: the time between the writing of a run's command file and the last write of its log. Each ngspice run uses one thread (`set num_threads=1` in every deck), and `signoff run` ran eight at a time on eight cores, so these elapsed times stand for CPU time; they were not read from the operating system. No `rusage` line reached the logs, because `signoff run` keeps only what ngspice writes to standard output.

## Whole CI runs

| Run | Commit | Wall time | Last line | What failed |
|---|---|---|---|---|
| 1 | 8598cc6 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 342 ns and `energy` at typ at 72 ns (time step too small); `standby` stopped at 60.09 us on two merged PWL edges; `pattern_eco` at fast read 16 bits wrong (strobe pulse lost); the economy column rows did not run (their deck takes `vdd_eco`, and the rows had no reason saying so) |
| 2 | db3d5e7 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 192 ns, `pattern_eco` at fs at 229 ns and `access_eco` at slow, 0 C at 163 ns (time step too small); every other row was met |
| 3 | 41c9a56 | ended by hand after about 13 min | none | `pattern_fast` at sf stopped at 73 ns |
FINAL_ROW

The causes and changes between the runs are in `doc/design_notes.md` (Sequencer and decoder; Whole-macro simulation).

FINAL_BODY
