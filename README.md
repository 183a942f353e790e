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

The table is the spec table of the sign-off run in CI (`bash .ci/run` on a fresh clone of commit f264eb1, `signoff run signoff/potbuf.toml`, last line SIGNOFF OPEN). Every figure comes from the schematic, with no layout extracted; the rows that name an extracted column are met on the schematic only until the column is drawn. "Not measured" means that the run gave no figure: the sequencer's flow, its tests and the model are not built yet, and ngspice stopped three runs with a time step too small (function_typ, and one corner each of function_eco and read_eco). Each of these stands in `signoff/pending` with its reason and the figures that the finished runs gave. The last five rows are the project's own. The table is copied by hand from `build/signoff/potbuf/spec/table.md` of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole macro, fast mode, checkerboard and inverse over every address, typical corner | at most 0 |  |  |  |  |  | not measured |
| Whole macro writes and reads a pattern, fast mode, every corner | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
| Whole macro writes and reads a pattern, economy mode at vdd_eco, every corner | at most 0 |  |  |  |  |  | not measured |
| Read access, clock edge to latched data, fast mode, slow corner, 1.08 V, extracted column | at most 5 | 4.4979 | ns | slow temp=85 | 4.4253 | 4.4979 | met on the schematic |
| Read access, clock edge to latched data, economy mode, slow corner, 0.95 V, extracted column | at most 12 |  | ns |  |  |  | not measured |
| Hold SNM at 0.95 V, mean minus 3 sigma, worst corner | at least 100 | 279.46 | mV | fast vdd=0.95, 3sigma of 30 samples | 279.46 | 433.44 | met on the schematic |
| Write margin at 1.08 V, mean minus 3 sigma, worst corner | at least 60 | 77.387 | mV | slow vdd=1.08, 3sigma of 30 samples | 77.387 | 451.89 | met on the schematic |
| Standby current of the macro without its sequencer, fast corner, 85 C, 1.05 V | at most 1 | 0.66378 | uA | fast vdd=1.05 | 0.66378 | 0.66378 | met on the schematic |
| Read energy per word without the sequencer, typical corner, 1.2 V | at most 3 | 1.5038 | pJ | typ | 1.5038 | 1.5038 | met on the schematic |
| Economy-mode write margin at 0.95 V, mean minus 3 sigma, worst corner | at least 30 | 49.889 | mV | slow vdd=0.95, 3sigma of 30 samples | 49.889 | 437.22 | met on the schematic (stretch) |
| Real-number model against the extracted column's read access time, worse of both modes | at most 15 |  | % |  |  |  | not measured |
| Sequencer RTL around the real-number model, March C- over every address in both modes | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test in Icarus, outputs left unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the kit's OpenROAD flow, router violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer routed layout, violations of the kit's KLayout DRC deck | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| STROBE rise after the sense trip of a bitline reading 0, one column with its replica, fast mode, mean minus 3 sigma | at least 0 | 0.43375 | ns | fast, 3sigma of 30 samples | 0.43375 | 1.3717 | met on the schematic |
| STROBE rise after the sense trip of a bitline reading 0, one column with its replica, economy mode at vdd_eco, mean minus 3 sigma | at least 0 | 1.1364 | ns | fast, 3sigma of 30 samples | 1.1364 | 4.1274 | met on the schematic |
| One column reads its 0 correctly in every mismatch sample, fast mode | at most 0 | 0 |  | typ sample 1 | 0 | 0 | met on the schematic |
| One column reads its 0 correctly in every mismatch sample, economy mode at vdd_eco | at most 0 | 0 |  | typ sample 1 | 0 | 0 | met on the schematic |
| Q bits lost 5 us after a read of zeros with the clock stopped high, fast corner, 1.05 V | at most 0 | 0 |  | fast vdd=1.05 | 0 | 0 | met on the schematic |

## Operation

A rising CLK edge registers the inputs. In a read, the precharge pulse ends, RWL_EN raises the selected read word line and the replica's own word line, and cells holding 0 discharge their bitlines. When the replica bitline crosses its detector's trip point, DONE ends the word line and starts a STROBE pulse, and the sense latches capture. The read never depends on the clock's high time. In a write, the write drivers put the registered data on every bitline, WWLB of the selected row falls, then its WWL rises until the falling clock edge. WWLB falls before WWL rises and returns after it falls, so the cell's feedback is cut for the whole write and one bitline writes both values.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Rising edge registers the inputs and starts an access |
| CEN | in | Chip enable, active low, registered |
| WEN | in | Write enable, active low, registered (high reads) |
| A[3:0] | in | Word address, registered |
| D[15:0] | in | Write data, registered |
| SPEED | in | 1 fast mode, 0 economy mode, registered |
| RST_N | in | Asynchronous reset of the sequencer, active low, released while CLK is low |
| Q[15:0] | out | Read data from the sense latches, held until the next read |
| VDD | supply | Array and analog periphery |
| VDDL | supply | Sequencer standard cells, at the same voltage as VDD |
| VSS | ground | Common ground |

The sense latches power up in a random state, so Q is undefined until the first read. Change the supply only while CEN is high, and set SPEED to 0 before the supply falls below 1.08 V.

## Getting started

You need the tools of this machine (ngspice, xschem, Yosys, make, Python 3) and the IHP SG13G2 PDK in `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed here and in CI. Only its last line, SIGNOFF PASS, means signed off.

Run the whole macro in fast mode at the typical corner:

    bash scripts/setup.sh && make sim

This run does not finish yet: ngspice stops it at 192 ns with a time step too small, so it prints no bit-error figure. The stop and what was tried are in `doc/design_notes.md` (Whole-macro simulation), and the row stands in `signoff/pending`. Extrapolated from the stopped runs, the whole run would take about 40 CPU minutes (`doc/run_records.md`).

Run the tests (the measurement scripts' tests, then `signoff run` on every configuration in `signoff/`, then the list of open items):

    bash scripts/setup.sh && make test

`make sim MODE=eco CORNER=slow` picks another mode and corner, and `make mc MODE=fast` or `make mc MODE=eco` runs 30 fixed-seed mismatch samples of hold SNM and write margin at the mode's lowest supply.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | Leaf cells as xschem schematics: bitcell, precharge, write_driver, sense, predecoder, row_driver, replica |
| `spice/` | Levels above the leaves: decoder (hand-written), column and potbuf (typed out by `scripts/gen_netlists.py`) |
| `rtl/` | Sequencer in SystemVerilog on sg13g2_stdcell, synthesised by `scripts/synth_sequencer.tcl` and written to SPICE by `scripts/sequencer_spice.py` |
| `benches/` | ngspice testbenches; the macro decks are typed out by `scripts/gen_benches.py` |
| `measure/` | Hold SNM and write margin measurement, with tests in `tests/` |
| `signoff/` | Sign-off configuration, the specification's locked limits and the open items |
| `doc/` | Design review, design notes and bit-cell records |
