potbuf drawn column alone: write 0 and 1 into two cells through the bitline and read both back

.param supply={vdd}

* supply
Vvdd VDD 0 {supply}

* Eight accesses of 8 ns from 1 ns: write A=0, write B=1, read A, read B, write A=1, write B=0,
* read A, read B. Cell A is row 15 at the far end of the bitline, cell B is row 0 next to the periphery.
* Every access starts with a precharge pulse and holds SEN_B low until its end. A write nests WWL
* (2.8 ns) inside WWLB and WWLB inside WE, 0.4 to 0.6 ns on each side. A read raises RWL and
* strobes 2.6 ns later.

* phase sources, each behind a kit buffer with 100 ps edges
Vsrc_sen src_sen 0 PWL(0n {supply} 1.0n {supply} 1.1n 0 8.0n 0 8.1n {supply} 9.0n {supply} 9.1n 0
+ 16.0n 0 16.1n {supply} 17.0n {supply} 17.1n 0 24.0n 0 24.1n {supply} 25.0n {supply} 25.1n 0 32.0n 0
+ 32.1n {supply} 33.0n {supply} 33.1n 0 40.0n 0 40.1n {supply} 41.0n {supply} 41.1n 0 48.0n 0
+ 48.1n {supply} 49.0n {supply} 49.1n 0 56.0n 0 56.1n {supply} 57.0n {supply} 57.1n 0 64.0n 0 64.1n {supply})
Xdrv_sen SEN_B src_sen VDD 0 sg13g2_buf_4
Vsrc_pre src_pre 0 PWL(0n {supply} 1.2n {supply} 1.3n 0 2.2n 0 2.3n {supply} 9.2n {supply} 9.3n 0
+ 10.2n 0 10.3n {supply} 17.2n {supply} 17.3n 0 18.2n 0 18.3n {supply} 25.2n {supply} 25.3n 0 26.2n 0
+ 26.3n {supply} 33.2n {supply} 33.3n 0 34.2n 0 34.3n {supply} 41.2n {supply} 41.3n 0 42.2n 0
+ 42.3n {supply} 49.2n {supply} 49.3n 0 50.2n 0 50.3n {supply} 57.2n {supply} 57.3n 0 58.2n 0 58.3n {supply})
Xdrv_pre PRE_B src_pre VDD 0 sg13g2_buf_4
Vsrc_we src_we 0 PWL(0n 0 2.4n 0 2.5n {supply} 7.4n {supply} 7.5n 0 10.4n 0 10.5n {supply}
+ 15.4n {supply} 15.5n 0 34.4n 0 34.5n {supply} 39.4n {supply} 39.5n 0 42.4n 0 42.5n {supply}
+ 47.4n {supply} 47.5n 0)
Xdrv_we WE src_we VDD 0 sg13g2_buf_4
Vsrc_d src_d 0 PWL(0n 0 9.0n 0 9.1n {supply} 41.0n {supply} 41.1n 0)
Xdrv_d D src_d VDD 0 sg13g2_buf_4
Vsrc_strobe src_strobe 0 PWL(0n 0 21.0n 0 21.1n {supply} 21.4n {supply} 21.5n 0 29.0n 0 29.1n {supply}
+ 29.4n {supply} 29.5n 0 53.0n 0 53.1n {supply} 53.4n {supply} 53.5n 0 61.0n 0 61.1n {supply}
+ 61.4n {supply} 61.5n 0)
Xdrv_strobe STROBE src_strobe VDD 0 sg13g2_buf_4

* word lines of cell A (row 15)
Vsrc_wwlb_a src_wwlb_a 0 PWL(0n {supply} 2.8n {supply} 2.9n 0 6.8n 0 6.9n {supply} 34.8n {supply}
+ 34.9n 0 38.8n 0 38.9n {supply})
Xdrv_wwlb_a WWLB_A src_wwlb_a VDD 0 sg13g2_buf_4
Vsrc_wwl_a src_wwl_a 0 PWL(0n 0 3.4n 0 3.5n {supply} 6.2n {supply} 6.3n 0 35.4n 0 35.5n {supply}
+ 38.2n {supply} 38.3n 0)
Xdrv_wwl_a WWL_A src_wwl_a VDD 0 sg13g2_buf_4
Vsrc_rwl_a src_rwl_a 0 PWL(0n 0 18.4n 0 18.5n {supply} 21.4n {supply} 21.5n 0 50.4n 0 50.5n {supply}
+ 53.4n {supply} 53.5n 0)
Xdrv_rwl_a RWL_A src_rwl_a VDD 0 sg13g2_buf_4

* word lines of cell B (row 0)
Vsrc_wwlb_b src_wwlb_b 0 PWL(0n {supply} 10.8n {supply} 10.9n 0 14.8n 0 14.9n {supply} 42.8n {supply}
+ 42.9n 0 46.8n 0 46.9n {supply})
Xdrv_wwlb_b WWLB_B src_wwlb_b VDD 0 sg13g2_buf_4
Vsrc_wwl_b src_wwl_b 0 PWL(0n 0 11.4n 0 11.5n {supply} 14.2n {supply} 14.3n 0 43.4n 0 43.5n {supply}
+ 46.2n {supply} 46.3n 0)
Xdrv_wwl_b WWL_B src_wwl_b VDD 0 sg13g2_buf_4
Vsrc_rwl_b src_rwl_b 0 PWL(0n 0 26.4n 0 26.5n {supply} 29.4n {supply} 29.5n 0 58.4n 0 58.5n {supply}
+ 61.4n {supply} 61.5n 0)
Xdrv_rwl_b RWL_B src_rwl_b VDD 0 sg13g2_buf_4

* column: rows 1 to 14 held off (RWL and WWL low, WWLB high)
Xcol RWL_B 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL_A
+ WWL_B 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL_A
+ WWLB_B VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WWLB_A
+ PRE_B SEN_B WE D STROBE Q VDD 0 column

* Q load: kit buffer input and 5 fF
Xq_load Q_BUF Q VDD 0 sg13g2_buf_1
Cq Q 0 5f

.save v(VDD) v(Q)
.control
set num_threads=1
tran 20p 65n 0 0.1n

* Q after each read, 2 ns past the strobe
meas tran vsup find v(VDD) at=0.5n
meas tran q_a0 find v(Q) at=23.5n
meas tran q_b1 find v(Q) at=31.5n
meas tran q_a1 find v(Q) at=55.5n
meas tran q_b0 find v(Q) at=63.5n

* figure, none unless every sample was found
let found = vsup * 0 + q_a0 * 0 + q_b1 * 0 + q_a1 * 0 + q_b0 * 0
let half = 0.5 * vsup
let bit_errors = (q_a0 gt half) + (q_b1 lt half) + (q_a1 lt half) + (q_b0 gt half) + found
echo "bit_errors = $&bit_errors"
.endc
.end
