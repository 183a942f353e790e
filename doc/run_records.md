# Run records

Every figure on this page comes from the schematic netlists (leaf cells netlisted by xschem, the typed-out column and top level, and the sequencer as synthesised by Yosys onto kit cells), with no layout extracted. Each whole CI run below is `bash .ci/run` on a fresh clone of the named commit with an empty HOME, on this machine's 8 cores, with the locked limits beside the clone where `signoff lock` looks for them.

Times per run are taken from the run folders that `signoff run` leaves in `build/signoff/potbuf/`: the time between the writing of a run's command file and the last write of its log. Each ngspice run uses one thread (`set num_threads=1` in every deck), and `signoff run` ran eight at a time on eight cores, so these elapsed times stand for CPU time; they were not read from the operating system. The decks' `rusage` line left nothing in the logs, so CPU time was not read from ngspice either.

## Whole CI runs

| Run | Commit | Wall time | Last line | What failed |
|---|---|---|---|---|
| 1 | 8598cc6 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 342 ns and `energy` at typ at 72 ns (time step too small); `standby` stopped at 60.09 us on two merged PWL edges; `pattern_eco` at fast read 16 bits wrong (strobe pulse lost); the economy column rows did not run (their deck takes `vdd_eco`, and the rows had no reason saying so) |
| 2 | db3d5e7 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 192 ns, `pattern_eco` at fs at 229 ns and `access_eco` at slow, 0 C at 163 ns (time step too small); every other row was met |
| 3 | 41c9a56 | ended by hand after about 13 min | none | `pattern_fast` at sf stopped at 73 ns |
| 4 | a8b2171 | ended by hand after about 10 min | none | with `method=trap` and `abstol=1e-10`: `pattern_fast` and `pattern_eco` at fast stopped at 82 and 319 ns, and `pattern_eco` at typ read 8 bits wrong |
| 5 | f264eb1 | 25.7 min | SIGNOFF OPEN | the same three stops as run 2, now in `signoff/pending`; every other row met, the planted fault caught |

The causes and changes between the runs are in `doc/design_notes.md` (Sequencer and decoder; Whole-macro simulation).

Runs 2 and 5 use the same decks and options (the decks differ only in a comment line), and each run stopped at the same three instants, to the printed digit. Later commits change documentation only.

## CPU time of each bench

Elapsed seconds of one run at the typical corner, from run 5 unless the row says otherwise; a bench with mismatch samples gives the mean of its 30 runs. The macro decks run the sequencer, decoder, 16 columns and replica with the bench's buffers, 4,418 transistor instances counted in the netlists (the replica's tap and load devices are a few instances with the kit device's own m).

| Bench | Typical corner | Time of one run | Time points | Note |
|---|---|---|---|---|
| sim_fast | typ, 1.2 V | 667 s to the stop at 192.3 ns | 3458 | stopped; about 2,320 s (39 min) for the whole 670 ns by extrapolation |
| pattern_fast | typ, 1.2 V | 636 s | 3322 over 190 ns | |
| pattern_eco | typ, 1.0 V | 660 s | 3633 over 475 ns | |
| access_fast | typ, 1.2 V, 0 and 85 C | 294 s at 0 C, 305 s at 85 C | | read access 2.80 and 3.01 ns; single run, `signoff sim signoff/potbuf.toml access_fast --corner typ --samples 0` on commit f264eb1 |
| access_eco | typ, 1.0 V, 0 and 85 C | 310 s at 0 C, 320 s at 85 C | | read access 5.14 and 5.18 ns; single run, as above |
| hold_snm | typ, 0.95 V | 0.2 s | | 30 samples |
| write_margin | typ, 1.08 and 0.95 V | 3.7 and 5.3 s | | 30 samples each |
| standby | typ, 1.05 V | 424 s | | 0.0126 uA, 0 bits lost with the clock high; single run, as above; three 65 us transients in one deck |
| energy | typ, 1.2 V | 310 s | | |
| column_fast | typ, 1.2 V | 3.0 s | | 30 samples |
| column_eco | typ, 1.0 V | 3.5 s | | 30 samples |

The single runs at typ ran five at a time on the eight cores, after run 5 had ended.

At the other corners in run 5, `pattern_fast` took 563 to 634 s, `pattern_eco` 669 to 687 s (368 s at fs, to its stop), `access_fast` at slow 263 and 270 s, `access_eco` at slow 343 s at 85 C (290 s at 0 C, to its stop), and `standby` at fast 436 s.

## Time points per nanosecond

The whole-macro transient `sim_fast` at typ made 3458 accepted time points in its first 192.3 ns, 18.0 per ns, with the 0.25 ns maximum step of the fast-mode decks. `pattern_fast` at typ made 17.5 per ns over 190 ns, and `pattern_eco` at typ 7.6 per ns over 475 ns with its 0.5 ns maximum step. At 18 points per ns the macro costs about 3.5 s of CPU per simulated ns at the typical corner.

## The CI budget and sim_fast

Run 5 took 25.7 minutes of wall time, within the 30-minute aim, but only because `sim_fast` stopped after 11 minutes. `sim_fast` is the longest single run and starts first, so it sets the wall time: finished, it would take about 39 CPU minutes, and the whole CI run about 41 minutes, some 11 minutes over the aim. That is just under the 40-minute line for `sim_fast` alone.

A cut is proposed here and not made: split the checkerboard-and-inverse run over every address into two decks of eight words each, run side by side, and take the row's figure as the sum of their bit errors. The row would keep its meaning (every address, both patterns, typical corner), and no single run would be longer than about 20 minutes. The runs of run 5 add up to 196 CPU minutes, or about 224 with `sim_fast` finished, which eight cores cannot finish in less than about 28 minutes, so the CI run would come to about 30 minutes at best. It needs a row whose figure is the sum of two benches, which the configuration does not give yet.

## Other records

The write margin by the pulsed method against a slow ramp at sf for one cell, and the off-current against channel length at the fast corner and 85 C, are in `doc/cell_records.md` (Pulse against ramp; Off-current against channel length).

