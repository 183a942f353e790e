# Bit cell records

The bit cell is the single-bitline 8T cell in `cells/bitcell.sch`. Every figure on this page comes from the schematic netlist with the kit's PSP models. Where a figure comes from a development deck, you run that deck with plain ngspice from a folder that holds the kit's `.spiceinit`, with `PDK_ROOT` and `ROOT` (the project root) exported.

The cell now carries the sizes of the third attempt, at the end of this page. The sections from Sizes to Pulse against ramp record the first attempt. For the second and third attempts, the mismatch figures come from `benches/write_margin.sp` and `benches/hold_snm.sp` run with plain ngspice on the kit's `mos_*_mismatch` sections with `.option seed=N` for seeds 1 to 30, as in the first attempt, and the leakage comes from `benches/ioff_sweep.sp` with the attempt's netlist in place of the cell. Every write margin below is set by writing a 1, in every sample.

## Sizes

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MP1 | INV1 pull-up | 0.15 | 0.13 |
| MN1 | INV1 pull-down | 0.25 | 0.18 |
| MP2 | INV2 pull-up | 0.15 | 0.50 |
| MN2 | INV2 pull-down | 0.15 | 0.13 |
| MCUT | feedback cut (WWLB) | 0.30 | 0.13 |
| MAX | write access (WWL) | 0.45 | 0.13 |
| MRA | read access (RWL) | 0.20 | 0.13 |
| MRD | read driver (QB) | 0.20 | 0.13 |

Junction areas assume a 0.24 um diffusion beside each gate.

## Off-current against channel length

The table comes from `benches/ioff_sweep.sp` at ff, 85 C and 1.05 V, with one device of W = 0.15 um off under full drain bias. The NMOS leaks more as its channel grows, because its threshold falls with length in this kit, so the NMOS devices that are off in hold keep L = 0.13 um. MN1 is the exception at 0.18 um, where its drive near threshold at the slow corner rises faster than its leakage. The PMOS leaks less with length, so MP2, which is off while the cell holds 0, has L = 0.5 um.

| L (um) | NMOS off-current (pA) | PMOS off-current (pA) |
|---|---|---|
| 0.13 | 471 | 581 |
| 0.16 | 779 | 525 |
| 0.18 | 1086 | 464 |
| 0.20 | 1436 | 408 |
| 0.25 | 2362 | 301 |
| 0.30 | 3217 | 234 |
| 0.40 | 4485 | 158 |
| 0.50 | 5228 | 119 |
| 0.70 | 5797 | 81 |
| 1.00 | 5738 | 55 |

Note that width matters as well. At L = 0.13 um an NMOS of 0.2 to 0.3 um leaks no more than one of 0.15 um, which is why MRA is 0.2 um wide.

## Standby leakage

The same deck holds one cell at 0 and one at 1 (BL and WWLB high, WWL and RWL low), lets them settle for 20 ns and averages the current drawn from VDD, BL and WWLB over the next 10 ns.

| State | Leakage at ff, 85 C, 1.05 V (nA) | Limit (nA) |
|---|---|---|
| Holding 0 | 2.25 | 2.3 |
| Holding 1 | 1.22 | 2.3 |

## Hold SNM

Hold SNM is taken by `benches/hold_snm.sp` through `signoff sim` at 0.95 V with 30 mismatch samples (seeds 1 to 30) at each corner. The smaller lobe is the one with Q low at every corner, because INV1 is skewed low.

| Corner | Mean (mV) | Sigma (mV) | Mean minus 3 sigma (mV) |
|---|---|---|---|
| typ | 387.6 | 9.8 | 358.3 |
| slow | 405.2 | 11.0 | 372.2 |
| fast | 316.5 | 15.8 | 268.9 |
| sf | 401.7 | 6.3 | 382.7 |
| fs | 342.3 | 13.5 | 301.8 |

The specification's limit of 100 mV is met at every corner.

## Write margin

Write margin is taken by `benches/write_margin.sp`, run with plain ngspice on the kit's mismatch model sections with seeds 1 to 30, because `signoff sim` starts many simulations at once. Writing a 1 sets the margin in every sample. Economy mode was run at the slow and sf corners only.

| Corner | Supply (V) | Mean (mV) | Sigma (mV) | Mean minus 3 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|
| typ | 1.08 | 174.4 | 21.9 | 108.7 | 60 |
| slow | 1.08 | 65.5 | 22.7 | -2.6 | 60 |
| fast | 1.08 | 320.5 | 22.6 | 252.8 | 60 |
| sf | 1.08 | 70.2 | 22.0 | 4.1 | 60 |
| fs | 1.08 | 316.1 | 22.0 | 250.2 | 60 |
| slow | 0.95 | 40.7 | 23.5 | -29.8 | 30 (stretch) |
| sf | 0.95 | 48.2 | 21.7 | -16.9 | 30 (stretch) |

The binding row is not met at the slow and sf corners (0 C). At those corners AX lifts Q only to about 0.55 V, near INV1's trip, and MN1 discharges QB too slowly to finish the loop before WWLB returns and INV2's pull-down is restored. The sizes that would fix it (a longer AX, a wider or longer MN1) exceed the 2.3 nA cell leakage line while the bitlines stay precharged in standby.

## Pulse against ramp

`benches/write_ramp.sp` raises WWL at 1 V/us with WWLB held low and takes the word-line level at which QB crosses half the supply. At sf, 0 C and 1.08 V without mismatch, the ramp gives a write-1 margin of 178 mV, where the pulsed search of `benches/write_margin.sp` gives 69 mV. The ramp credits AX with the time to charge Q below threshold, which a 2.5 ns word line does not give, so it overstates the margin by about 110 mV. The write-0 margin by the ramp is 414 mV.

## Second attempt

The second attempt looked for write margin inside the 2.3 nA line. Each change below was made alone to the first attempt's sizes and run without mismatch through `benches/write_margin.sp` at 1.08 V, with the leakage holding 0 measured as in `benches/ioff_sweep.sp` (ff, 85 C, 1.05 V).

| Change | Leakage holding 0 (nA) | Write margin, slow (mV) | Write margin, sf (mV) |
|---|---|---|---|
| none (first attempt) | 2.25 | 63.9 | 69.3 |
| MP1 L 0.3 | 2.25 | 54.4 | 93.5 |
| MP1 L 0.5 | 2.25 | 54.4 | 100.3 |
| MP1 L 1.0 | 2.26 | 50.4 | 101.6 |
| MP1 L 2.0 | 2.28 | 30.2 | 86.8 |
| MN1 0.45/0.15 | 2.16 | 58.5 | 67.9 |
| MN1 0.6/0.15 | 2.50 | 65.2 | 77.3 |
| MP2 L 0.3 | 2.36 | 67.9 | 72.0 |
| MCUT W 0.15 | 2.24 | 65.2 | 69.3 |
| MAX W 0.6 | 2.48 | 78.7 | 82.7 |
| MAX 0.3/0.15 | 2.27 | 65.2 | 72.0 |
| MAX L 0.18 | 3.22 | 111.0 | 115.1 |

A long MP1 helps at sf, where the PMOS is strong, but costs margin at slow. There the PMOS is weak already, so the longer gate adds load and coupling to Q without removing much of the fight. Note also that a PMOS of L 0.2 to 0.4 um conducts more near threshold than one of 0.13 um in this kit, so a moderate length makes the pull-up stronger, not weaker.

A transient of the first attempt's cell at the slow corner, with WWL at 1.0 V, shows why the write of a 1 fails. Q settles about 0.5 V below WWL, and QB falls slowly because MP1 still conducts about half of MN1's current. When WWL falls, the channel and overlap charge of MAX pulls Q down by 0.15 to 0.2 V. Unless MP2 has already begun to lift Q by then, INV1 returns QB high and INV2's pull-down finishes the loss once WWLB rises. Every change that helps (a lower threshold for MAX, more current in MN1, a shorter MP2) adds leakage in the state holding 0, at about 60 mV of nominal margin per nA whichever device carries it. A coordinate search over the widths and lengths of MAX, MN1, MP1, MP2 and MRD, capped at 2.3 nA, found no set above 68 mV at the worse of slow and sf, where about 126 mV would be needed with a sigma of 22 mV.

The second attempt takes the best set of that search. It shortens MP2 to 0.4 um and narrows MRD to 0.15 um, which lightens QB, and keeps the other first-attempt sizes.

| Device | W (um) | L (um) |
|---|---|---|
| MP2 | 0.15 | 0.40 |
| MRD | 0.15 | 0.13 |

| Figure | Corner | Supply (V) | Mean (mV) | Sigma (mV) | Mean minus 3 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Write margin | typ | 1.08 | 177.0 | 21.8 | 111.5 | 60 |
| Write margin | slow | 1.08 | 68.9 | 22.3 | 1.9 | 60 |
| Write margin | fast | 1.08 | 324.4 | 22.5 | 257.1 | 60 |
| Write margin | sf | 1.08 | 72.3 | 21.9 | 6.7 | 60 |
| Write margin | fs | 1.08 | 319.2 | 21.9 | 253.6 | 60 |
| Hold SNM | fast | 0.95 | 323.5 | 15.5 | 277.1 | 100 |
| Hold SNM | fs | 0.95 | 345.2 | 12.3 | 308.3 | 100 |

The cell leaks 2.28 nA holding 0 and 1.25 nA holding 1. The binding write row is still missed at slow and sf, so the row cannot be met at the 2.3 nA line with these devices.

## Third attempt

The third attempt buys the margin with leakage. MAX is lengthened to 0.2 um, where its threshold is lower, so Q rises higher. MN1 is widened to 0.3 um to discharge QB faster. With the larger gate areas of MAX and MN1, the margin's sigma falls from about 22 to 19 mV. These are the sizes that the cell now carries.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MP1 | INV1 pull-up | 0.15 | 0.13 |
| MN1 | INV1 pull-down | 0.30 | 0.18 |
| MP2 | INV2 pull-up | 0.15 | 0.40 |
| MN2 | INV2 pull-down | 0.15 | 0.13 |
| MCUT | feedback cut (WWLB) | 0.30 | 0.13 |
| MAX | write access (WWL) | 0.45 | 0.20 |
| MRA | read access (RWL) | 0.20 | 0.13 |
| MRD | read driver (QB) | 0.15 | 0.13 |

| Figure | Corner | Supply (V) | Mean (mV) | Sigma (mV) | Mean minus 3 sigma (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| Write margin | typ | 1.08 | 242.5 | 18.8 | 186.1 | 60 |
| Write margin | slow | 1.08 | 134.9 | 19.2 | 77.4 | 60 |
| Write margin | fast | 1.08 | 394.0 | 19.3 | 336.0 | 60 |
| Write margin | sf | 1.08 | 137.6 | 18.9 | 80.9 | 60 |
| Write margin | fs | 1.08 | 388.2 | 18.6 | 332.4 | 60 |
| Write margin | typ | 0.95 | 222.0 | 18.6 | 166.1 | 30 (stretch) |
| Write margin | slow | 0.95 | 108.9 | 19.7 | 49.9 | 30 (stretch) |
| Write margin | fast | 0.95 | 379.7 | 19.2 | 322.3 | 30 (stretch) |
| Write margin | sf | 0.95 | 112.3 | 18.7 | 56.3 | 30 (stretch) |
| Write margin | fs | 0.95 | 375.0 | 18.1 | 320.7 | 30 (stretch) |
| Hold SNM | typ | 0.95 | 387.1 | 9.0 | 360.0 | 100 |
| Hold SNM | slow | 0.95 | 401.3 | 10.7 | 369.1 | 100 |
| Hold SNM | fast | 0.95 | 326.1 | 15.6 | 279.4 | 100 |
| Hold SNM | sf | 0.95 | 401.5 | 5.9 | 383.7 | 100 |
| Hold SNM | fs | 0.95 | 343.5 | 11.7 | 308.6 | 100 |

The binding write row and the economy stretch row are met at every corner. The smaller SNM lobe is the one with Q low at slow, the one with Q high at fast, and either one at typ, sf and fs, depending on the sample.

The cost is standby leakage. At ff, 85 C and 1.05 V the cell leaks 3.86 nA holding 0 and 1.26 nA holding 1. The state holding 0 is above the 2.3 nA line, and 256 cells holding 0 with precharged bitlines would draw about 990 nA, nearly the whole 1 uA of the macro. With precharged bitlines the macro cannot meet its standby limit, so it needs the idle-cycle bitline float, and the standby bench must confirm the figure.

With the bitlines floating in idle, which the macro now does, the cell leaks 1.36 nA holding 0 and 1.26 nA holding 1 at the same corner (floating-column runs, schematic).

## Pulse against ramp, final cell

The third attempt's cell was run again at sf, 0 C, 1.08 V without mismatch. `benches/write_ramp.sp` finds the write-1 trip at a word-line level of 0.843 V, a margin of 237 mV, where `benches/write_margin.sp` (through `signoff sim --corner sf --samples 0`) gives 136.6 mV. The ramp still overstates the margin by about 100 mV.
