# Design notes

Each entry is a failure met while building potbuf, with its cause and the fix. Figures come from the schematic unless an entry says otherwise, and name the deck that made them.

## Bit cell

**A 1 could not be written at the slow corner.** The first cut (INV1 0.15/0.13 PMOS over a 0.5/0.13 NMOS, AX 0.3/0.13) gave a write-1 margin of 11 mV at ss, 0 C, 1.08 V and -20 mV at 0.95 V (`benches/write_margin.sp`, no mismatch). AX lifts Q only to about 0.55 V there, close to INV1's trip point. INV1's NMOS was moved to L 0.18 um, where its drive near threshold at 0 C is higher, INV2's PMOS to L 0.5 um, AX widened to 0.45 um, and INV2's NMOS and the read driver shrunk to unload QB.

**Write margin misses the 60 mV row at slow and sf (attempt 1).** With the sizes above, mean minus 3 sigma over 30 samples at 1.08 V is -2.6 mV at slow and 4.1 mV at sf (sigma about 22 mV), while typ, fast and fs pass with 108 to 253 mV. INV1 pulls QB down too slowly to finish the loop before WWLB returns and INV2's pull-down is restored. The records of every attempt are in `doc/cell_records.md`.

**A longer NMOS channel leaks more.** The kit's NMOS threshold falls as the channel grows (471 pA at L 0.13 um against 5.7 nA at 1 um, W 0.15 um, ff, 85 C, 1.05 V, `benches/ioff_sweep.sp`), so every NMOS that is off in hold stays at L 0.13 um. PMOS leakage falls with length, and off PMOS devices use a longer channel instead.

**Comparisons in an ngspice control block were read as redirections.** `<` and `>` in a `.control` line redirect output to a file, so a bench compared nothing and wrote files named after the threshold. Every comparison uses `lt`, `gt` and `ge`.

## Sequencer and decoder

**The WWLB window barely enclosed the WWL window.** The first cut staggered CUT_EN and WWL_EN by one short delay cell minus an AND gate, and the one-stage WWLB driver is faster than the two-stage WWL driver, which left 39 ps before and 18 ps after at typ. Both stagger steps are now `sg13g2_dlygate4sd3_1`, which gives 0.49 ns and 0.23 ns at typ and 0.62 ns and 0.29 ns at ss, 1.08 V, 0 C.

**DONE reached STROBE through a flip-flop.** The strobe waited for the DONE register's clock-to-Q (0.67 ns at ss). STROBE is now gated by DONE directly, and the register only ends the pulse, which brought DONE to STROBE to 0.46 ns at ss.

**The strobe pulse was too narrow after that change.** It was 0.16 ns at typ. Two short delay cells in series now set the width, 0.30 ns at typ and 0.50 ns at ss.

**The decoder took nearly the whole periphery leakage share.** Off PMOS devices of the output-low drivers at L 0.13 um leaked 239 nA in all at ff, 85 C, 1.05 V. They were lengthened to L 0.25 um and widened to keep their drive, which brought the decoder to 94 nA.

## Whole-macro simulation

**The operating point takes a minute.** Newton iteration fails on the whole macro and ngspice falls back to gmin stepping, which took 67 s at typ. Starting from zero supplies and ramping them instead stopped with a time step too small at 0.78 ns, so the decks keep the operating point.

**A tight relative tolerance doubled the time points.** With `reltol=1e-4` a 40 ns slice of the pattern bench took 809 points against 398 at the default, for the same waveforms. The configuration keeps `method=gear` and the default tolerance, and the macro decks set a maximum step of 0.25 ns in fast mode and 0.5 ns in economy mode.
