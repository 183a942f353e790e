Design review
=============

The plan was read against the specification for failing cases in normal
operation, at the limits of supply, temperature and process, in mode changes
and in reset. Each row gives the case, its severity, the change made and the
run that covers it. A covering run that is not built yet is named as such and
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A slow word-line ramp credits the write of a 1 with subthreshold
       charging that a real 2.5 ns word line does not have, so the ramp
       margin at sf, 0 C, 1.08 V reads 75 to 150 mV high.
     - serious
     - Write margin is a pulse of the shortest word-line window (2.5 ns
       fast, 8 ns economy) with WWLB low around it, and the pulse level is
       found by bisection within each mismatch sample.
     - ``write_margin`` bench; pulse against ramp at sf recorded in
       ``doc/cell_records.md``.
   * - Standby at ff, 85 C, 1.05 V with every word 0 reaches about 1.05 uA
       when cells are budgeted on the average state, and a replica tap made
       of drains with sources at VSS adds more leaking width than the array.
     - serious
     - Cells are budgeted in the all-zero state, the tap devices have source
       tied to drain and gate at VSS, and channel lengths come from an
       off-current sweep at ff and 85 C. The write-margin cell needs AX at
       L 0.2 um and then leaks 3.86 nA holding 0 on a precharged bitline, so
       the bitlines float in idle cycles and are precharged at the start of
       each access.
     - ``standby`` bench (all zeros, all ones and a checkerboard, the worst is
       the figure); off-current sweep in ``doc/cell_records.md``.
   * - A 64-cycle whole-macro transient at an inverter chain's point density
       takes about 96 CPU minutes, past the CI budget.
     - serious
     - Point density is measured on the first cut, each macro deck sets its
       maximum step and saves only the nodes it measures, and pattern
       benches use the four words that cover every predecoder line.
     - CPU time of every bench and wall time of the CI run, recorded in
       ``doc/run_records.md``.
   * - A read that closes on the falling clock edge latches after a 4.0 ns
       high time at slow, 85 C, so a 0 reads as 1; a clock stopped high
       leaves the latch open while leakage lifts the bitline.
     - serious
     - The read is self-timed. DONE starts a STROBE pulse, the latch holds
       when it ends and precharge returns then. The falling clock edge only
       re-arms the sequencer.
     - ``access_fast`` and ``access_eco`` at the shortest high time and both
       temperatures; the ``standby`` bench stops the clock high after a read
       of zeros and checks Q 5 us later.
   * - RST_N falling during a write clears the address while the enables are
       still on, so row 0 is briefly selected under an open word line.
     - moderate
     - RST_N forces the phase enables idle at once, word lines first, and the
       input registers clear only on the clock while RST_N is held.
     - ``seq_reset`` (row ``logic_reset``), which resets the RTL with the
       kit's slow and fast cell delays from every X, during a write and
       during a read, and counts unknown outputs and enables that fall out
       of order; ``reset_fast`` and ``reset_eco`` (rows
       ``reset_write_cells_fast`` and ``reset_write_cells_eco``), which
       assert RST_N inside the write window of one word at the slow corner
       and count the cells of the other 15 words that changed.
   * - The strobe margin is never held by a figure: with the replica sized
       for 25 fF per bitline and a drawn column at 40 fF, the slowest cell
       misreads while the access time and every row still pass.
     - serious
     - One column with its replica is read at every corner in both modes
       with 10 mismatch samples, and the margin from the sense trip of a
       bitline reading 0 to STROBE is held at mean minus 3 sigma. The
       replica copies the column's devices, so its load follows the cell.
       The same bench runs on the extracted column once it is drawn.
     - ``column_fast`` and ``column_eco``, rows ``strobe_margin_fast``,
       ``strobe_margin_eco``, ``column_read_fast`` and ``column_read_eco``
       of the project's configuration. The extracted version is pending
       with the column layout.
   * - The whole-macro benches simulate the synthesised sequencer, not the
       routed one, whose clock tree can delay the registers past the
       delayed clock and open a word line on a changing address.
     - serious
     - Every bench that simulates the sequencer takes the flow's netlist,
       with its clock tree, repair buffers and tie cells and one capacitor
       for each net's extracted wire. The tree adds about 0.46 ns to the
       fast-mode read at the slow corner.
     - Every macro bench, the model's transistor reference and the column
       benches' strobe path; ``doc/run_records.md`` (Routed sequencer).
   * - The standby fallback (bitlines floating in idle) saves nothing while
       the half-keeper still feeds the bitline, and a weaker keeper lets BL
       sag to mid-supply where 16 sense inverters conduct.
     - moderate
     - The fallback is now the design. The sense stage has an enable (SEN_B)
       that cuts the half-keeper and the skewed inverter's pull-up in idle
       and holds its output low, and the write driver's pull-up devices are
       both off in idle.
     - ``standby`` bench; the floating-column runs in ``doc/design_notes.md``.
   * - Whole-macro runs stop with a time step too small, and no option set
       tried held: each change moved the stops to other decks.
     - serious
     - The charge tolerance floor hid the sense and replica nodes from the
       step control, so 0.25 and 0.5 ns steps ran across their edges and
       left nodes beyond the rails. Every macro deck caps the step at 0.1 ns.
       A loosened step control is never used for a figure, because it let
       undriven cells flip.
     - Stop rate of ``scripts/stop_rate.py`` (2 of 24 before, 0 of 24
       after, in ``doc/run_records.md``) and the whole sign-off runs recorded
       there.
   * - Read access at slow, 85 C is 4.50 ns of 5 ns on the schematic (4.63 ns
       with the 0.1 ns step cap), and the drawn column adds bitline and
       word-line capacitance.
     - serious
     - A latch holds the access request through the clock's high phase, so
       the precharge window opens on the CLK pin itself (PRE_B falls at
       0.45 ns in place of 0.83 ns), and one short delay cell closes it after
       0.43 ns, against a restore of 0.27 ns to 90 % of the supply. The read
       takes 3.87 ns on the schematic and 4.17 ns on the extracted column.
       This changes where the precharge starts, so it went to a fresh
       reviewer with the self-timed write (rows below).
     - ``access_fast`` at slow, 0 and 85 C (``read_fast``); phase times
       before and after in ``doc/run_records.md`` (Read access recovery).
   * - The column benches carry a hand-written copy of the strobe gates,
       which can drift from the RTL while the strobe rows still pass.
     - moderate
     - ``scripts/strobe_path.py`` cuts the fan-in cone of STROBE from the
       synthesised sequencer at build time, and the column benches
       instantiate it.
     - ``column_fast`` and ``column_eco`` on the generated
       ``build/netlist/strobe_path.spice``.
   * - The leaf schematics were typed out by scripts, so the schematic was
       not the source.
     - minor
     - The ``.sch`` files are the sources. The three writers and their
       tests are gone.
     - ``make netlists`` netlists them with xschem.
   * - A clock stopped high after a write holds the write window open, and
       the macro then draws 1.11 uA at the fast corner, 85 C, 1.05 V.
     - moderate
     - A write-arm flop opens the window and a chain of delay cells, one tap
       for each mode, clears it, so the clock's high time only re-arms the
       write. The word-line window is at least the write margin's pulse
       (2.5 ns at 1.08 V, 8 ns at 0.95 V) at the fast corner, and the flow
       times it with a check of its own.
     - ``standby_write_high`` bench, rows ``write_high_idd`` (0.697 uA at
       the fast corner, 85 C, 1.05 V) and ``write_high_data``;
       ``seq_flow`` write check; windows in ``doc/run_records.md`` (Read
       access recovery).
   * - Second review, of the precharge and self-timed write change: with
       SPEED at 0 and the clock still at 100 MHz, the next clock edge finds
       an economy write still open and loads the next address and data
       under it.
     - serious
     - Economy mode is specified for 40 MHz, and the pin notes now say so:
       the clock must be slowed to 40 MHz before SPEED falls. An interlock
       that holds the registers during a write was not built.
     - README (Pins); ``pattern_eco`` and ``access_eco`` run economy mode at
       40 MHz.
   * - Second review: CEN was sampled twice, by the precharge request latch
       and by the arm flops, so a late CEN could arm a read behind a short
       or missing precharge pulse (0.19 ns window with CEN 0.235 ns before
       CLK at ss, 1.08 V, 85 C).
     - moderate
     - Both arm flops take the latched request, so they agree with the
       precharge window. The inputs must be stable 1.4 ns before CLK rises
       (the full window needs 0.41 ns at ss, 1.08 V, 85 C), and the flow
       checks the latched request's setup at the window gate. The first
       value, 1.0 ns, was not what the flow checked: its constraints let the
       inputs arrive 2.0 ns after CLK, and with 1.0 ns the routed block
       missed the window gate's check by 0.36 ns at the slow Liberty, under
       the 1.0 ns allowance between opposite clock edges. The constraints
       now take the setup of the pin notes. The economy supply was not run
       for this case.
     - ``seq_flow`` (latched request setup check); README (Pins).
   * - Second review: the arm flops were cleared through the first reset
       delay stage, which takes 1.15 ns at ss, 0.95 V, 0 C, so a write
       released 1.0 ns after RST_N was lost.
     - moderate
     - The arm flops are cleared by RST_N directly, since the word lines
       already fall on RST_N. The longest recovery path is now the
       registers' clear, 0.81 ns at the slow Liberty, and the pin notes give
       1.5 ns below 1.08 V.
     - ``seq_flow`` (``reset_recovery_ns``); ``reset_fast`` and ``reset_eco``
       (rows ``reset_recovery_fast`` and ``reset_recovery_eco``), a read
       whose clock edge comes 1.0 ns (fast mode, 1.08 V) or 1.5 ns (economy
       mode, 0.95 V) after RST_N rises, at the slow corner.
   * - Second review: the flow's clock-tree repair, its write word-line check,
       the reset fault patch and the model still assumed a write that ends on
       the clock's fall.
     - moderate
     - The tree repair ties the precharge delay cell to the read arm's leaf,
       the flow checks the hold chain's width, the fault patch applies to the
       new RTL, and the model times the write from its word-line window.
     - ``seq_flow``, ``seq_reset``, the ``speed_l_reset`` fault and the
       ``model`` bench.
   * - Second review: the word-line window is shorter than the write-margin
       pulse at the top of each supply range (2.08 ns at ff, 1.32 V, 0 C and
       6.44 ns at ff, 1.05 V, 0 C).
     - minor
     - The cell writes faster there. The write margin with those shorter
       pulses is 366 mV (1.9 ns at ff, 1.32 V, 0 C) and 249 mV (6 ns at ff,
       1.05 V, 0 C), mean minus 3 sigma over 30 samples.
     - ``doc/run_records.md`` (Read access recovery).
   * - Second review: SEN_B switched off for 0.66 ns inside every write,
       because the sense enable waited for the write window.
     - minor
     - The sense and decoder enables take the write arm, which is high from
       the clock edge.
     - Read-path slice runs in ``doc/run_records.md`` (SEN_B stays on
       through the write).
   * - The whole CI grows past its CPU budget, and a later machine may have
       only 2 cores.
     - moderate
     - The cut-on-WWL fault reruns a nominal row, the project's column rows
       take 10 samples, every macro deck has one reset cycle and starts half
       a period earlier, the write-margin search stops at a 5 mV bracket,
       and the standby and energy decks lost idle time they did not measure.
       The budget is still missed: run 9, with the extracted column, the
       self-timed write's standby deck and the replica-tap fault, took 257.8
       CPU minutes against 200 (46 minutes on 8 cores, about 129 on 2). The
       largest fixed cost left, the operating point of every macro run, and
       the economy decks' idle stretches at the 0.1 ns step are named there
       as the next cuts; each changes the numerical path and needs its own
       stop-rate and whole-run check.
     - ``doc/run_records.md`` (The CI budget; CPU time of run 9; CPU time of
       run 12; Budget after the routed sequencer). Not met: run 12 took
       369.8 CPU minutes.
   * - The model's access check cannot see the bitline, because the read
       access runs through the replica.
     - serious
     - Every model parameter comes from its own block deck, and the fit never
       reads the run that it is compared with. Two rows of the project's own
       hold the model's word-line-to-trip time against the column within
       15 % and its strobe margin for a cell 3 sigma slow at 0 ns or more.
     - ``model`` bench, rows ``model_access``, ``model_bitline`` and
       ``model_strobe_margin``, at every corner on the schematic column.
   * - No circuit fault is caught through the model.
     - serious
     - The replica-tap patch is entered a second time, aimed at the model's
       strobe margin row. It is not caught there, because the economy tap
       only adds margin: with the taps swapped, the margin of a cell
       3 sigma slow stays at 0.30, 0.32 and 0.37 ns at fast, slow and sf.
     - Fault ``replica_tap_model``, a listed miss in ``signoff/pending``;
       model bench runs on a patched copy in ``doc/run_records.md``.
   * - The model bench adds two whole-macro access runs at every corner.
     - moderate
     - The model's transistor reference is a read path of the sequencer,
       decoder, replica and one column, with the other columns' loads as
       capacitors, about 35 s of CPU for each mode.
     - ``model`` bench; CPU in ``doc/run_records.md``.
   * - The staged reset reaches the read-arm flop about 0.7 ns after RST_N
       rises, so a reset released just before CLK meets no recovery time.
     - serious
     - RST_N is constrained to rise at least 1.0 ns before CLK, from the
       routed block's recovery path (0.81 ns at the slow corner).
     - ``seq_flow`` slack rows; ``reset_fast`` and ``reset_eco`` (rows
       ``reset_recovery_fast`` and ``reset_recovery_eco``).
   * - March C- on zero-delay cell models gives zero-width precharge and
       strobe pulses.
     - serious
     - The march bench runs the RTL with SDF delays from the kit's typical
       Liberty, with the array's loads on the outputs and the economy-mode
       delays scaled to 1.0 V from the transistor sequencer. The SDF times
       the RTL's named cells, not the routed block, so the clock tree's
       latency is missing: CLK to RWL_EN is 0.76 ns against the routed
       transistor sequencer's 1.03 ns at typ, while the STROBE width and the
       write window agree within 7 %. The array model flags a precharge pulse
       shorter than the bitline's restore time and a STROBE pulse shorter
       than the latch's capture time.
     - ``march`` bench, rows ``logic_bench``, ``logic_walking`` and
       ``logic_write_read``, and the ``strobe_early`` fault.
   * - The routed block's clock tree delays the input registers by 0.72 ns at
       the slow Liberty, so with a hold of 0 ns at the inputs the flow put 47
       delay cells on them, a third of the block's devices.
     - moderate
     - The inputs must hold 0.8 ns after CLK rises, the least hold in 0.1 ns
       steps for which the flow places no delay cell on them, and the pin
       notes say so.
     - ``seq_flow`` (hold slack with the input hold); ``doc/run_records.md``
       (Routed sequencer).
   * - The standby row leaves out the sequencer, which draws 1.2 uA from VDDL
       at ff, 85 C, 1.05 V in the standby run, more than the array.
     - moderate
     - None in the circuit yet. The datasheet and README give the
       sequencer's current beside the standby figure, so a user can budget
       the whole macro.
     - ``standby`` bench (``idd_sequencer_ua``); datasheet.

   * - The model took its standby current and read energy from constants of
       the first cut (0.664 uA and 1.504 pJ), while the sign-off runs gave
       0.672 uA and 1.707 pJ, so the model's figures drifted from the
       transistors unseen.
     - moderate
     - Both constants are taken out of the model. No block deck that CI
       runs gives them, and the macro's own standby and energy rows carry
       the figures. The model now stops on a cell with no read current
       left, since a negative bitline time would pass any margin.
     - ``tests/test_model_margin.py``; the ``model`` and ``model_margin``
       benches at every corner.
   * - The only circuit fault aimed at the model is a listed miss, and the
       replica-tap fault is caught by ``read_fast`` with 0.64 ns to spare,
       which a faster macro would shrink.
     - moderate
     - A second circuit fault swaps the sense stage's device sizes in the
       schematic and the drawn column, so the stage trips low. The model's
       strobe margin goes negative at every corner (-0.87 ns at fast to
       -1.53 ns at slow), and so does the column's (-0.44 to -0.91 ns). The
       fault is aimed at the column's strobe margin, the shortest bench
       that catches it. The column decks now count a read that leaves Q
       high as a read error without timing Q, so a wrong read gives figures
       in place of a void run.
     - Fault ``sense_skew`` on ``strobe_margin_fast``; ``model_margin`` on
       patched copies in ``doc/run_records.md`` (Two-core sign-off).
   * - Time-outs shorter than three times a run's CPU on a two-core machine
       void runs when the machine is shared: the model bench passed its
       10-minute time-out in an 8-core run.
     - moderate
     - Every bench's time-out is at least three times its CPU on two cores
       at the slower speed of this machine in run 14 (``sim_fast`` 190
       minutes, ``pattern_eco`` 65, ``pattern_fast`` 55, ``model`` 20,
       ``model_margin`` 12, ``march`` 12).
     - ``signoff/potbuf.toml``; CPU by bench in ``doc/run_records.md``
       (Two-core sign-off).
   * - The locked limits changed: ``logic_drc`` carries its three recorded
       fill attempts as out of reach.
     - minor
     - The locked file is copied unchanged into ``signoff/``.
     - ``lock`` check of every sign-off run.
   * - A whole CI run takes 163 minutes on two cores, past the 120 minutes
       after which nothing lands, and CI may run on a two-core machine.
     - serious
     - The access decks time both reads in five cycles, the write-margin
       search for 0 stops once 0 writes below the level that wrote 1, and
       the margin fault
       reruns a bench without the transistor reference. A start without
       gmin stepping (``uic``) disturbed the cells and was not kept, a
       nodeset of the nets outside the sequencer saved 10 % of the operating
       point, and pacing the step by PWL corners doubles the points where it
       paces. Not met: run 13 took 406.2 CPU minutes, about 215 minutes on
       two cores at this session's machine speed, and the locked rows'
       whole-macro runs alone need 284.
     - ``doc/run_records.md`` (Two-core sign-off); ``two_core_ci`` in
       ``signoff/pending``.
