# Run records

Every figure on this page comes from the schematic netlists (leaf cells netlisted by xschem, the typed-out column and top level, and the sequencer as synthesised by Yosys onto kit cells), with no layout extracted, except in the sections Extracted column and Routed sequencer, whose runs name the netlists that they simulate. Each whole CI run below is `bash .ci/run` on a fresh clone of the named commit with an empty HOME, on this machine's 8 cores, with the locked limits beside the clone where `signoff lock` looks for them.

Times per run are taken from the run folders that `signoff run` leaves in `build/signoff/potbuf/`: the time between the writing of a run's command file and the last write of its log. Each ngspice run uses one thread (`set num_threads=1` in every deck), and `signoff run` ran eight at a time on eight cores, so these elapsed times stand for CPU time; they were not read from the operating system. The decks' `rusage` line left nothing in the logs, so CPU time was not read from ngspice either.

## Whole CI runs

| Run | Commit | Wall time | Last line | What failed |
|---|---|---|---|---|
| 1 | 8598cc6 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 342 ns and `energy` at typ at 72 ns (time step too small); `standby` stopped at 60.09 us on two merged PWL edges; `pattern_eco` at fast read 16 bits wrong (strobe pulse lost); the economy column rows did not run (their deck takes `vdd_eco`, and the rows had no reason saying so) |
| 2 | db3d5e7 | 28.0 min | SIGNOFF FAIL | `sim_fast` at typ stopped at 192 ns, `pattern_eco` at fs at 229 ns and `access_eco` at slow, 0 C at 163 ns (time step too small); every other row was met |
| 3 | 41c9a56 | ended by hand after about 13 min | none | `pattern_fast` at sf stopped at 73 ns |
| 4 | a8b2171 | ended by hand after about 10 min | none | with `method=trap` and `abstol=1e-10`: `pattern_fast` and `pattern_eco` at fast stopped at 82 and 319 ns, and `pattern_eco` at typ read 8 bits wrong |
| 5 | f264eb1 | 25.7 min | SIGNOFF OPEN | the same three stops as run 2, now in `signoff/pending`; every other row met, the planted fault caught |
| 6 | 46797d1 (`make signoff` in the work tree, not a clean clone) | 39.7 min | column SIGNOFF PASS, potbuf SIGNOFF FAIL | every macro run reached its end with the 0.1 ns step cap, and every row not pending was met; the cut-on-WWL fault, then aimed at the hold SNM row, was not counted as caught, because 10 of its 150 runs at the fast corner gave no value (the butterfly of a cell with no pull-down crosses once, which the SNM script refuses), so the fault went back to a write-margin row |
| 7 | 67ff06b (`bash .ci/run` on a clean clone, empty HOME) | 36 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | every macro run reached its end again, with the same figures as run 6 to the printed digit; both planted faults of the potbuf configuration and the missing contact of the column's were caught; open only March C- (not built) and the routed sequencer's density markers; 226.6 CPU minutes by the shell's `times` (225.5 user, 1.1 system), on 8 cores |
| 8 | b484540 (`bash .ci/run` on a clean clone, empty HOME) | 36 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | the same as run 7, figures equal to the printed digit; 222.4 CPU minutes by `times`, on 8 cores |
| 9 | 9151c0d (`bash .ci/run` on a clean clone, empty HOME) | 46 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | the first whole run with the extracted column in the macro, the new precharge window, the self-timed write and its standby deck; every macro run reached its end, every row not pending was met, and the three planted faults (cut on WWL, SPEED_L reset, replica tap) were caught; open only March C- and the routed sequencer's density markers; read access 4.208 and 4.168 ns (fast mode, slow, 0 and 85 C) and 8.008 and 7.480 ns (economy); 257.8 CPU minutes by `times` (256.6 user, 1.2 system), on 8 cores |
| 10 | 6872e54 (`bash .ci/run` on a clean clone, empty HOME) | 45 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | run 9's code with three refactors that leave every deck and netlist as they were (one subcircuit reader in the model fit, the kit cells' output pins named once, the reset release in the bench generator); the spec table equal to run 9's to the printed digit, the three planted faults caught; 257.2 CPU minutes by `times` (256.0 user, 1.2 system), on 8 cores |
| 11 | 46bcb70 to fea5287 (`make signoff` in the work tree, while scripts/model_fit.py and scripts/march_bench.py took a refactor that leaves their output the same) | 85.6 min | column SIGNOFF PASS, potbuf SIGNOFF FAIL | the first whole run on the routed sequencer, with the reset, march and datasheet work; `sim_fast` at typ passed its 60-minute time-out after 51 CPU minutes, with the machine shared by the datasheet's sweeps (the time-out is now 90 minutes); every other row not pending was met; 4 of the 5 planted faults were caught, and `replica_tap_model` was not, as recorded below; 374.3 CPU minutes for `make signoff` alone by `time`, on 8 cores shared with about 85 CPU minutes of other runs |
| 12 | fea5287 (`bash .ci/run` on a clean clone, empty HOME) | 75 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | the spec table equal to run 11's to the printed digit, with `sim_fast` now finished (0 bit errors, 14,967 time points, 54 minutes); open only the density markers of the routed sequencer and the `replica_tap_model` fault, both in `signoff/pending`; 4 of 5 planted faults caught; 369.8 CPU minutes by `times` (368.0 user, 1.8 system), on 8 cores that also carried about 15 CPU minutes of the sequencer's fill work and one flow run |
| 13 | 851178c (`bash .ci/run` on a clean clone, empty HOME, under `taskset -c 2-7`, 6 cores) | 80 min | column SIGNOFF PASS, potbuf SIGNOFF OPEN | open only the density markers of the routed sequencer and the `replica_tap_model` fault; 5 of 6 planted faults caught; the spec table equal to run 12's except the read access times (Two-core sign-off); 406.2 CPU minutes by `times` (404.2 user, 2.0 system) |
| 14 | 851178c (`bash .ci/run` on a clean clone, empty HOME, under `taskset -c 0,1`, 2 cores) | ended by hand after 142 min | none | no failure up to then; `sim_fast`, both pattern benches, both access benches and `hold_snm` had finished with run 13's figures, and the run could not end within the session (Two-core sign-off) |

The causes and changes between the runs are in `doc/design_notes.md` (Sequencer and decoder; Whole-macro simulation).

Runs 2 and 5 use the same decks and options (the decks differ only in a comment line), and each run stopped at the same three instants, to the printed digit. Later commits change documentation only.

## CPU time of run 7

Elapsed minutes of all runs of each bench in run 7, summed from its run folders, with one ngspice thread a run and eight runs at a time, so they stand for CPU minutes. The whole run took 226.6 CPU minutes by the shell's `times`, which also counts the set-up, the tests and the layout checks.

| Bench | Runs | Minutes |
|---|---|---|
| sim_fast | 1 | 36.2 (13,817 time points) |
| pattern_fast | 5 | 49.8 |
| pattern_eco | 5 | 62.5 |
| access_fast | 2 | 9.1 |
| access_eco | 2 | 12.8 |
| standby | 1 | 6.8 |
| energy | 1 | 4.7 |
| write_margin | 610 (both supplies, and the nominal row) | 23.1 |
| hold_snm | 300 | 1.2 |
| column_fast, column_eco | 100 | 5.7 |
| model | 5 | 12.1 |
| seq_flow, seq_reset | 2 | 1.5 |
| planted faults | 16 | 0.5 |
| Total of the potbuf configuration | | 226.1 |

The drawn column's configuration took under half a minute.

## CPU time of run 9

Elapsed minutes of all runs of each bench in run 9, summed from its run folders as for run 7, with eight runs at a time on eight cores. The whole run took 257.8 CPU minutes by the shell's `times`.

| Bench | Runs | Minutes | Run 7 |
|---|---|---|---|
| sim_fast | 1 | 40.3 | 36.2 |
| pattern_fast | 5 | 58.0 | 49.8 |
| pattern_eco | 5 | 70.1 | 62.5 |
| access_fast | 2 | 9.3 | 9.1 |
| access_eco | 2 | 12.2 | 12.8 |
| standby | 1 | 5.9 | 6.8 |
| standby_write_high | 1 | 3.4 | |
| energy | 1 | 4.5 | 4.7 |
| write_margin | 305 | 21.5 | 23.1 |
| hold_snm | 150 | 0.7 | 1.2 |
| column_fast, column_eco | 100 | 6.1 | 5.7 |
| model | 5 | 14.5 | 12.1 |
| seq_flow, seq_reset | 2 | 1.7 | 1.5 |
| Total of the spec runs | | 248.2 | |
| planted faults (wall time, up to eight runs at a time) | 3 | 5.7 | 0.5 |

The replica-tap fault reruns `read_fast`, two whole-macro access runs of about 5 minutes each, so the faults took about 11 CPU minutes. Against the cuts of the next section, the whole-macro runs grew by 13 to 16 % with the extracted column (12,496 capacitors in the 16 columns) and the longer sequencer (about 100 more transistors).

## CPU time of run 12

Elapsed minutes of all runs of each bench in run 12, summed from its run folders as for run 9. Up to eight runs went at a time on the 8 cores, with a little other work beside them, so the figures stand for CPU minutes to within a few per cent.

| Bench | Runs | Minutes | Run 9 |
|---|---|---|---|
| pattern_eco | 5 | 99.9 | 70.1 |
| pattern_fast | 5 | 82.8 | 58.0 |
| sim_fast | 1 | 54.0 | 40.3 |
| write_margin | 610 | 23.2 | 21.5 |
| model | 5 | 21.7 | 14.5 |
| access_eco | 2 | 16.2 | 12.2 |
| access_fast | 2 | 15.1 | 9.3 |
| standby | 1 | 7.8 | 5.9 |
| energy | 1 | 5.9 | 4.5 |
| reset_eco and reset_fast | 2 | 7.6 | not built |
| standby_write_high | 1 | 3.9 | 3.4 |
| column_eco and column_fast | 100 | 6.6 | 6.1 |
| march | 1 | 2.5 | not built |
| hold_snm, seq_flow, seq_reset | 302 | 2.1 | 2.4 |
| planted faults: replica_tap_model, replica_tap, strobe_early, cut_on_wwl, speed_l_reset | | 34.9, 17.5, 2.1, 0.7, 0.0 | about 11 |

`sim_fast` sets the wall time: it took 54 minutes, and the faults, which start when the rows are done, took 19 more, mostly the model bench at five corners one after the other for `replica_tap_model`. The macro runs grew by 25 to 45 % against run 9, because they now simulate the routed sequencer: 154 cells and 179 wire capacitors against 111 cells, whose operating point takes nearly twice as long (Routed sequencer, CPU of the routed netlist). The new benches and faults added about 50 minutes.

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

The whole-macro transient `sim_fast` at typ made 3458 accepted time points in its first 192.3 ns, 18.0 per ns, with the 0.25 ns maximum step of the fast-mode decks. `pattern_fast` at typ made 17.5 per ns over 190 ns, and `pattern_eco` at typ 7.6 per ns over 475 ns with its 0.5 ns maximum step. At 18 points per ns the macro costs about 3.5 s of CPU per simulated ns at the typical corner. With the 0.1 ns step cap, `sim_fast` at typ made 13,817 points over its 670 ns (20.6 per ns) in 36.2 minutes (run 7).

## The CI budget

Run 7 cost 226.6 CPU minutes against a budget of 200, 13 % over, and took 36 minutes of wall time on 8 cores. On a 2-core machine the same run would take about 115 minutes, close to the 120-minute limit of a CI run. The macro benches take 182 of the 226 minutes. Against run 5 the run gained the model bench (12 minutes), the sequencer's flow and reset test (1.5), `sim_fast` running to its end (36 against 11 to its stop), and about 10 minutes of economy-mode pattern runs from the 0.1 ns step cap. It lost 10 minutes of column strobe runs (10 samples in place of 30) and 10 minutes of planted-fault runs (the cut-on-WWL fault now reruns a nominal row). `sim_fast`, the longest single run at 36 minutes, sets the wall time on 8 cores.

### Cuts made after run 8

The benches were shortened in six places. No row lost a corner, a sample, a word or a check, no limit or gate changed, and the step control is as before.

| Change | Benches | Why no row needs what was cut |
|---|---|---|
| One clocked reset cycle in place of two | every macro deck | RST_N is low from the operating point on, so the staged reset holds every phase output idle, and one clock edge clears the registers that have no reset pin (A_L, D_L and SPEED_L) |
| First clock edge half a period into the run in place of one period | every macro deck | the operating point starts every node settled, so the lead held nothing but time points |
| Write-margin search stopped once its bracket is 5 mV wide, in place of 10 bisection steps | write_margin | the margin is still the supply less the lowest level that wrote, so a shorter search can only lower it |
| No idle cycle after the last read | energy | the charge integral ends with the last read's cycle |
| 30 us of floating bitlines before the current is averaged, in place of 60 us | standby | every pattern's supply current was within 0.01 % of its final value 25 us after the bitlines were left floating |
| v(CLK) no longer saved where nothing measures it | pattern, standby and energy decks | no figure reads it |

The search now takes 9 bisection steps at 1.08 V (a 2.7 mV bracket) and 8 at 0.95 V (4.9 mV), where it took 10 (1.35 and 1.22 mV). The power-up state of the cells and sense latches is unchanged.

The single reset cycle was checked on the whole macro with every clock-cleared register forced the wrong way. Two runs of the opening of `pattern_fast` and `pattern_eco`, made with ngspice by hand on the kit's corner sections as signoff writes them, started the 22 registers that are cleared on the clock at 1 by initial condition, at typ in fast mode and at slow in economy mode (0.95 V). Each of these registers still read 1 just before the reset edge and read 0 just before the first access, and the access and read arms, the DONE and strobe flops, every phase output (PRE_B, RPRE_B, RWL_EN, WWL_EN, CUT_EN, WE, STROBE, SEN_B), DONE and all 48 word lines were within 0.011 mV of their idle levels.

The standby settling time was judged from a run of the standby deck at the fast corner and 1.05 V that wrote out the supply current. Averaged over 5 us, the current with all zeros and with the checkerboard was within 0.005 % of its final value from 10 us on, and with all ones within 0.06 % from 15 us and 0.01 % from 25 us.

### Measured runs

Each pair below was run side by side on the decks of commit e8de1bf (before) and on the changed decks (after), with `signoff sim signoff/potbuf.toml BENCH --corner C -j 1` (`--samples 0` for the macro benches) on the schematic netlists, one ngspice thread a run. The machine's 8 cores carried other work at the same time. CPU time is user plus system from the shell's `time`. Repeats of one whole pattern run differed by up to 7 %, more than the cut, so the reset and lead were measured on the opening of each pattern deck alone (the operating point and the transient up to the first access edge, run with ngspice by hand on the run folders' decks).

| Bench and corner | Before | After | Figures before and after |
|---|---|---|---|
| `pattern_fast` opening, typ | 112.1 s, 401 points to 30 ns | 94.7 s, 214 points to 15 ns | |
| `pattern_eco` opening, typ | 125.8 s, 823 points to 75 ns | 96.5 s, 422 points to 37.5 ns | |
| `pattern_fast`, typ | 711.6 s, 3,746 points | 706.4 s, 3,559 points | bit_errors 0 and 0 |
| `pattern_eco`, typ | 793.2 s, 6,089 points | 784.7 s, 5,688 points (not side by side) | bit_errors 0 and 0 |
| `energy`, typ | 323.1 s | 279.8 s | read_pj 1.50603 and 1.50603 |
| `standby`, fast, 1.05 V | 432.2 s | 394.0 s | idd_ua 0.663776 and 0.663776, clock_high_errors 0 and 0 |
| `write_margin`, slow, 61 runs (30 samples at 1.08 V, 30 at 0.95 V, one nominal) | 344.4 s | 308.7 s | see below |
| `access_fast`, slow, 0 and 85 C | not timed | not timed | t_access_ns 4.5231 and 4.6271 ns (run 7, and again at 85 C), then 4.5231 and 4.6308 ns |

The fast-mode read access at the slow corner and 85 C moved from 4.6271 to 4.6308 ns. The read of 0 gave 4.5817 ns in every run, and the read of 1 gave 4.6265 ns with only the single reset cycle and 4.6308 ns once the first edge also came earlier. The macro sees the same inputs from its first clock edge on in all three, so the 4 ps comes from where the time points fall across the sense and replica edges, whose nodes the step control does not see well (design notes, Whole-macro simulation).

The write margin moved down, as a shorter search must. Per sample it fell by 0.54 mV on average at 1.08 V and by 1.79 mV at 0.95 V, by 3.67 mV at most, and no sample rose. The mean minus 3 sigma at the slow corner went from 77.387 to 76.940 mV at 1.08 V and from 49.889 to 47.657 mV at 0.95 V (stretch), and the nominal margin stayed at 133.95 mV. The standby current with all ones moved from 0.576843 to 0.576825 uA, and the worst of the three patterns did not move. Four write-margin runs repeated three times each, one at a time, gave a CPU ratio of 0.86 after to before.

### Estimate of the next whole run

The estimate is built from the run 7 table above and was not measured: no whole CI run was made on the changed benches. Each macro run of a fast-mode deck is taken 17.4 s shorter and each economy-mode run 29.3 s shorter (the openings above, at typ), and `standby`, `energy` and `write_margin` are scaled by their measured ratios.

| Bench | Run 7 (minutes) | Estimate (minutes) |
|---|---|---|
| sim_fast | 36.2 | 35.9 |
| pattern_fast | 49.8 | 48.4 |
| pattern_eco | 62.5 | 60.1 |
| access_fast | 9.1 | 8.5 |
| access_eco | 12.8 | 11.8 |
| standby | 6.8 | 6.2 |
| energy | 4.7 | 4.1 |
| write_margin | 23.1 | 20.7 |
| hold_snm, column benches, model, sequencer benches and planted faults | 21.0 | 21.0 |
| Whole run, with set-up, tests and the column's configuration | 226.6 | about 217 |

The cuts bring the run to about 217 CPU minutes, still 8 % over the budget of 200, before the extracted column goes into the macro. Run 9, the first whole run with the extracted column, the self-timed write and its standby deck, and the replica-tap fault, took 257.8 CPU minutes, 29 % over the budget (CPU time of run 9, above). It took 46 minutes on this machine's 8 cores, and it would take about 129 minutes on 2 cores, past the 120-minute limit of a CI run. Most of the time that is left is simulated time that the rows need and that the 0.1 ns step cap makes cost at least ten points a nanosecond.

The model bench was left as it is. Its sequencer deck cannot serve both modes, because each mode's sequencer timing is taken at its own supply (at typ, CLK to RWL_EN is 1.276 ns at 1.2 V and 1.845 ns at 1.0 V), and both sequencer decks together take 70 s of its 196 s at typ.

The operating point is the largest fixed cost left. Every whole-macro run starts with 50 to 70 s of dynamic gmin stepping (measured at fast and typ on the `pattern_fast` deck stopped at 0.1 ns), 19 operating points in a whole run. `.option noopiter` gave the same point in the same time, and `gminsteps=10` failed over to source stepping and took 85 s. With a `.nodeset` of every node from that same point, Newton converged directly in 11.6 s to within 0.72 mV of it, while a `.nodeset` of the block nets alone converged in 33 s to another valid state of the unreset registers. A nodeset for every corner would save roughly 15 minutes a run. It is not made, because every macro run would then start from another numerical path, which needs its own stop-rate and whole-run check.

### Budget after the routed sequencer

Run 12 took 369.8 CPU minutes, 85 % over the budget of 200. It took 75 minutes on 8 cores and would take about 185 minutes on 2, past the 120-minute limit of a CI run. The whole-macro rows alone need more than the budget: the locked rows run `sim_fast` once, `pattern_fast` and `pattern_eco` at five corners, `access_fast` and `access_eco` at two temperatures, `standby` and `energy` once, 280 CPU minutes in run 12 at the 0.1 ns step cap that the stop rate requires. Two cuts are measured and not made. Starting each macro run from its initial conditions (`uic`) in place of the operating point saved 39 % of a short deck's CPU (CPU of the routed netlist), about 35 minutes over a whole run, and needs a stop-rate test and two whole runs, with a check that no cell is disturbed at the first step. The replica-tap fault on the model reruns the model bench at five corners (34.9 minutes) for a known miss. Neither brings the run near 200 CPU minutes, so the budget would need fewer or shorter whole-macro runs than the locked rows ask for.

## Two-core sign-off

CI runs on the submitting session's machine, which may have only two cores, and a run past 120 minutes does not land. A clean clone of 82e7a01 under `taskset -c 6,7` took 163 minutes and 315 CPU minutes on two cores (the rows alone ended at 146 minutes), against 75 minutes and 369.8 CPU minutes on eight (run 12). The levers below were each measured on their own, and the whole runs that followed are in the next subsection.

### Levers

| Lever | What was run | Result | Kept |
|---|---|---|---|
| Access decks without the first write and read | `access_fast` and `access_eco` at slow, both temperatures, on 036ac91 | Five cycles in place of seven, since the sense latches start with Q high and the read of 0 can come first. `read_fast` 4.66222 and 4.6507 ns at 0 and 85 C (run 12: 4.6664 and 4.6506), `read_eco` 8.7627 and 8.1704 ns (8.7624 and 8.1703). The reads now follow the reset and one write directly, so the time points fall differently across the sense and replica edges, as in Measured runs above. | yes |
| Write-margin search with the harder value first | `write_margin` at slow, 1.08 V, nominal and 4 samples, before and after; at fs, 0.95 V, nominal and 6 samples on both decks side by side | 30.1 s against 20.2 s of user time for the five runs at slow, and 14 trials in place of 22 for each. Every sample's `margin_mv` is the same to the printed digit on both decks. The search for 0 ends once 0 has written at a level no higher than the lowest that wrote 1, so the worse value's margin is still resolved to 5 mV. | yes |
| The model's strobe margin on its own bench | `model` at typ before and after, `model_margin` at typ and slow, both on one core of the shared machine | The margin needs every block deck of the model bench but not its transistor reference: 171 to 198 s of CPU a corner, of which the two sequencer decks are about 150 s. The `model` bench took 360.1 s at typ before and 318.7 s after, with the same figures (access error 0.3902 %, bitline error 2.6974 %), so the difference is spread between runs. The `replica_tap_model` fault now reruns `model_margin` at five corners in place of `model` (34.9 CPU minutes in run 12). | yes |
| A second circuit fault on the model | `tests/faults/sense_skew.patch` on copies: `model_margin` at every corner, `column_fast` at every corner with 2 samples | The model's margin of a cell 3 sigma slow goes to -0.964, -1.527, -0.871, -1.149 and -1.512 ns at typ, slow, fast, sf and fs. The column's strobe margin goes to -0.44 to -0.91 ns and every column read is wrong. The fault is aimed at `strobe_margin_fast`, 50 short column runs, in place of five `model_margin` runs. On the unpatched design the column rows gave run 12's figures to the printed digit (0.34264 and 1.0157 ns, 0 read errors). | yes |
| Start from initial conditions (`uic`) | `reset_fast` at slow and `reset_eco` at fast, with initial conditions on the block nets, then also on the supplies, inputs and decoder | No operating point, and the same figures, with no cell flipped. PSP's internal gate node of every device starts at 0 V and takes no initial condition, so every cell holding 1 fell by about 0.3 V at the first step (Q from 1.08 to 0.77 V at 0.44 ps, back by 0.3 ns), and word lines rose to 62 to 362 mV in the first 2 ns. | no |
| Start from a nodeset of the idle levels | The same decks; the operating point alone at six corner and mode pairs; stop rate at sf in fast mode (24 variants) and at fast in economy mode (12) | The same operating point to six digits, and 0 stops and 0 bit errors in 36 variants (mean 3,321 and 5,834 points, 153.7 and 100.1 CPU minutes). The operating point alone took 539.1 s against 599.9 s of user time over the six pairs with one candidate set of nets, and with the set that was tried in the decks its iterations moved by up to one gmin stage either way (380 to 284 at slow, 443 to 545 at fast). Every figure of `access_fast`, `pattern_eco`, `standby`, `energy`, `reset_fast` and `reset_eco` equalled run 12's. | no, 10 % of the operating point is about 4 CPU minutes of a whole CI run |
| Step paced through idle stretches | A 20 ns RC deck with PWL corners every 0.2 ns against the 0.1 ns cap; `access_eco` at slow, 0 C with every time point written out | Pacing by corners gives 481 points against the cap's 237, because ngspice starts each step after a corner at a tenth of the gap and at most doubles from there. In `access_eco` 1,013 of 1,708 steps sat at the cap, but 5 to 9 ns after each clock edge they lie inside the read and the economy write window at 0.95 V, where the cap is needed. Only about 8 ns of each 25 ns cycle is idle, so a paced economy deck makes more points than a capped one. ngspice has no maximum step that changes during a run. | no |
| Fewer sequencer devices | The routed netlist's cells | The 21 input registers are 882 of the sequencer's 1,538 devices: a `sg13g2_dfrbpq_1` (32 devices), its tie cell (4) and its clear gate (6) each. Every flop of the kit has a reset pin, so the flop and its tie stay. The clear is synchronous on purpose: an asynchronous clear of A_L would move the selected row while WWL is still high in a write cut by reset (Design review). One tie for all 21 pins would remove 80 devices, about 1.6 % of the macro. | no |

With the operating point taking 75 to 130 s of every whole-macro run, a start that converges in a few Newton steps is the largest cut left. A nodeset of every node from a solved operating point converged in 4 iterations (3.3 s), and the sequencer's 662 cell-internal nodes rounded to the rails, with the idle levels of the other nets, converged in 50 and 51 iterations (24.7 and 27.0 s) with no gmin stepping, within 0.063 mV of the operating point. A nodeset of the nets outside the sequencer alone saves nothing, because gmin stepping spends its iterations on the sequencer's inner nodes. Writing the inner nodes' reset levels at the build step that writes the routed sequencer would save roughly 25 to 35 CPU minutes a run. It needs the stop-rate runs and two whole runs that every new start needs, and was not built.

### Whole runs

Run 13 is `bash .ci/run` on a clean clone of 851178c with an empty HOME under `taskset -c 2-7`, so on six cores. It took 80 minutes and 406.2 CPU minutes by the shell's `times` (404.2 user, 2.0 system). The column configuration ended in SIGNOFF PASS and the macro configuration in SIGNOFF OPEN, with only `logic_drc` (out of reach, 6 markers) and the listed miss `replica_tap_model` open. 5 of the 6 planted faults were caught, `sense_skew` among them. Every figure of the spec table equals run 12's to the printed digit except the read access times, which moved as the Levers table gives.

Run 14 is the same commit on a clean clone under `taskset -c 0,1`, started 1 minute before run 13 and on the machine beside it. It was ended by hand after 142 minutes, at 23:22, because it could not end within the session: by then it had finished `sim_fast`, both pattern benches, both access benches, `hold_snm` and 126 of the 305 write-margin runs.

Minutes of all runs of each bench, summed from the run folders as for run 12. Each run has one ngspice thread, so the figures stand for CPU minutes. The two-core run on 82e7a01 is the one named at the start of this section.

| Bench | Runs | Run 12, 8 cores | 82e7a01, 2 cores | Run 13, 6 cores | Run 14, 2 cores |
|---|---|---|---|---|---|
| pattern_eco | 5 | 99.9 | 79.9 | 102.3 | 103.5 |
| pattern_fast | 5 | 82.8 | 63.5 | 78.7 | 80.5 |
| sim_fast | 1 | 54.0 | 48.4 | 61.3 | 61.3 |
| write_margin | 305 | 23.2 | 19.1 | 18.9 | 6.2 for 126 runs |
| model | 5 | 21.7 | 16.4 | 25.4 | not reached |
| model_margin | 5 | | | 13.1 | not reached |
| access_eco and access_fast | 4 | 31.3 | 24.8 | 26.4 | 25.9 |
| standby, energy, standby_write_high | 3 | 17.6 | 16.0 | 20.1 | not reached |
| reset_fast and reset_eco | 2 | 7.6 | 6.9 | 9.3 | not reached |
| column_fast and column_eco | 100 | 6.6 | 5.3 | 8.0 | not reached |
| march, hold_snm, seq_flow, seq_reset | | 4.6 | 3.6 | 6.3 | 1.5 for hold_snm |
| planted faults | | 55.2 | about 30 | 54.6 | not reached |

The faults of run 13 were `replica_tap_model` 25.3 minutes (34.9 in run 12), `replica_tap` 17.8 (17.5), `sense_skew` 7.7 (new), `strobe_early` 3.1 (2.1), `cut_on_wwl` 0.6 (0.7) and `speed_l_reset` 0.0. They ran six at a time after the rows, which ended after 64 minutes, and took 14 minutes of wall time.

The decks that did not change show how much the machine's speed moved. `sim_fast` took 61.3 minutes in both runs of this session against 54.0 in run 12 and 48.4 in the two-core run on 82e7a01, and the pattern benches took 1.27 to 1.30 times their time in that run. Runs 13 and 14 ran at the same speed a run, so on this session's machine the two cores gave no gain over six. At that speed the two-core run would have taken about 215 minutes (the rows' 370 CPU minutes on two cores, then about 27 minutes of faults). At the speed of the run on 82e7a01 it would take about 170 minutes. Against run 12, the cuts of this section saved about 19 CPU minutes, 5 % of the run (the access decks 16 %, the write-margin search 19 %, the margin fault's reruns 27 %), and the two repairs spent it again (the margin bench 13 CPU minutes and the sense-skew fault 8).

### Why two cores are out of reach

The whole-macro runs of the locked rows alone (`sim_fast`, both pattern benches at five corners, both access benches at two temperatures, `standby` and `energy`) took 284.1 CPU minutes in run 13, 142 minutes on two cores with no gap between runs, before any other row, set-up or fault. Device loading is more than 98 % of each of them, and their simulated time is what the rows ask for: every address once in `sim_fast`, four words twice in each pattern run, a read of 0 and of 1 in each access run, at the 0.1 ns step cap that the stop rate requires. The operating point is the only cost that no row needs, about 7 % of these runs, and the nodeset of every node that the Levers table names would recover most of it. That leaves more than 120 minutes on two cores. Reaching 110 minutes needs fewer or shorter whole-macro runs than the locked rows ask for, or a faster evaluation of the kit's transistors, and neither is in the project's hands.

## Stop rate

`scripts/stop_rate.py` (`make stoprate`) runs a reduced deck of the read path in N variants that differ only in the clock phase and the data, and counts the variants that ngspice stops. The deck holds the synthesised sequencer, the decoder, the replica and two columns, with the other 14 columns' gate loads as capacitors taken from a charge integral of one schematic column at typ (10.3 fF on PRE_B, 11.0 fF on SEN_B, 7.1 fF on WE, 1.05 fF on STROBE, and 0.35, 1.15 and 0.51 fF a cell on RWL, WWL and WWLB). Each variant resets, writes three words and makes ten accesses, mostly reads, from seed N. Every run uses the options `method=gear klu rshunt=1e12` and one ngspice thread, on this machine's 8 cores shared with other work, so CPU times of runs made side by side vary by about 10 %.

| Corner and mode | Maximum step | Other option | Variants | Stopped | Bit errors in finished runs | Mean points | CPU |
|---|---|---|---|---|---|---|---|
| sf, fast | 0.25 ns | | 24 | 2 (seed 7 at 134.464 ns, seed 18 at 85.755 ns) | 0 | 2672 | 83.6 min |
| sf, fast | 0.25 ns | `chgtol=1e-15` | 7 (seeds 0 to 5 and 7, the others ended by hand) | 0 | 0 | 5615 | about 1.7 times the above (seeds 0 to 5: 356 to 370 s a variant) |
| sf, fast | 0.1 ns | | 24 | 0 | 0 | 3067 | 85.0 min |
| fast, economy | 0.5 ns | | 4 | 1 (seed 0 at 392.019 ns) | 4 (seed 2: bit 0 of word 14 after a write of 1) | 3123 | 15.3 min |
| fast, economy | 0.1 ns | | 12 | 0 | 0 | 5584 | 55.5 min |
| sf, fast | 0.1 ns | nodeset of the idle levels, routed sequencer | 24 | 0 | 0 | 3321 | 153.7 min |
| fast, economy | 0.1 ns | nodeset of the idle levels, routed sequencer | 12 | 0 | 0 | 5834 | 100.1 min |

The 0.1 ns step costs 1.7 % more CPU in fast mode and about 18 % more in economy mode (seeds 0 to 3 side by side: 258 s against 220 s a variant), because the extra points fall where the circuit is quiet and converge in few iterations. The macro decks took the 0.1 ns step on this table, and runs 6 and 7 are the two whole runs with it, in which every macro run reached its end.

## Clock stopped high after a write

`standby_write_high` resets the macro with every cell at 0, writes a checkerboard word in fast mode at 1.05 V, holds the clock high for 20 us, measures the mean VDD current over the last 5 us of the hold, then lets the clock fall and reads the word back. The review of the first cut measured 1.11 uA in the same state, with the write window still open.

| Run | VDD current | Bits read back wrong | CPU |
|---|---|---|---|
| `signoff sim signoff/potbuf.toml standby_write_high --corner fast --at vdd=1.05 --samples 0 -j 1`, 30 us hold, step paced every 0.1 ns through the accesses | 0.697 uA | 0 | about 6.5 min (wall time of the command on the shared machine) |
| the same with a 20 us hold and the step paced every 0.2 ns | 0.697 uA | 0 | 214 s |

## Sequencer flow

`make seq-flow` times the routed block at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate, and the table gives the worse corner of each figure. Both runs below are on the RTL of commit 91a3c3c (precharge window opened by the CLK pin, self-timed write) in the work tree. The first held the fast corner to the widths defined at ss, 1.08 V. The second gives the fast corner widths of its own from transistor runs at 1.32 V, listed after the table.

| Run | Route violations | DRC markers | Setup slack (ns) | Hold slack (ns) | RST_N before CLK (ns) | Cells |
|---|---|---|---|---|---|---|
| fast corner held to the ss widths | 0 | 7, all density | -1.123 (fast) | 0.234 (fast) | 0.786 (slow), against the 1.0 ns constraint | 197 |
| fast corner with its own widths | 0 | 7, all density | 0.141 (fast) | 0.234 (fast) | 0.786 (slow) | 197 |
| after the review changes below (arms from the latched request and cleared by RST_N, registers cleared by a buffered RST_N) | 0 | 7, all density | 0.141 (fast) | 0.225 (fast) | 0.814 (slow, the registers' clear through a hold buffer) | 201 |

| Check | Width, slow and fast | Slow corner slack (ns) | Fast corner slack (ns), first run | Fast corner slack (ns), second run |
|---|---|---|---|---|
| Precharge width at u_window/B | 0.35 and 0.20 ns | 0.466 | -0.009 | 0.141 |
| Write word line width at u_wwl_and/B | 2.5 and 1.2 ns | 0.724 | -1.123 | 0.177 |
| Latched request setup at u_window/C | | 3.082 | 3.611 | 3.611 |
| Strobe width at u_strobe_gate/B | 0.20 ns | 0.914 | 0.271 | 0.271 |

The fast corner's widths come from these runs:

| Run | Figure |
|---|---|
| Read-path slice at ff, 1.32 V, 85 C (Read access recovery above) | a bitline restores from 0 V to 90 % in 0.13 ns, so 0.20 ns keeps 1.5 times that |
| `signoff sim signoff/potbuf.toml write_margin --corner fast --at vdd=1.32 --at temp=-40 --at window=1.2e-9 --samples 30` | write margin 297.9 mV, mean minus 3 sigma over 30 samples |
| the same with `--samples 0` and windows of 0.3, 0.6 and 2.5 ns | nominal write margin 258.5, 315.4 and 388.2 mV |

At the fast corner the hold chain from the second write stagger step to the end of the hold takes 1.61 ns, and the word-line check's data path opens the window through PRE_B about 0.18 ns later than the hold's reference path, which the check counts against the width. The reset test with the fast Liberty delays (`make seq-reset`) gives a word-line window of 1.96 ns in fast mode, against 4.50 ns with the slow delays. The same run, which also resets an economy-mode write halfway through its window, left no output unknown and found no order violation or reset value error at either corner.

## Routed sequencer

These runs are on commit 9942175 with the routed sequencer in the work tree: every bench that holds the sequencer simulates the flow's netlist (`build/netlist/sequencer_routed.spice`) in place of the synthesised one, with the extracted column. Both netlists come from the same RTL.

| Netlist | Cells | Devices | Wire |
|---|---|---|---|
| Synthesised by Yosys | 111 | 1,366 | none |
| Routed by the flow | 201 | 1,914 | 226 capacitors, 566.0 fF (413.3 fF to ground, 152.8 fF of coupling) |

The flow added 47 hold-repair `dlygate4sd3_1`, 22 tie cells on the registers' clear pins, a clock tree of six `buf_4` with one `buf_1` load, 12 `buf_1` repair buffers and two `buf_8`, and sized the write window gate to `and4_2`. Its netlist leaves out the 1,076 filler cells, which hold no devices. One net, the DONE flop's unused Q, has a single pin and no extracted wire. Two flow runs on the same inputs wrote the same netlist and DEF, byte for byte.

| Run | Figures | CPU | On the synthesised sequencer |
|---|---|---|---|
| `signoff sim signoff/potbuf.toml access_fast --corner slow --samples 0 --out build/sim/access_slow` | read access 4.668 ns at 0 C and 4.666 ns at 85 C, 0 bit errors | 436 and 428 s, 858 s for both by `time` | 4.208 and 4.168 ns, 9.3 minutes for both (run 9) |
| `signoff sim signoff/potbuf.toml column_fast --corner typ --samples 0 --out build/sim/column_typ` | strobe margin 0.531 ns, 0 read errors, RWL_EN to Q 1.775 ns | 3.4 s | no nominal run recorded; 3.0 s a sample (run 5) |

The CPU of a run is the time between its command file and the last write of its log, with one ngspice thread a run and two runs at a time. The access decks print no count of time points.

The flow itself takes 85 s of CPU (65 s user, 20 s system) and 69 s of wall time on its two cores, and the seq_flow bench's DRC and timing of that run 72 s. `make netlists` runs the flow once, and the bench judges that run, so a CI run runs it once.

### Input hold and setup

The hold repair above came from constraining the inputs' hold at 0 ns against the tree's latency. The flow was run again with the inputs' earliest arrival (`set_input_delay -min`) at several values, with `make seq-flow`:

| Input hold | Delay cells on the inputs | Cells | Setup and hold slack (ns) |
|---|---|---|---|
| 0 ns | 47 (1 or 2 on every input, and 7 on inner nets) | 201 | 0.141, 0.2248 |
| 0.5 ns | 23 (one on every input) | 177 | 0.1392, 0.2294 |
| 0.7 ns | 2 (WEN and D13) | 156 | 0.1386, 0.1454 |
| 0.8 ns | 0 | 154 | 0.1394, 0.2133 |

The inputs now hold 0.8 ns after CLK. The constraints had let the inputs arrive 2.0 ns after CLK, which is not the 1.0 ns setup of the pin notes. Constrained to arrive 1.0 ns before CLK, the routed block missed the latched request's check at the window gate by 0.3635 ns at the slow Liberty and 0.153 ns at the fast one, under the 1.0 ns allowance between opposite clock edges. With 1.4 ns the worst setup slack is 0.0000 ns, on the request latch's time borrowing, and the routed netlist is the same as with the 2.0 ns arrival. The constraints and the pin notes now give 1.4 ns of setup and 0.8 ns of hold.

With these constraints `signoff sim signoff/potbuf.toml access_fast --corner slow --samples 0 -j 2` gave 4.6664 ns at 0 C and 4.6506 ns at 85 C, with 13.8 CPU minutes for both runs by `time`.

### CPU of the routed netlist

The fast-mode reset deck (35 ns, `benches/reset_fast.sp` at the slow corner with RST_N left high after the first cycle) was run with plain ngspice three times side by side, on the run folder's deck with the sequencer subcircuit swapped, and `rusage all`:

| Sequencer | Start | Time points | Iterations | Device load time, operating point and transient (s) |
|---|---|---|---|---|
| Synthesised | operating point | 689 | 3,215 | 47.7 and 94.0 |
| Routed, input hold 0.8 ns | operating point | 801 | 3,908 | 88.8 and 102.3 |
| Routed, input hold 0.8 ns | `uic`, from the initial conditions | 839 | 3,714 | none and 116.7 |

Device loading takes more than 98 % of each run. The routed block adds 9 % to the transient and nearly doubles the operating point, whose dynamic gmin stepping is the largest fixed cost of a macro run. Starting the transient from the initial conditions (`uic`) gave the same figures (0 bit errors, 0 cells changed) in 61 % of the CPU. It is not used: every macro run would start from another numerical path, which needs its own stop-rate and whole-run checks, and nodes without an initial condition start at 0 V, so every decoder output and delay cell glitches at the first step while the cells' feedback is cut.

### Fill of the routed block

The seq_flow bench fills the routed layout with the kit's filler before the DRC (design notes, Routed sequencer and density). These runs are on the RTL and flow configuration of commit d40ebe3 (setup slack 0.0000 ns, hold slack 0.2133 ns, 154 cells, 0 router violations). The deck measures density over the whole block, 117.72 um square (13,858 um^2), with the kit's limits of 35 to 55 % Activ, at least 15 % GatPoly and 35 to 60 % on Metal1 to Metal5.

| Layer | Routed block | Attempt 1 | Attempt 2 |
|---|---|---|---|
| Activ | 14.09 % | 32.69 % | 32.69 % |
| GatPoly | 9.59 % | 20.86 % | 20.86 % |
| Metal1 | 13.56 % | 27.37 % | 42.29 % |
| Metal2 | 9.18 % | 23.09 % | 43.13 % |
| Metal3 | 12.22 % | 24.36 % | 45.36 % |
| Metal4 | 20.43 % | 34.75 % | 55.04 % |
| Metal5 | 22.42 % | 34.99 % | 54.42 % |
| TopMetal1 | 33.93 % | 33.93 % | 33.93 % |
| TopMetal2 | 34.41 % | 34.41 % | 34.41 % |
| Density markers | 7 (AFil.g, GFil.g, M1.j to M5.j) | 6 (AFil.g, M1.j to M5.j) | 1 (AFil.g) |
| Other markers | 0 | 0 | 0 |

| Attempt | What was run | Result |
|---|---|---|
| 1 | `make seq-flow`: the kit's `filler.py` with `-rd no_topmetal` on the block inside a 1 um EdgeSeal ring, with the Metal macro's batch spacing (1.5 um between fill squares on Metal1 and Metal2, 2.0 um on Metal3 to Metal5) | 6 markers |
| 2 | The same, with the Metal macro's spacing set to 0.42 um on every layer, the least that its option dialog accepts, in a copy of the macro with only those five defaults changed | 1 marker, Activ at 32.69 % |
| 3 | The Activ and GatPoly macro alone, with the ring's hole moved inward from the block's lower left corner by 0 to 4 um in 1 um steps in x and y (25 runs) | Activ 28.94 to 32.69 %, the highest with the hole on the block's boundary |

The Activ fill is a fixed 3.4 um square on a 5 um grid that is anchored at the origin, so moving the fill area only loses rows of squares. It covers at most 46 % of the area that it may use, which is the 18 um margin between the core and the block's edge, since the well edges of the rows and the cells leave no room inside the core. The kit's filler therefore cannot bring this block to 35 % Activ, and no further attempt was made.

In two runs of `make seq-flow` with attempt 1, on the shared machine, the fill took 3.5 and 6.0 s of CPU and both parts of the DRC 74.6 and 87.1 s. The unfilled layout took 73.7 s in the DRC in a separate run, so the fill adds a few seconds to the bench, within the spread between runs.

## Crossings

Each block's shortest bench was run once at the crossings of the specified ranges, on the schematic with nominal devices (`signoff sim signoff/potbuf.toml BENCH --corner C --at ... --samples 0`, and `signoff/column.toml` for the drawn column on its extracted netlist), outside CI. Fast-mode benches run at 1.08 V and economy-mode benches at 0.95 V, the lowest supply of each mode. Every bench worked at every crossing, so no row was added.

| Crossing | Strobe margin, fast (ns) | Strobe margin, economy (ns) | Write margin at 0.95 and 1.08 V (mV) | Hold SNM at 0.95 V (mV) | Drawn column at 0.95 and 1.08 V (bit errors) |
|---|---|---|---|---|---|
| ss, 0 C | 1.097 | 3.217 | 107.7, 134.0 | 399.1 | 0, 0 |
| ff, 85 C | 0.705 | 1.663 | 378.7, 392.7 | 329.5 | 0, 0 |
| sf, 0 C | 0.919 | 2.822 | 111.4, 136.6 | 404.7 | |
| sf, 85 C | 0.919 | 2.621 | 222.5, 236.4 | 386.1 | |
| fs, 0 C | 0.812 | 1.898 | 264.0, 286.2 | 368.9 | |
| fs, 85 C | 0.827 | 1.861 | 373.8, 387.3 | 349.4 | |

Every strobe-margin run read its 0 correctly. The drawn column's configuration has only the typical, slow and fast corners, so it was run at the slow and fast crossings alone.

### Crossings after the sequencer change

The read-path slice of Read access recovery, on the extracted column and the sequencer after the second design review, was run once at each process crossing that the ranges allow, at the lowest supply of each mode (1.08 V fast, 0.95 V economy). Every read and write returned its data. The window and the restore (from 0 V to 90 % of the supply) are measured from PRE_B's fall, the other times from CLK, and the strobe lead is STROBE after the bitline of the read of zeros reached half the supply.

| Corner | Mode | Window | Restore | Read of 0 and of 1 | Word-line window | WE falls | Strobe lead |
|---|---|---|---|---|---|---|---|
| ss, 0 C | fast | 0.42 ns | 0.25 ns | 4.12 and 4.20 ns | 4.24 ns | 8.22 ns | 1.06 ns |
| sf, 0 C | fast | 0.33 ns | 0.21 ns | 3.35 and 3.41 ns | 3.53 ns | 6.81 ns | 0.82 ns |
| sf, 85 C | fast | 0.33 ns | 0.22 ns | 3.33 and 3.41 ns | 3.80 ns | 7.29 ns | 0.75 ns |
| fs, 0 C | fast | 0.35 ns | 0.22 ns | 3.11 and 3.17 ns | 3.46 ns | 6.78 ns | 0.75 ns |
| fs, 85 C | fast | 0.37 ns | 0.24 ns | 3.14 and 3.22 ns | 3.78 ns | 7.31 ns | 0.71 ns |
| sf, 0 C | economy | 0.43 ns | 0.30 ns | 6.42 and 6.50 ns | 10.14 ns | 14.61 ns | 2.78 ns |
| sf, 85 C | economy | 0.43 ns | 0.30 ns | 5.98 and 6.08 ns | 10.63 ns | 15.19 ns | 2.46 ns |
| fs, 0 C | economy | 0.49 ns | 0.30 ns | 5.18 and 5.27 ns | 9.94 ns | 14.46 ns | 1.86 ns |
| fs, 85 C | economy | 0.48 ns | 0.31 ns | 5.00 and 5.10 ns | 10.54 ns | 15.17 ns | 1.76 ns |

The narrowest margin of the window over the restore is at sf in economy mode (1.4 times).

## Extracted column

The macro configuration lists the drawn column as a cell with its layout, so every macro bench, `column_fast`, `column_eco` and `model` simulate the netlist that Magic extracts from `build/column/column.gds`. You can write that netlist with `signoff extract signoff/potbuf.toml column` (to `build/extracted/column.spice`), and the run folders' `cells.spice` holds the same subcircuit. The wiring below is the sum of its capacitors on each net.

| Net of one column | Extracted wiring | Estimate it replaces |
|---|---|---|
| BL | 14.9 fF (5.3 fF to VSS, 2.9 fF to VDD, 2.2 fF to the 16 read word lines) | 6 fF |
| RWL, WWL, WWLB (mean of 16 rows) | 1.89, 1.86 and 2.00 fF, about 30 fF each across 16 columns | 8 fF across 16 columns |
| PRE_B, SEN_B, WE, STROBE, D | 1.19, 2.07, 3.21, 1.64 and 2.14 fF | none; the 12 fF phase-line and 8 fF data-line estimates remain |

The replica's wiring of four bitlines is now 59.6 fF (4 x 14.9 fF) in place of 40 fF, and the word-line estimate is a 0.5 fF stub from the row driver to the first column. The replica's tap is unchanged.

Each run below is one `signoff sim signoff/potbuf.toml` command with `-j 1` and one ngspice thread, at most two at a time on the shared 8 cores. CPU is the user time of the command. The schematic-column runs were made on commit e8de1bf, the extracted-column runs on the working tree with the changes above. The sign-off command prints these rows as met on the schematic, because the other blocks are still schematics. Every read in these runs returned its data.

| Bench and options | Column | Figure | CPU |
|---|---|---|---|
| `access_fast --corner slow --samples 0 --at temp=85` | schematic | read access 4.627 ns | 314 s |
| `access_fast --corner slow --samples 0 --at temp=85` | extracted | read access 4.961 ns | 302 s |
| `column_fast --corner slow` (10 samples) | schematic | strobe margin mean 1.103 ns, sigma 0.079 ns, mean minus 3 sigma 0.866 ns | 38 s |
| `column_fast --corner slow` (10 samples) | extracted | strobe margin mean 0.862 ns, sigma 0.078 ns, mean minus 3 sigma 0.627 ns | 32 s |
| `column_eco --corner fast` (10 samples) | schematic | strobe margin mean 1.323 ns, sigma 0.058 ns, mean minus 3 sigma 1.149 ns | 48 s |
| `column_eco --corner fast` (10 samples) | extracted | strobe margin mean 1.154 ns, sigma 0.055 ns, mean minus 3 sigma 0.990 ns | 49 s |
| `column_fast --corner typ,fast,sf,fs` (10 samples each) | extracted | strobe margin, mean minus 3 sigma: 0.416, 0.327, 0.557 and 0.489 ns | 135 s |
| `column_eco --corner typ,slow,sf,fs` (10 samples each) | extracted | strobe margin, mean minus 3 sigma: 1.349, 2.167, 2.021 and 1.265 ns | not read |
| `access_eco --corner slow --samples 0 --at temp=85` | extracted | read access 8.457 ns | 405 s |
| `model --corner slow --samples 0` | extracted | access error 0.63 %, bitline error 1.78 %, strobe margin 0.506 ns; transistor reference 4.861 ns in fast mode and 8.901 ns in economy mode; bitline capacitance fitted at 42.7 and 42.5 fF | 184 s |

The fast-mode read access at slow, 85 C now leaves 0.04 ns of the 5 ns limit. No whole sign-off run has been made with the extracted column, and the stop-rate deck, which now takes the extracted column and the missing columns' extracted wiring, has not been rerun.

## Read access recovery

The phase times below come from a read-path slice made by the stop-rate generator (`scripts/stop_rate.py`: the synthesised sequencer, the decoder, the replica and two columns, the other 14 columns as capacitors), with one run for each line, resetting, writing word 15 with zeros, reading it twice, writing ones and reading it again, at 40 % clock duty. Times are from CLK at half the supply, for the first read of zeros. The slice decks were run from a scratch script outside the project, which is not committed. The whole-macro figures are single `signoff sim signoff/potbuf.toml access_fast --corner slow --samples 0 --at temp=85 -j 1` runs.

| ss, 1.08 V, 85 C, fast mode | Before, schematic column | After, schematic column | After, extracted column |
|---|---|---|---|
| PRE_B falls | 0.83 ns | 0.45 ns | 0.46 ns |
| PRE_B rises | 1.70 ns | 0.88 ns | 0.89 ns |
| Bitline from 0 V back to 90 % | | 0.70 ns | 0.73 ns |
| RWL_EN rises | 1.96 ns | 1.17 ns | 1.18 ns |
| Bitline at half the supply | 2.98 ns | 2.37 ns | 2.67 ns |
| Replica bitline at half the supply | 3.26 ns | 2.49 ns | 2.63 ns |
| DONE rises | 3.82 ns | 3.06 ns | 3.20 ns |
| STROBE rises | 4.25 ns | 3.48 ns | 3.66 ns |
| Q, read of 0 and read of 1 (slice) | 4.58 and 4.63 ns | 3.81 and 3.87 ns | 4.09 and 4.20 ns |
| Whole macro, `access_fast` | 4.627 ns (commit e8de1bf) | 3.866 ns (commit 91a3c3c) | 4.171 ns (work tree after 91a3c3c with the extracted column) |

The same slice at the other ends of the ranges, after the change, with the precharge window against the time a bitline takes from 0 V back to 90 % of the supply:

| Corner, mode | Column | Window | Restore to 90 % | Read of 0 and of 1 | Word-line window of a write | WE falls after CLK |
|---|---|---|---|---|---|---|
| ss, 0.95 V, 0 C, economy | schematic | 0.63 ns | 0.33 ns | 7.43 and 7.48 ns | 9.05 ns (first hold chain) | |
| ss, 0.95 V, 0 C, economy | extracted | 0.62 ns | 0.36 ns | 7.93 and 8.05 ns | 12.33 ns | 18.07 ns |
| ss, 0.95 V, 85 C, economy | schematic | 0.60 ns | 0.34 ns | 6.94 and 7.00 ns | 12.95 ns | 18.65 ns |
| ss, 1.08 V, 85 C, fast | extracted | 0.43 ns | 0.27 ns | 4.09 and 4.20 ns | 4.50 ns | 8.74 ns |
| ff, 1.32 V, 85 C, fast | schematic | 0.21 ns | 0.13 ns | 1.69 and 1.72 ns | | |
| ff, 1.08 V, 85 C, fast | schematic | 0.28 ns | 0.18 ns | 2.41 and 2.45 ns | 3.19 ns | 6.10 ns |
| ff, 0.95 V, 85 C, economy | schematic | 0.35 ns | 0.22 ns | 3.87 and 3.92 ns | 8.78 ns | 12.44 ns |

The word-line window at ff is at least the pulse that the write-margin bench applies at the same supply (2.5 ns at 1.08 V, 8 ns at 0.95 V), so that bench does not credit the cell with more time than the sequencer gives. At the top of each supply range the window is shorter (2.08 ns at ff, 1.32 V, 0 C and 6.44 ns at ff, 1.05 V, 0 C, from the second design review's runs), so the write margin was also taken there with a shorter pulse: 366.1 mV with 1.9 ns at ff, 1.32 V, 0 C, and 248.6 mV with 6 ns at ff, 1.05 V, 0 C, each the mean minus 3 sigma of 30 samples (`signoff sim signoff/potbuf.toml write_margin --corner fast --at vdd=... --at temp=0 --at window=... --samples 30`). Every read and write in these runs returned its data.

After the second review the arm flops take the latched request and are cleared by RST_N, and the sense enable takes the write arm. The slice was run again at ss, 1.08 V, 85 C (fast mode), ss, 0.95 V, 0 C and ff, 1.05 V, 85 C (economy mode) on the extracted column. The read times were unchanged to the printed digit (4.09 and 4.20 ns, 7.93 and 8.03 ns, 3.30 and 3.37 ns), every access returned its data, and SEN_B stayed on from the start of each write to 0.3 to 0.7 ns after WE fell.

## Reset during a write

`reset_fast` and `reset_eco` start every cell in the power-up pattern (the inverse checkerboard), write the inverse of word 6's pattern, and pull RST_N low inside that write's word-line window. RST_N rises again the recovery time of the pin notes before the clock edge of a read of word 7 (1.0 ns in fast mode, 1.5 ns in economy mode). The decks check the read, confirm that WWL6 was high and WWLB6 low when RST_N fell, and count the cells of the 15 other words that no longer hold their pattern at the end of the run. Both ran with `signoff sim signoff/potbuf.toml BENCH --corner slow --samples 0` on the Yosys sequencer netlist and the extracted column, one ngspice thread each.

| Bench | Supply | RST_N falls | WWL6 and WWLB6 then | Cells changed | Read errors | CPU |
|---|---|---|---|---|---|---|
| reset_fast | 1.08 V | 5.0 ns after the write's edge | 1.0799 V and 0.000 V | 0 | 0 | 3.1 min |
| reset_eco | 0.95 V | 10.0 ns after the write's edge | 0.950 V and 0.000 V | 0 | 0 | 4.7 min |

A first fast-mode run pulled RST_N low 2.0 ns after the edge, before the word line rose. A run of the same deck with RST_N left high put the window of WWL6 at 3.17 to 7.44 ns after the edge (WWLB6 low from 2.56 to 7.84 ns), so the fall was moved to 5.0 ns.

## Replica-tap fault on the model

The replica-tap patch (`tests/faults/replica_tap.patch`) swaps the taps, so economy mode reads with the fast-mode replica load. The `model` bench ran on a patched copy at three corners with `signoff sim signoff/potbuf.toml model --corner C --samples 0`. The strobe margin of a cell 3 sigma slow, the worse of both modes, stayed positive at each, so the `model_strobe_margin` row cannot catch the fault. The economy tap only adds margin, and the fast tap alone still strobes after the slow cell's trip at the economy supply. The fault is entered as `replica_tap_model` and stands in `signoff/pending` as a listed miss.

| Corner | Strobe margin (ns) | Access error (%) | Bitline error (%) | Transistor read path, fast and economy (ns) | CPU |
|---|---|---|---|---|---|
| fast | 0.3046 | 2.74 | 2.1005 | 2.2455, 2.7117 | 3.8 min |
| slow | 0.3212 | 1.055 | 2.1831 | 5.1585, 6.5208 | not timed |
| sf | 0.3654 | 0.6583 | 3.2108 | 4.3446, 5.0177 | not timed |

## March bench

`make march` on the work tree after 9942175, at the typical corner, simulated the block decks on the drawn column's extracted netlist and ran the sequencer RTL in Icarus. It took 147.7 CPU seconds by the shell's `time` (146.1 user, 1.6 system), of which 142.4 s were the block decks (the two sequencer decks 96.5 s) and 1.6 s synthesis, STA and Icarus. Every case read its data in both modes (README, Model and sequencer).

| Block fit at typ | Fast mode, 1.2 V | Economy mode, 1.0 V |
|---|---|---|
| Bitline from 0 V to 90 % after PRE_B falls | 0.168 ns | 0.235 ns |
| Replica bitline from 0 V to 90 % after RPRE_B falls | 0.215 ns | 0.374 ns |
| RPRE_B falling to DONE falling | 0.620 ns | 0.898 ns |
| RWL_EN to the selected RWL | 0.327 ns | 0.480 ns |
| CLK to RWL_EN, RTL with SDF against the transistor sequencer | 0.760 and 0.750 ns | 1.160 and 1.157 ns |
| STROBE width, the same | 0.630 and 0.621 ns | 0.980 and 0.979 ns |
| Write word-line window, the same | 2.950 and 2.906 ns | 9.980 and 9.018 ns |

`signoff sim signoff/potbuf.toml march --corner typ --samples 0` on a copy with `tests/faults/strobe_early.patch` applied and the sequencer netlist remade gave 96 March C- failures, 512 walking-ones failures and 64 write-then-read failures, with the earliest STROBE 1.196 ns ahead of the trip of a bitline reading 0. It took 150.9 CPU seconds.

## Model against the transistors

The `model` bench of run 11, at every corner. The model's access time in each mode is set against its transistor reference, the read path of the routed sequencer, the decoder, the replica and one extracted column with the other columns' loads as capacitors. The bitline error is the model's word line to sense trip against the column's, and the strobe margin is the model's for a cell 3 sigma slow in read current, the worse of both modes.

| Corner | Model, fast (ns) | Transistors, fast (ns) | Model, economy (ns) | Transistors, economy (ns) | Access error (%) | Bitline error (%) | Strobe margin (ns) |
|---|---|---|---|---|---|---|---|
| typ | 2.849 | 2.8602 | 5.277 | 5.2852 | 0.3902 | 2.6974 | 0.2943 |
| slow | 4.637 | 4.6648 | 8.643 | 8.7352 | 1.0557 | 2.0812 | 0.3728 |
| fast | 2.076 | 2.0632 | 3.680 | 3.6472 | 0.8983 | 3.7475 | 0.2490 |
| sf | 3.766 | 3.8045 | 6.976 | 7.0210 | 1.0125 | 2.9233 | 0.3598 |
| fs | 3.560 | 3.5844 | 5.547 | 5.5638 | 0.6809 | 1.3882 | 0.3137 |

At the slow corner the reference's fast-mode read, 4.6648 ns, is within 2 ps of the whole macro's 4.6664 ns in `access_fast` at 0 C.

## Other records

The write margin by the pulsed method against a slow ramp at sf for one cell, and the off-current against channel length at the fast corner and 85 C, are in `doc/cell_records.md` (Pulse against ramp; Off-current against channel length).

