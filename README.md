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
