# Design notes

Each entry is a failure met while building potbuf, with its cause and the fix. Figures come from the schematic unless an entry says otherwise, and name the deck that made them.

## Bit cell

**A 1 could not be written at the slow corner.** The first cut (INV1 0.15/0.13 PMOS over a 0.5/0.13 NMOS, AX 0.3/0.13) gave a write-1 margin of 11 mV at ss, 0 C, 1.08 V and -20 mV at 0.95 V (`benches/write_margin.sp`, no mismatch). AX lifts Q only to about 0.55 V there, close to INV1's trip point. INV1's NMOS was moved to L 0.18 um, where its drive near threshold at 0 C is higher, INV2's PMOS to L 0.5 um, and AX widened to 0.45 um.

**Write margin missed the 60 mV row at slow and sf in two attempts.** With those sizes, mean minus 3 sigma over 30 samples at 1.08 V was -2.6 mV at slow and 4.1 mV at sf (sigma about 22 mV). A second attempt (INV2's PMOS at L 0.4, read driver 0.15 um) gave 1.9 and 6.7 mV. Q settles about 0.5 V below WWL, INV1's PMOS still carries half of its NMOS current, so QB falls slowly, and when WWL falls the charge from AX pulls Q down by 0.15 to 0.2 V. Unless INV2's PMOS has already started to lift Q, INV1 flips QB back. Within the 2.3 nA cell leakage line no size set came above 68 mV nominal at the worse of slow and sf, where about 126 mV is needed. A long INV1 PMOS (L 1.0 um) raised sf but lowered slow, so it was dropped. The third attempt moved AX to L 0.2 um (a lower threshold in this kit) and INV1's NMOS to 0.3 um, which meets the row with 77.4 mV at slow and 80.9 mV at sf. Each attempt is recorded in `doc/cell_records.md`.

**The write-margin cell leaks 3.86 nA holding 0 on a precharged bitline.** That would put 256 cells at about 990 nA, so the bitlines now float in idle cycles (see Column periphery). Holding 0 on a floating bitline, the cell leaks 1.36 nA, and holding 1 it leaks 1.26 nA (ff, 85 C, 1.05 V, `benches/ioff_sweep.sp` and the floating-column runs).

**A longer NMOS channel leaks more.** The kit's NMOS threshold falls as the channel grows (471 pA at L 0.13 um against 5.7 nA at 1 um, W 0.15 um, ff, 85 C, 1.05 V, `benches/ioff_sweep.sp`), so the NMOS devices that are off in hold stay at L 0.13 um except AX and INV1's NMOS, where the drive near threshold is worth the leakage. PMOS leakage falls with length, and off PMOS devices use a longer channel instead.

**Comparisons in an ngspice control block were read as redirections.** `<` and `>` in a `.control` line redirect output to a file, so a bench compared nothing and wrote files named after the threshold. Every comparison uses `lt`, `gt` and `ge`. Vectors made with `let` vanish when an analysis changes the current plot, so loop state in the write-margin search is kept in `set` variables.

## Column periphery

**The sense trip point stays near half the supply at ss, 0.95 V.** Both devices of the skewed inverter work near threshold there, so sizing barely moves it. PMOS 1.5/0.2 over NMOS 0.15/1.0 gives 0.49 V at 0.95 V and 0.58 V at 1.08 V, which still meets the bitline budget.

**The write driver's pull-up missed 0.5 ns at ss, 0.95 V however wide it was.** The small enable inverter that drives the wide PMOS gate was the limit. Its NMOS was widened to 1.0 um.

**The sense latch leaked 7.6 nA per column with Q at 0.** Moving the latch and output PMOS devices to L 0.2 um (and widening them to keep the read-1 access) brought it to about 4.7 nA.

**A half-keeper defeats a floating bitline.** With the precharge off in idle, the half-keeper would hold BL high and supply the cells' leakage, and a bitline at mid-level would make the skewed inverter conduct. The sense stage now has SEN_B, which cuts the keeper and the inverter's pull-up in idle and holds the inverter output low. The cut sits on the VDD side of the inverter's PMOS, because below it the cut's drain loaded the output and slowed RWL to sense output from 0.85 to 1.04 ns at ss, 1.08 V. It now costs about 80 ps there (0.92 ns).

**The precharge was too slow to restore a floating bitline.** A bitline that floated to 0 V must be restored within the precharge pulse at the start of an access. The first precharge (0.8/0.13) took 1.5 ns at ss, 0.95 V. It is now 4/0.25, 0.35 ns at ss, 1.08 V and 0.48 ns at 0.95 V, with 2 nA of off-current into a bitline at 0 V.

**The write driver leaked into a floating bitline.** With D = 1 and WE low it put 11.2 nA into a low bitline, because the data inverter kept one pull-up device on. The pull-up gate is now NAND(D, WE), so both pull-up devices are off in idle (3.5 nA).

**Every bit-cell resize moved DONE.** The replica copies the cell's read stack and the drains on a bitline, so it was re-copied after each cell change, and the economy tap grew from 145 to 195 dummy devices.

**A wrong read in the column bench gave no figure.** The column decks printed their read error count only once Q had fallen, so a sense stage that tripped after the strobe voided the run instead of counting an error, and a fault with the sense stage's skew reversed could not be caught there. The read error count now comes from Q's level at the end of the run alone, and the margin from the sense trip and the STROBE edge.

## Sequencer and decoder

**The WWLB window barely enclosed the WWL window.** The first cut staggered CUT_EN and WWL_EN by one short delay cell minus an AND gate, and the one-stage WWLB driver is faster than the two-stage WWL driver, which left 39 ps before and 18 ps after at typ. Both stagger steps are now `sg13g2_dlygate4sd3_1`, which gives 0.49 ns and 0.23 ns at typ and 0.62 ns and 0.29 ns at ss, 1.08 V, 0 C.

**DONE reached STROBE through a flip-flop.** The strobe waited for the DONE register's clock-to-Q (0.67 ns at ss). STROBE is now gated by DONE directly, and the register only ends the pulse, which brought DONE to STROBE to 0.46 ns at ss.

**The strobe pulse was too narrow after that change.** It was 0.16 ns at typ. Two short delay cells in series now set the width, 0.30 ns at typ and 0.50 ns at ss.

**The decoder took nearly the whole periphery leakage share.** Off PMOS devices of the output-low drivers at L 0.13 um leaked 239 nA in all at ff, 85 C, 1.05 V. They were lengthened to L 0.25 um and widened to keep their drive, which brought the decoder to 94 nA.

**Floating bitlines need a precharge pulse at every access.** The sequencer now opens a precharge window from the registered access to the delayed clock. At first the window was 0.46 ns wide at ss, 1.08 V, 0 C, because an `o21ai_1` pulled up through two series PMOS into the `inv_8` driver, which started the window 0.98 ns after CLK. PRE_B is now driven by `nand2b`, `nand2_2` and `inv_8` from the arm flop, which starts the window at 0.77 ns and makes it 0.73 ns wide. CLK to RWL grew by 0.43 ns at typ and 0.54 ns at ss.

**A reset that cut the write window short left a pulse in the stagger delay cells.** At ss, with RST_N falling 2.15 ns after CLK, the pulse came out later as a second WE and CUT_EN pulse while PRE_B was low. Reset is now applied in stages (word lines on RST_N, then the cut, then WE, then PRE_B, RPRE_B and SEN_B), so a late pulse cannot reach an output after its stage. A first staged version let WE fall before WWLB rose, and a third stage restored the order.

**The strobe pulse vanished at the fast corner in economy mode.** In the first whole sign-off run, `pattern_eco` at ff, 85 C, 1.05 V read its last word as the word before it, 16 bit errors. A run of the same deck with the control lines saved showed DONE rising at 3.37 ns into the cycle and STROBE reaching only 0.14 V, where the read before it had a pulse of 0.2 ns. The pulse was opened by DONE through the `nand3b` gate and the `inv_8` driver of 16 latches, and closed by the flop that caught DONE and two short delay cells, so at ff the closing path was barely longer than the opening one. A second flop now catches STROBE itself, and the two delay cells run from it, so the pulse lasts at least the flop's clock-to-output and two delay cells after STROBE has risen, at every corner. The column benches carry the same gates.

**Read access had too little margin for the drawn column.** With the 0.1 ns step cap the read at ss, 1.08 V, 85 C took 4.63 ns, and 1.96 ns of it passed before RWL_EN rose. PRE_B fell 0.83 ns after CLK, behind the clock buffer and the arm flop's clock-to-output, and the window then stayed open 0.87 ns although a bitline restores from 0 V to 90 % of the supply in 0.25 ns there. A low-transparent latch now holds the access request through the clock's high phase, so the window gate takes the CLK pin itself and PRE_B falls at 0.45 ns. One `dlygate4sd2_1` in place of two `dlygate4sd3_1` closes the window after 0.43 ns, and the read delay cell is a `dlygate4sd1_1`. RWL_EN rises at 1.17 ns and the read takes 3.81 and 3.87 ns (a 0 and a 1) on the read-path slice, 0.77 ns less. The window is at least 1.6 times the 90 % restore time at ss and ff in both modes (run records, Read access recovery).

**A clock stopped high after a write held the write open.** The write window lasted as long as CLK was high, so a clock stopped high after a write left WWL, the cut and the write drivers on, and the macro drew 1.11 uA at ff, 85 C, 1.05 V. A write-arm flop now opens the window and a chain of delay cells closes it by clearing the flop, so the clock's high time only re-arms the write. The chain is long enough at ff for the word-line window that the write margin is taken with at the same supply (2.5 ns at 1.08 V, 8 ns at 0.95 V), so it is longer at ss, and SPEED_L picks the economy tap. An AND gate after every second or third delay cell lets the chain empty within four steps once the window closes, because a chain that emptied cell by cell was still high when the next write opened at ss and would have ended it at once.

**A second review of that change found four more faults.** With SPEED at 0 and the clock still at 100 MHz, the next edge found an economy write open and loaded the next address under it, so economy mode is held to 40 MHz in the pin notes. The precharge latch and the arm flops sampled CEN apart, so a late CEN could arm a read behind a runt precharge (0.19 ns wide at ss, 1.08 V, 85 C with CEN 0.235 ns before CLK), and the arm flops now take the latched request. The arms were cleared through the first reset delay, 1.15 ns at ss, 0.95 V, 0 C, which lost a write released 1.0 ns after RST_N, and they are now cleared by RST_N itself. SEN_B switched off for 0.66 ns inside every write, because the sense enable waited for the write window, and it now takes the write arm.

**The flow's placement repair stopped on RST_N.** Once the arm flops and the latch took RST_N directly, its fanout grew past what the repair accepts, and the repair stopped with RSZ-3006 because some loads are kept delay cells. The registers' synchronous clear now takes RST_N through a kept `buf_2`, so RST_N itself carries only seven loads.

## Whole-macro simulation

**The operating point takes a minute.** Newton iteration fails on the whole macro and ngspice falls back to gmin stepping, which took 67 s at typ. Starting from zero supplies and ramping them instead stopped with a time step too small at 0.78 ns, so the decks keep the operating point.

**A tight relative tolerance doubled the time points.** With `reltol=1e-4` a 40 ns slice of the pattern bench took 809 points against 398 at the default, for the same waveforms. The configuration keeps `method=gear` and the default tolerance, and the macro decks set a maximum step of 0.25 ns in fast mode and 0.5 ns in economy mode.

**The first standby bench did not finish in 30 minutes.** Writing 48 words through the interface in economy mode, then settling, took more time points than a CI run allows, and a floating bitline takes tens of microseconds to settle. The bench now sets the cells by initial condition, one data pattern a run within one deck, settles for 60 us with a 0.5 us maximum step and averages the last 5 us. Writing is covered by the pattern benches. It took 8.5 minutes at the fast corner. The settling time was later cut to 30 us, because a run at the fast corner and 85 C showed every pattern's current within 0.01 % of its final value after 25 us (run records, The CI budget).

**The pattern bench stopped at the fast corner with a time step too small.** At ff, 85 C, 1.32 V the run stopped at 81.7 ns on an internal node of the clock's input buffer. A 1 Tohm shunt from every node to ground (`rshunt=1e12`) lets it pass, and a tighter relative tolerance was not needed. The shunts draw about 1 pA a node at 1 V, a few nA in all by estimate, which is small against the standby figure.

**Two edges of the standby deck merged into one.** The bench generator wrote PWL times with six significant digits, so at 60 us the edges of CEN and two address lines became two points at the same time (60093.8 ns). ngspice stopped there with a time step too small in the first whole sign-off run, and the standby row and the clock-high row gave no value. Times are now written to the picosecond.

**Runs stopped with a time step too small on a quiet input.** In the first whole sign-off run, `sim_fast` at typ stopped at 342 ns and `energy` at typ at 72 ns, both naming CEN, which was not switching. Single runs then stopped in the same way at other instants under every option set tried on them: gear with and without the node shunts, trap, `gmin=1e-15`, a looser `vntol`, and the sparse solver in place of KLU (`access_eco` at slow, 0 C, stopped at 8.7 ns with `gmin=1e-15`). A run of that deck with every node saved showed cells still resolving from near their metastable point at the stop: Q and QB of several cells were between 0.4 and 0.5 V five points before it and moved by up to 0.45 V over those five points. The operating point, found by gmin stepping, leaves the cells there, and a cell that is never written can stay near that point until a word-line edge disturbs it. Every macro deck now starts the cells in the inverse checkerboard and the sense latches with Q high by initial condition, and the options are back to gear with the shunts. A run of `access_eco` at slow, 85 C that then stopped at 206.6 ns, naming the clock buffer's internal node with no source switching, ran to its end once each source reached its buffer through 2 kohm and 20 fF (40 ps) instead of straight from the ideal source, so the decks kept that change.

**Runs still stopped with a time step too small after both changes.** The second whole sign-off run, with both changes, still stopped in three runs of the whole sign-off: `sim_fast` at typ at 192 ns, `pattern_eco` at fs at 229 ns and `access_eco` at slow, 0 C at 163 ns, each naming a bench input (CEN or the RC node of a source). ngspice's convergence test returns at the first node, in matrix order, that fails it, and the bench inputs come first in each deck, so the name does not point at the cause. A run of the `access_eco` deck with every node saved showed, just before the stop, a read-arm flop leaving its reset with internal nodes at 0.2 to 0.5 V, and isolated nodes inside the series stacks of several gates at 0.2 to 0.41 V below ground. The same deck was then run with one option changed at a time: `itl4=100` and `rshunt=1e9` stopped at the same instant, `chgtol=1e-13` stopped earlier, `method=trap` and `abstol=1e-10` ran to the end with the same access time (8.23 ns), and `reltol=1e-4` and `maxord=1` were not run to the end. `abstol=1e-10` had also carried `access_eco` at typ, 0 C past its stop in an earlier run. A third whole sign-off run with `method=gear klu rshunt=1e12 abstol=1e-10` then stopped `pattern_fast` at sf at 73 ns and was ended by hand, and the same options stopped `pattern_eco` at fs at 180 ns in a single run. With `method=trap klu rshunt=1e12 abstol=1e-10`, single runs of four decks that had stopped under other options ran past their stops: `access_eco` at slow, 0 C and `pattern_fast` at sf to their ends with no bit error, `access_fast` at slow, 85 C (an earlier deck, stopped at 27.7 ns under trap alone) to its end, and `pattern_eco` at fs past 238 ns. Trap against gear moved single figures by about 2 % (read energy at typ 1.515 against 1.483 pJ, economy access at slow, 0 C 8.43 against 8.23 ns).

**Trapezoidal integration read a word wrong.** A fourth whole sign-off run with `method=trap klu rshunt=1e12 abstol=1e-10` stopped `pattern_fast` at fast at 82 ns and `pattern_eco` at fast at 319 ns, and `pattern_eco` at typ read the eight ones of one word as zeros, where the gear runs of the first two whole runs had read every word correctly. The run was ended by hand about 10 minutes in, and the wrong word was not examined further. The options went back to `method=gear klu rshunt=1e12`, the set of the second whole run, whose three stops are deterministic (the stop of `access_eco` at slow, 0 C recurred at the same instant, 163.086 ns, when that deck was run again with every node saved) and stand in `signoff/pending` with the figures of the runs that finished. The cause of the stops is not found.

After the fifth whole run, the `access_eco` deck at slow, 0 C that stops at 163 ns under these options was run twice more with one change each: a maximum step of 0.1 ns in place of 0.5 ns, and `reltol=1e-4`. Both ran to the end with no bit error, at 8.34 and 8.18 ns. Neither has been tried on the other stopped decks or in a whole run; `reltol=1e-4` doubled the time points of a pattern deck before (above), and a shorter maximum step costs time in the idle stretches.

**The step control did not see the sense and replica nodes, so steps of 0.25 ns ran across their edges.** A reduced deck (`scripts/stop_rate.py`: the sequencer, decoder, replica and two columns, the other 14 columns' gate loads as capacitors, 15 cycles of reads and writes at a random clock phase and data) stopped in 2 of 24 variants at sf in fast mode with the project's options. Variant 7 stopped at 134.464 ns, 3.1 ns after the clock edge of a read, and stopped at the same instant when it was run again with every node saved. The last three accepted steps were each the full 0.25 ns. Within the last one the replica detector's output (RSB) rose from 0.08 to 0.66 V, RS fell from 1.08 to 0.89 V and the bitline fell from 0.33 to 0.16 V, and the accepted state had internal stack nodes beyond the rails (the sense latch's P1 at 1.33 V with VDD at 1.08 V, flop nodes at 1.25 V, decoder stack nodes at -0.19 to -0.28 V). From that state Newton failed at every step size. Each device's charge is held to the larger of 1e-3 of itself and the charge tolerance (`chgtol`, 1e-14 C), and no device in this macro carries more than a few fC, so the step control judged every small node against a floor ten or more times its own swing. An 8-stage inverter chain shows it: 46 time points at the default, 79 with `chgtol=1e-16` and 120 with `1e-18`, with the same delay within 2 ps. The same deck with the macro instance placed ahead of the sources ran to its end, so the instant of a stop depends on round-off, which is why single decks came and went under every option tried before. A tighter `chgtol=1e-15` ran the variant that had stopped to its end, at 2.1 times the points and 1.7 times the CPU, which the CI budget cannot carry. A 0.1 ns maximum step, in place of 0.25 ns in fast mode and 0.5 ns in economy mode, gave 0 stops in 24 variants at sf in fast mode for 1.7 % more CPU, and in economy mode at the fast corner it ran to its end the variant that had stopped at 0.5 ns (run records, Stop rate). At 0.5 ns another economy variant at the fast corner finished but read bit 0 of word 14 as 0 in all four reads after writing a 1 over a 0, where the same variant at 0.1 ns read every bit correctly: a long step also made a wrong write. Every macro deck now caps the step at 0.1 ns. The cap tightens the step control and loosens nothing. It also moved the fast-mode read access at the slow corner from 4.43 and 4.50 ns to 4.52 and 4.63 ns at 0 and 85 C (first whole sign-off run with the cap), so the longer steps had read the access about 0.1 ns short, and only 0.37 ns of the 5 ns limit is left before the drawn column goes in.

**A loosened step control flipped cells that nothing drove.** With `reltol=1e-4 trtol=70` a whole sign-off run read the eight ones of word 5 in `pattern_eco` at sf as zeros. The cell of row 5 in column 1, written correctly at 104.5 ns, jumped from Q = 0.95 V, QB = 0 to Q = 0.08 V, QB = 0.88 V within one 0.44 ns step at 155.48 ns, with its word lines off and its bitline at VDD, at the instant another cell of the same column flipped under its write. The earlier trap run with `abstol=1e-10` read one word of `pattern_eco` at typ wrong in the same way: sixteen cells holding ones in rows 0 and 10 of the even columns jumped to zero within one 0.437 ns step during a read of row 5. A latch that changes state within one step with nothing driving it is a solver artifact that the loose tolerance accepted, not a write disturb. No run that gives a figure uses `trtol` above 7, `abstol` above 1e-12 or `chgtol` above 1e-14.

**Starting from initial conditions disturbed every cell holding 1.** With `uic` the transient skips the operating point, but the internal gate node that PSP adds to every device starts at 0 V and takes no initial condition. At the first step of `reset_fast` at slow each cell holding 1 fell by about 0.3 V (Q from 1.08 to 0.77 V, back by 0.3 ns), and the word lines rose to 62 to 362 mV in the first 2 ns, however many block nets were given a level. No cell flipped, but the decks keep the operating point (run records, Two-core sign-off).

**A nodeset of the block nets did not shorten the operating point.** Gmin stepping spends its iterations on the routed sequencer's 662 cell-internal nodes, so a guess on the decoder, column and phase lines moved it by up to one stage either way and saved about 10 % over six corners. A guess on every node converges in a few iterations, so the next step is to write the sequencer's internal reset levels where its netlist is written (run records, Two-core sign-off).

## Drawn column

**The first missing-contact fault changed nothing.** Leaving out the contact from a cell's read stack to the bitline did not open anything, because that contact is shared with the mirrored neighbour. The planted fault now leaves out the Q gate-line contact of row 5, which belongs to that cell alone, and LVS reports 138 nets against 137.

**The extracted bitline carries more wire than its estimate.** The drawn column's bitline has 14.9 fF of wiring (5.3 fF to VSS and 2.9 fF to VDD among it) against the schematic's 6 fF estimate, mostly from the Metal2 bitline running about 11 um through the periphery to the sense stage. It was 17.8 fF before the array's VSS track was moved away from the bitline. The macro now simulates the extracted column, and the replica's load of four bitlines carries four times this wiring (59.6 fF in place of a 40 fF estimate).

**The extracted word lines carry four times their estimate.** Each drawn column holds its three word lines in Metal3 across its whole 5.10 um width, with via stacks down to its cells' gates, and its extraction gives 1.89, 1.86 and 2.00 fF on RWL, WWL and WWLB (0.73 fF of RWL's is to the WWL of the same row). That is about 30 fF across 16 columns, against the 8 fF that the schematic macro carried for a whole row, so the macro keeps only a 0.5 fF stub from the row driver to the first column as an estimate. With the extracted column and the replica's load reset, the fast-mode read access at slow, 85 C went from 4.63 to 4.96 ns (`access_fast`, one run each). The model bench then failed twice at the slow corner. In economy mode RWL reached 99 % of the supply only 1.2 ns after its source edge, inside the window where the cell current is taken, and in fast mode the reference's read of 1 had not changed Q when its deck stopped, 1 ns after the clock fell. The current is now taken from 1.5 ns after the edge, and the reference runs 3 ns past the clock's high time.

**What the extraction left as estimates.** The replica's own word line still carries a 3 fF estimate for a row of 16 cells, where a real row now carries about 30 fF of extracted wiring, so the replica's word line rises sooner than a real one and the strobe margin rows carry that difference (worst 0.327 ns at the fast corner in fast mode, run 9). The 12 fF phase-line and 8 fF data-line estimates of the macro also remain, and they overlap the wiring that each extracted column already holds on PRE_B, SEN_B, WE, STROBE and D (1.19 to 3.21 fF a column), which errs slow. The macro decks set the power-up state on the extracted netlist's flat names (`xcell0_q`), so `signoff sim --schematic` no longer runs them.

## Model and sequencer flow

**The bitline capacitance from the charge into VSS was too small.** The part of the bitline's capacitance that returns through the VSS pin does not appear in that charge. The model's bitline capacitance is now the effective value that gives the column's word-line-to-trip time from its read current, 33.6 to 34.4 fF at every corner and mode.

**Capacitors from device sizes doubled the other columns' loads.** The oxide-area estimate gave 21.1 fF of PRE_B load per column against 9.4 to 10.3 fF of switched charge in PSP, and made the model's transistor reference read 2.98 ns at typ in fast mode against 2.86 ns for the whole macro. The reference now takes each load from the switched charge of one column's port.

**The clock tree narrowed the precharge window.** The flow's clock-tree builder put the first clock delay cell on a shorter branch as a sink, which cut the precharge window by about 0.1 ns (-0.104 ns slack at the fast corner). The flow joins that cell to the arm flop's leaf buffer after the tree is built.

**The new write check was paired with the fall of CLK.** Once CLK itself drove the precharge window gate, STA carried the clock through PRE_B into the write window, where a clock ignores exceptions, so the word-line check on the self-timed write compared its hold chain with a window opened by the clock's fall (-10.04 ns of slack in STA of the synthesised netlist with the slow Liberty). The constraints now stop the clock at the window gate's output, so PRE_B and the write chain are timed as data launched by the clock, and the exceptions on the write gates apply.

**The flow's repair moved a constraint and narrowed the precharge window.** The write check misses at the fast corner, and the setup repair worked on its path. It swapped the inputs of the write window gate, which put the exception written for write_armed on PRE_B, and because the check's data path runs through the clock tree to the delay cell, it upsized the tree buffers in front of that cell and split its leaf net. In one `make seq-flow` run the precharge check at the fast corner came to -0.050 ns, against -0.009 ns in the run of the run records with the tree kept as built. The flow now skips pin swaps and gate cloning, checks after routing that every gate input named in the constraints still carries its RTL signal, and keeps the clock tree's buffers and nets as built. The delay cell is still joined to a flop's leaf after the tree is built, now the read-arm flop's, because the window opens on the CLK pin and gains the tree's whole latency there.

**The macro simulated the sequencer without its clock tree.** The benches took the synthesised netlist, in which one clock buffer drives every register, and no wire. They now take the routed block, with one capacitor to VSS for each net's extracted wire (coupling included, 153 fF of the 566 fF). The largest product of a net's wire resistance and capacitance is 5.8 ps, so the resistance is left out. The tree puts three buf_4 stages between the clock buffer and the arm flops and the delay cell that closes the precharge window (0.58 to 0.60 ns from CLK to the registers in the slow Liberty), and the read waits for them. The fast-mode read access at the slow corner went from 4.208 and 4.168 ns to 4.668 and 4.666 ns at 0 and 85 C, which leaves 0.33 ns of the 5 ns limit. The flow's hold repair also put 47 delay cells on the inputs, because their hold was constrained at 0 ns against the tree's 0.72 ns latency at the slow Liberty. The block then held 1,914 devices against 1,366, and one access run took about 55 % more CPU (run records, Routed sequencer). The inputs now must hold 0.8 ns after CLK rises, the least hold in 0.1 ns steps for which the repair placed no delay cell (two cells at 0.7 ns, 23 at 0.5 ns), and the pin notes say so.

**The routed sequencer misses the kit deck's density rules.** The deck's minimum densities (35 % Activ, 15 % GatPoly and 35 % on Metal1 to Metal5) are meant for a whole chip, and it measures them over the whole block. The flow's own fill covers only the core on Metal2 to Metal5 and the top metals, so the routed block held 14.1 % Activ and 9.2 to 22.4 % on Metal1 to Metal5 and gave 7 density markers and nothing else. The seq_flow bench now fills Activ, GatPoly and Metal1 to Metal5 with the kit's filler, keeps the flow's TopMetal1 and TopMetal2 fill, and runs the whole deck on the filled copy (`build/flow/fill/sequencer_filled.gds`). The filler fills only inside an EdgeSeal ring, so the bench rings the block for it and takes the ring out again. With the filler's batch settings the block reaches 32.69 % Activ, 20.86 % GatPoly and 23.1 to 35.0 % metal, which leaves 6 markers (AFil.g, M1.j to M5.j). Fill squares 0.42 um apart would bring every metal layer to 42 to 55 %, but the kit's fixed Activ pattern cannot cover more than 46 % of the free margin around the core, so AFil.g stays in any case (run records, Fill of the routed block). The bench keeps the filler as the kit ships it, and the row stays pending.

The routed netlist is extracted from the flow's SPEF before the kit's fill, so no simulation of the macro includes that fill's capacitance. The filler keeps its squares at least 0.42 um from drawn metal, which by the kit's Magic sidewall figure on Metal2 (40.98 aF/um over a spacing less 0.033 um) is at most 0.21 fF per um of wire with fill along both sides. In the filled layout the largest case is D[4], whose 29 um of Metal2 from the core to the top edge meets fill beside it for 7 um and below and above it on Metal1 and Metal3, about 0.7 fF if the floating squares were tied to ground, against its 2.74 fF of extracted wire.

**STA writes the sequencer's loop arcs as zero delay.** OpenSTA cuts one arc in each timing loop, and the self-timed pulses close such loops: STROBE clocks its own caught copy, and the write and read arms are cleared from their own windows. The SDF that it writes gives the cut arcs (u_strobe_gate A_N, u_arm_clear A, u_write_done A, u_write_end A0 and A1) a delay of 0, and with them the Icarus STROBE pulse was 0.50 ns at typ in fast mode against 0.62 ns in the transistor sequencer. The march bench times those arcs with `report_dcalc` and writes them into the SDF, which gives 0.63 ns. The reset test still runs with the cut arcs at zero.

**The kit has no Liberty at the economy supply.** The march bench runs economy mode on the typical Liberty's delays times the ratio of the transistor sequencer's delays at 1.0 V and at 1.2 V, the mean over CLK to RWL_EN and the STROBE width (1.561 at typ). The economy write window then comes out at 9.98 ns against 9.02 ns in the transistor sequencer, because the hold chain's long delay cells slow less at 1.0 V than the gates and short delay cells of the two paths that set the ratio. The window is still 18 times the cell's write time at 1.0 V.

**The inputs' setup in the pin notes was not what the flow checked.** The constraints let the inputs arrive 2.0 ns after CLK, while the pin notes asked for 1.0 ns of setup before the next edge. Constrained to the pin notes, the routed block missed the latched request's check at the window gate by 0.36 ns at the slow Liberty, under the 1.0 ns allowance between opposite clock edges. The constraints now take the setup and hold of the pin notes, 1.4 ns and 0.8 ns, from the same two numbers (run records, Input hold and setup).
