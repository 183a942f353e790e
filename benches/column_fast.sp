potbuf column read after a long idle, fast mode

.param supply={vdd}

* supply
Vvdd VDD 0 {supply}

* phase sources, each behind a kit buffer with 100 ps edges
Vsrc_pre src_pre 0 PWL(0n {supply} 1.00n {supply} 1.10n 0 1.60n 0 1.70n {supply})
Xdrv_pre PRE_B src_pre VDD 0 sg13g2_buf_8
Vsrc_sen src_sen 0 PWL(0n {supply} 1.00n {supply} 1.10n 0)
Xdrv_sen SEN_B src_sen VDD 0 sg13g2_buf_8
Vsrc_rpre src_rpre 0 PWL(0n 0 1.00n 0 1.10n {supply})
Xdrv_rpre REP_PRE_B src_rpre VDD 0 sg13g2_buf_4
Vsrc_rwl src_rwl 0 PWL(0n 0 1.70n 0 1.80n {supply} 4.70n {supply} 4.80n 0)
Xdrv_rwl RWL_EN src_rwl VDD 0 sg13g2_buf_8
Vsrc_speed src_speed 0 {supply}
Xdrv_speed SPEED_L src_speed VDD 0 sg13g2_buf_1

* selected row: RWL only, WWLB held high
Xrow VDD VDD RWL_EN 0 0 RWL WWL WWLB VDD 0 row_driver
Xrwl_load 0 RWL 0 0 sg13_lv_nmos w=0.2u l=0.13u ng=1 m=15 as=0.048p ad=0.048p ps=0.68u pd=0.68u
* word-line wiring of the other 15 columns (1.89 fF each in the drawn column's
* extraction) and the stub from the row driver (0.5 fF, estimate)
Cwire_rwl RWL 0 28.9f
* other row drivers on RWL_EN, estimate
Cload_rwl_en RWL_EN 0 30f

* drawn column, row 0 selected: its cell holds 0 and is read, the other 15 hold 1 and leak into BL
Xcolumn RWL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WWL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WWLB VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_B SEN_B 0 VDD STROBE Q VDD 0 column

* Q load: kit buffer input and wire, estimate
Xq_load Q_BUF Q VDD 0 sg13g2_buf_1
Cwire_q Q 0 10f

* other 15 columns on PRE_B and SEN_B, and the wire, estimate
Xpre_load1 BL_LOAD1 PRE_B VDD precharge
Cbl_load1 BL_LOAD1 0 40f
Xpre_load2 BL_LOAD2 PRE_B VDD precharge
Cbl_load2 BL_LOAD2 0 40f
Xpre_load3 BL_LOAD3 PRE_B VDD precharge
Cbl_load3 BL_LOAD3 0 40f
Xpre_load4 BL_LOAD4 PRE_B VDD precharge
Cbl_load4 BL_LOAD4 0 40f
Xpre_load5 BL_LOAD5 PRE_B VDD precharge
Cbl_load5 BL_LOAD5 0 40f
Xpre_load6 BL_LOAD6 PRE_B VDD precharge
Cbl_load6 BL_LOAD6 0 40f
Xpre_load7 BL_LOAD7 PRE_B VDD precharge
Cbl_load7 BL_LOAD7 0 40f
Xpre_load8 BL_LOAD8 PRE_B VDD precharge
Cbl_load8 BL_LOAD8 0 40f
Xpre_load9 BL_LOAD9 PRE_B VDD precharge
Cbl_load9 BL_LOAD9 0 40f
Xpre_load10 BL_LOAD10 PRE_B VDD precharge
Cbl_load10 BL_LOAD10 0 40f
Xpre_load11 BL_LOAD11 PRE_B VDD precharge
Cbl_load11 BL_LOAD11 0 40f
Xpre_load12 BL_LOAD12 PRE_B VDD precharge
Cbl_load12 BL_LOAD12 0 40f
Xpre_load13 BL_LOAD13 PRE_B VDD precharge
Cbl_load13 BL_LOAD13 0 40f
Xpre_load14 BL_LOAD14 PRE_B VDD precharge
Cbl_load14 BL_LOAD14 0 40f
Xpre_load15 BL_LOAD15 PRE_B VDD precharge
Cbl_load15 BL_LOAD15 0 40f
Cwire_pre PRE_B 0 12f
Xsen_load VDD SEN_B VDD VDD sg13_lv_pmos w=4u l=0.25u ng=1 m=15 as=0.8p ad=0.8p ps=8.4u pd=8.4u
Cwire_sen SEN_B 0 12f

* replica, and the strobe path cut from the routed sequencer at build time
.include $ROOT/build/netlist/strobe_path.spice
Xreplica RWL_EN REP_PRE_B SPEED_L DONE VDD 0 replica
Xstrobe DONE RWL_EN STROBE VDD 0 strobe_path
* 16 sense latches and the strobe wire, estimate
Cload_strobe STROBE 0 60f

* start after a long idle: bitlines at 0 V, Q high
.ic v(xcolumn.bl)=0 v(BL_LOAD1)=0 v(BL_LOAD2)=0 v(BL_LOAD3)=0 v(BL_LOAD4)=0 v(BL_LOAD5)=0 v(BL_LOAD6)=0
+ v(BL_LOAD7)=0 v(BL_LOAD8)=0 v(BL_LOAD9)=0 v(BL_LOAD10)=0 v(BL_LOAD11)=0 v(BL_LOAD12)=0
+ v(BL_LOAD13)=0 v(BL_LOAD14)=0 v(BL_LOAD15)=0 v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={supply}
+ v(xcolumn.xcell1.q)={supply} v(xcolumn.xcell1.qb)=0 v(xcolumn.xcell2.q)={supply} v(xcolumn.xcell2.qb)=0
+ v(xcolumn.xcell3.q)={supply} v(xcolumn.xcell3.qb)=0 v(xcolumn.xcell4.q)={supply} v(xcolumn.xcell4.qb)=0
+ v(xcolumn.xcell5.q)={supply} v(xcolumn.xcell5.qb)=0 v(xcolumn.xcell6.q)={supply} v(xcolumn.xcell6.qb)=0
+ v(xcolumn.xcell7.q)={supply} v(xcolumn.xcell7.qb)=0 v(xcolumn.xcell8.q)={supply} v(xcolumn.xcell8.qb)=0
+ v(xcolumn.xcell9.q)={supply} v(xcolumn.xcell9.qb)=0 v(xcolumn.xcell10.q)={supply} v(xcolumn.xcell10.qb)=0
+ v(xcolumn.xcell11.q)={supply} v(xcolumn.xcell11.qb)=0 v(xcolumn.xcell12.q)={supply} v(xcolumn.xcell12.qb)=0
+ v(xcolumn.xcell13.q)={supply} v(xcolumn.xcell13.qb)=0 v(xcolumn.xcell14.q)={supply} v(xcolumn.xcell14.qb)=0
+ v(xcolumn.xcell15.q)={supply} v(xcolumn.xcell15.qb)=0 v(xcolumn.xsense.x)={supply} v(xcolumn.xsense.xb)=0

.save v(VDD) v(xcolumn.bl) v(xcolumn.xsense.sb) v(STROBE) v(DONE) v(Q)
.control
set num_threads=1
tran 20p 6.0n

* edges of the read of 0
meas tran vsup find v(VDD) at=0.5n
meas tran t_trip when v(xcolumn.xsense.sb)=0.5*vsup rise=1 td=1.70n
meas tran t_strobe when v(STROBE)=0.5*vsup rise=1 td=1.70n
meas tran q_end find v(Q) at=5.95n

* A read that leaves Q high is a read error, even if Q has no edge to time
let margin_ns = (t_strobe - t_trip) * 1e9
let read_errors = q_end gt 0.5 * vsup
echo "margin_ns = $&margin_ns"
echo "read_errors = $&read_errors"
.endc
.end
