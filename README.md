# potbuf

potbuf is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for the packet buffer of a low-power radio transceiver. Each word is one row of 16 single-bitline 8T cells. A series device on WWLB cuts the cell's feedback during a write, so that one bitline writes both values through an NMOS access device. Reads are self-timed by a replica bitline whose load tap follows the SPEED pin, so the strobe tracks the cell current over process, supply and temperature.

| Mode | SPEED | Supply | Clock | Read access (slow corner) |
|---|---|---|---|---|
| Fast | 1 | 1.08 to 1.32 V | 100 MHz | at most 5 ns at 1.08 V |
| Economy | 0 | 0.95 to 1.05 V | 40 MHz | at most 12 ns at 0.95 V |
| Standby | x | 0.95 to 1.05 V | stopped | at most 1 uA at the fast corner, 85 C, 1.05 V |

The macro is specified from 0 to 85 C.

## Block diagram

```
            CLK CEN WEN A[3:0] D[15:0] SPEED RST_N
                               |
                    +----------v----------+   sg13g2_stdcell on VDDL
                    |      sequencer      |<------------------------------+ DONE
                    +---------------------+                               |
       A_L, RPRE_B   |  RWL_EN WWL_EN     |  PRE_B SEN_B WE STROBE D_L    | RWL_EN RPRE_B SPEED_L
                     v  CUT_EN            v                               |
              +---------------+   +-------------------------------+  +---------+
              |    decoder    |   | column 0 ... column 15        |  | replica |
              | 2 predecoders |==>| 16 8T cells on one bitline,   |  | 4 cells |
              | 16 row drivers| WL| precharge, write driver,      |  | + SPEED |
              +---------------+   | sense stage and latch         |  |   tap   |
                                  +---------------+---------------+  +---------+
                                                  v
                                               Q[15:0]
```

The bitlines float while the macro is idle, so a cell leaks only into its own bitline's level. Every access starts with a precharge pulse (PRE_B low) that restores them, and SEN_B enables the sense stages for the access only. The replica bitline is precharged in idle (RPRE_B low), so DONE is low before every read.

## Results

The table is the spec table of the CI run on commit 851178c (`bash .ci/run` on a clean clone with an empty HOME under `taskset -c 2-7`, 80 minutes and 406.2 CPU minutes on six of this machine's cores, `doc/run_records.md` run 13), copied from `build/signoff/potbuf/spec/table.md` of that run. Every macro bench, the column strobe benches and the model's transistor reference simulate the drawn column as Magic extracts it and the sequencer as the OpenROAD flow routes it, with one capacitor for each net's extracted wire, while the decoder, the replica and the leaf cells outside the column come from their schematics. The sign-off command labels those rows "met on the schematic". The column's own configuration (`signoff/column.toml`) ended in SIGNOFF PASS in the same run, and 5 of the 6 planted faults of the macro configuration were caught. The sixth, the replica-tap fault aimed at the model's strobe margin, is a listed miss in `signoff/pending`, because swapping the taps leaves that margin positive. The routed sequencer misses the kit deck's density rules, which apply to a whole chip, by 6 markers with the kit's filler, and that row stands in `signoff/pending` as out of reach after three recorded attempts. The standby row leaves out the sequencer, which draws 1.41 uA from VDDL at the fast corner, 85 C and 1.05 V. The last 18 rows are the project's own. The [datasheet](doc/datasheet.md) gives the figures of run 12, which equal these except the read access times (4.6664 and 4.6506 ns in fast mode, 8.7624 and 8.1703 ns in economy mode), with the timing, the supplies and the plots.

A whole run takes more than two cores can finish within the 120 minutes of a CI run: about 215 minutes at this session's machine speed, because the whole-macro runs of the locked rows alone need 284 CPU minutes (`doc/run_records.md`, Two-core sign-off).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro, fast mode, checkerboard and inverse over every address, typical corner | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Whole macro writes and reads a pattern, fast mode, every corner | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Whole macro writes and reads a pattern, economy mode at vdd_eco, every corner | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Read access, clock edge to latched data, fast mode, slow corner, 1.08 V, extracted column | at most 5 | 4.6622 | ns | slow temp=0 | 4.6507 | 4.6622 | met on the schematic |
| Read access, clock edge to latched data, economy mode, slow corner, 0.95 V, extracted column | at most 12 | 8.7627 | ns | slow temp=0 | 8.1704 | 8.7627 | met on the schematic |
| Hold SNM at 0.95 V, mean minus 3 sigma, worst corner | at least 100 | 279.46 | mV | fast vdd=0.95, 3sigma of 30 samples | 279.46 | 433.44 | met on the schematic |
| Write margin at 1.08 V, mean minus 3 sigma, worst corner | at least 60 | 76.94 | mV | slow vdd=1.08, 3sigma of 30 samples | 76.94 | 451.42 | met on the schematic |
| Standby current of the macro without its sequencer, fast corner, 85 C, 1.05 V | at most 1 | 0.67151 | uA | fast vdd=1.05 | 0.67151 | 0.67151 | met on the schematic |
| Read energy per word without the sequencer, typical corner, 1.2 V | at most 3 | 1.7073 | pJ | typ | 1.7073 | 1.7073 | met on the schematic |
| Economy-mode write margin at 0.95 V, mean minus 3 sigma, worst corner | at least 30 | 47.657 | mV | slow vdd=0.95, 3sigma of 30 samples | 47.657 | 436.12 | met on the schematic (stretch) |
| Real-number model against the extracted column's read access time, worse of both modes | at most 15 | 1.0557 | % | slow | 0.3902 | 1.0557 | met on the schematic |
| Sequencer RTL around the real-number model, March C- over every address in both modes | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Sequencer reset test in Icarus, outputs left unknown after reset | at most 0 | 0 |  | typ | 0 | 0 | met |
| Sequencer through the kit's OpenROAD flow, router violations | at most 0 | 0 |  | typ | 0 | 0 | met |
| Sequencer routed layout, violations of the kit's KLayout DRC deck | at most 0 | 6 |  | typ | 6 | 6 | missed |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 | 0 | ns | typ | 0 | 0 | met |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.2133 | ns | typ | 0.2133 | 0.2133 | met |
| STROBE rise after the sense trip of a bitline reading 0, one column with its replica, fast mode, mean minus 3 sigma | at least 0 | 0.34264 | ns | fast, 3sigma of 10 samples | 0.34264 | 1.1232 | met on the schematic |
| STROBE rise after the sense trip of a bitline reading 0, one column with its replica, economy mode at vdd_eco, mean minus 3 sigma | at least 0 | 1.0157 | ns | fast, 3sigma of 10 samples | 1.0157 | 3.6184 | met on the schematic |
| One column reads its 0 correctly in every mismatch sample, fast mode | at most 0 | 0 |  | typ sample 1 | 0 | 0 | met on the schematic |
| One column reads its 0 correctly in every mismatch sample, economy mode at vdd_eco | at most 0 | 0 |  | typ sample 1 | 0 | 0 | met on the schematic |
| Q bits lost 5 us after a read of zeros with the clock stopped high, fast corner, 1.05 V | at most 0 | 0 |  | fast vdd=1.05 | 0 | 0 | met on the schematic |
| VDD current 20 us into a clock stopped high after a fast-mode write, cells at 0, fast corner, 1.05 V | at most 1 | 0.69689 | uA | fast vdd=1.05 | 0.69689 | 0.69689 | met on the schematic |
| Bits of the written word read back wrong after the clock was stopped high for 20 us, fast corner, 1.05 V | at most 0 | 0 |  | fast vdd=1.05 | 0 | 0 | met on the schematic |
| Real-number model against the column, word line to sense trip of a bitline reading 0, worse of both modes | at most 15 | 3.7475 | % | fast | 1.3882 | 3.7475 | met on the schematic |
| Real-number model, STROBE after the sense trip for a cell 3 sigma slow in read current, worse of both modes | at least 0 | 0.249 | ns | fast | 0.249 | 0.3728 | met on the schematic |
| Cells of the other words changed by RST_N asserted during a fast-mode write, slow corner, 1.08 V | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| Bits read wrong by a read whose clock edge comes 1.0 ns after RST_N rises, fast mode, slow corner, 1.08 V | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| RST_N of the fast-mode reset run falls while the written word's WWL is high and WWLB low | at least 1 | 1 |  | slow | 1 | 1 | met on the schematic |
| Cells of the other words changed by RST_N asserted during an economy-mode write, slow corner, 0.95 V | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| Bits read wrong by a read whose clock edge comes 1.5 ns after RST_N rises, economy mode, slow corner, 0.95 V | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| RST_N of the economy-mode reset run falls while the written word's WWL is high and WWLB low | at least 1 | 1 |  | slow | 1 | 1 | met on the schematic |
| Sequencer RTL around the real-number model, walking ones over every word in both modes | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Sequencer RTL around the real-number model, every word read in the cycle after its write, both modes | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Write margin at 1.08 V with nominal devices, every corner | at least 60 | 133.95 | mV | slow vdd=1.08 | 133.95 | 392.69 | met on the schematic |

## Operation

A rising CLK edge registers the inputs. In a read, the precharge pulse ends, RWL_EN raises the selected read word line and the replica's own word line, and cells holding 0 discharge their bitlines. When the replica bitline crosses its detector's trip point, DONE ends the word line and starts a STROBE pulse, and the sense latches capture. The read never depends on the clock's high time. In a write, the write drivers put the registered data on every bitline, WWLB of the selected row falls, then its WWL rises for a window timed by the sequencer's own delay chain, longer in economy mode. WWLB falls before WWL rises and returns after it falls, so the cell's feedback is cut for the whole write and one bitline writes both values. Neither access depends on the clock's high time, which only re-arms the sequencer, so the clock can stop high or low after any cycle.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Rising edge registers the inputs and starts an access |
| CEN | in | Chip enable, active low, registered |
| WEN | in | Write enable, active low, registered (high reads) |
| A[3:0] | in | Word address, registered |
| D[15:0] | in | Write data, registered |
| SPEED | in | 1 fast mode, 0 economy mode, registered |
| RST_N | in | Asynchronous reset of the sequencer, active low, released while CLK is low and at least 1.0 ns before CLK rises (1.5 ns below 1.08 V) |
| Q[15:0] | out | Read data from the sense latches, held until the next read |
| VDD | supply | Array and analog periphery |
| VDDL | supply | Sequencer standard cells, at the same voltage as VDD |
| VSS | ground | Common ground |

The sense latches power up in a random state, so Q is undefined until the first read. CEN, WEN, A, D and SPEED must be stable from at least 1.4 ns before CLK rises until 0.8 ns after it. The hold time covers the clock tree's latency to the input registers, so the block needs no delay cells on its inputs. With SPEED at 1 the clock may run at up to 100 MHz, and with SPEED at 0 at up to 40 MHz, because an economy-mode write holds its word line for up to 13 ns at the slow corner. Change the supply only while CEN is high. Slow the clock to 40 MHz and set SPEED to 0 before the supply falls below 1.08 V, and raise SPEED again only once the supply is back above 1.08 V.

## Getting started

You need the tools of this machine (ngspice, xschem, Yosys, make, Python 3) and the IHP SG13G2 PDK in `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed here and in CI. Only its last line, SIGNOFF PASS, means signed off.

Run the whole macro in fast mode at the typical corner:

    bash scripts/setup.sh && make sim

It writes the checkerboard and its inverse to all 16 words and reads them back, and prints the bit errors. It takes about 61 CPU minutes (run 13).

Run the tests (the measurement scripts' tests, then `signoff run` on every configuration in `signoff/`, then the list of open items):

    bash scripts/setup.sh && make test

`make sim MODE=eco CORNER=slow` picks another mode and corner, and `make mc MODE=fast` or `make mc MODE=eco` runs 30 fixed-seed mismatch samples of hold SNM and write margin at the mode's lowest supply. Other targets:

| Target | What it does |
|---|---|
| `make column` | Draws the column slice in Magic, checks the kit's LU.b and wide-metal spacing rules with the project's own script, and runs `signoff/column.toml` (KLayout DRC, netgen LVS, extraction and `column_rw` at every corner) |
| `make model CORNER=slow` | Fits the real-number model from block decks and compares it with the transistor read path at one corner |
| `make march` | Runs March C-, walking ones and a write followed by a read of each word, in both modes, on the sequencer RTL around the array model at the typical corner |
| `make datasheet` | Builds `doc/datasheet.md` and its plots from the last sign-off runs (making them first where they are missing) and from runs of its own: read access against supply, standby current against temperature and the butterfly curve, about 85 CPU minutes beside the sign-off (the runs listed at the end of the datasheet) |
| `make seq-reset` | Resets the sequencer RTL in Icarus with the kit's slow and fast cell delays and counts unknown outputs |
| `make seq-flow` | Runs the sequencer through the kit's OpenROAD flow if the RTL or the flow configuration changed since the last run, fills the routed layout with the kit's filler, then prints router and DRC violations, the layer densities and the worst slack |
| `make seq-leakage` | Sums the sequencer's library leakage |
| `make stoprate STOP_TAG=name` | Counts the reduced read-path decks that ngspice stops, in 24 variants of clock phase and data |

## Drawn column

The column slice (16 bit cells, precharge, write driver and sense stage) is drawn by `scripts/draw_column.py`, which places the bit cell's rectangles and contacts by hand, steps the cell 16 times with every other cell mirrored, and puts the periphery below the array. It is 5.10 um by 48.91 um (249.4 um^2), and the bit cell is 5.10 um by 1.55 um (7.9 um^2). Its extracted bitline carries 14.9 fF of wiring, against the 6 fF that the schematic column carried as an estimate. The macro configuration lists the column as a drawn cell, so every macro bench, the column strobe benches and the model bench simulate its extracted netlist.

![Drawn column](doc/column_layout.png)

## Model and sequencer

`rtl/potbuf_model.sv` models the macro with real-valued timing: CLK to the read word line, the bitline falling at the cell's read current into its capacitance down to the sense trip point, the replica delay of each mode, and DONE to latched Q. A strobe that comes before the bitline has tripped its sense stage latches the precharged 1. Its parameters come from short block decks at the corner under test, and the `model` bench compares it with a transistor read path (sequencer, decoder, replica and one column). The `model_margin` bench fits the same parameters without the transistor read path and gives the model's STROBE margin for a cell 3 sigma slow in read current, so the faults aimed at that margin rerun the block decks alone. The model carries no standby current or read energy, because no block deck gives them. The `standby` and `energy` benches measure both on the whole macro.

`make march` runs the sequencer RTL in Icarus around `rtl/potbuf_array.sv`, a real-number model of the array that takes the sequencer's phase outputs and returns DONE and Q. In the array a bitline of a cell holding 0 falls at the cell's read current into the bitline capacitance, the sense stage trips at V_TRIP, the replica raises DONE after its delay for the latched SPEED_L, and a write takes only when its word-line window, inside the cut and the drivers, lasts the cell's write time. The latch takes the sense output at the STROBE rise, so a STROBE ahead of the trip latches the precharged 1. The array counts a failure, with a message, for a precharge pulse shorter than the bitline's restore time (0 V to 90 %), a STROBE pulse shorter than the latch's STROBE-to-Q delay, a replica precharge shorter than its restore time, and any overlap of precharge, write drivers and word lines.

The bench runs the model bench's block decks and one precharge deck (`benches/model/precharge.sp`) at the typical corner and fits the array's parameters from them. The kit's cell models have no delays of their own, so the RTL runs with `-gspecify` and an SDF that OpenSTA writes from the kit's typical Liberty (1.2 V, 25 C), with the array's loads on the sequencer's outputs. No Liberty is characterised at 1.0 V, so economy mode runs on the same delays times the ratio of the transistor sequencer's delays at 1.0 V and 1.2 V (1.561). Each mode runs March C- (up w0; up r0 w1; up r1 w0; down r0 w1; down r1 w0; up r0, with words of zeros and ones), walking ones (each word in turn holds a single one while every word is read back), and a write followed at once by a read of the same word with a pattern and its inverse. Q is checked just before the next rising edge. The rows are `logic_bench` (`failures`), `logic_walking` and `logic_write_read`, at the typical corner only. A run took 2.5 CPU minutes.

| Figure at typ | Fast mode, 100 MHz | Economy mode, 40 MHz |
|---|---|---|
| March C- failures in 80 reads | 0 | 0 |
| Walking-ones failures in 256 reads | 0 | 0 |
| Write-then-read failures in 32 reads | 0 | 0 |
| Access, CLK to Q | 2.578 ns | 4.851 ns |
| STROBE after the sense trip | 0.419 ns | 1.544 ns |
| Precharge pulse less the bitline's restore time | 0.142 ns | 0.205 ns |
| STROBE pulse less the latch's capture time | 0.311 ns | 0.509 ns |
| Write window less the cell's write time | 2.650 ns | 9.430 ns |

The planted fault `strobe_early` raises STROBE on the delayed clock without waiting for DONE. With it the march bench reads every 0 as a 1 (96 March C- failures over both modes, STROBE 1.20 ns ahead of the trip).

The sequencer goes through the kit's OpenROAD flow (`flow/sequencer/`). `make netlists` runs the flow once in `build/flow` and writes the routed block to SPICE with its clock tree, repair buffers and tie cells, and with the extracted wire capacitance of each net as one capacitor to VSS (`build/netlist/sequencer_routed.spice`). Every bench that simulates the sequencer, the column benches' strobe path among them, takes that netlist. The seq_flow bench judges the same run, and it fails if the RTL, a file of `flow/sequencer/` or the flow script has changed since the run was made, so you must run `make netlists` after such a change. The library leakage of the routed sequencer, the sum over its cells from the kit's Liberty at fast_1p32V_m40C, the only fast-process view, is 0.066 uA (0.171 uA at slow_1p08V_125C). The Liberty has no hot fast view, and at transistor level the standby run draws 1.41 uA from VDDL at the fast corner, 85 C and 1.05 V, twice the array's 0.67 uA. The standby row of the results leaves the sequencer out, so budget both currents for the whole macro (datasheet, Standby current).

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: bitcell, precharge, write_driver, sense, predecoder, row_driver, replica |
| `spice/` | Levels above the leaves: decoder (hand-written), the column as drawn and potbuf (typed out by `scripts/gen_netlists.py`) |
| `rtl/` | Sequencer in SystemVerilog on sg13g2_stdcell, synthesised by `scripts/synth_sequencer.tcl` and written to SPICE by `scripts/sequencer_spice.py`, routed by the flow and written with its wiring by `scripts/routed_spice.py`; the real-number model and the array model of the march bench |
| `flow/` | The sequencer's OpenROAD flow configuration and constraints, run by `scripts/seq_flow.py` |
| `benches/` | ngspice testbenches; the macro decks are typed out by `scripts/gen_benches.py`; the model's block decks and the Icarus testbenches of the model and march benches in `benches/model/` |
| `measure/` | Hold SNM and write margin measurement, with tests in `tests/` |
| `signoff/` | Sign-off configuration, the specification's locked limits and the open items |
| `doc/` | Design review, design notes, run records, bit-cell records and the column's picture |
