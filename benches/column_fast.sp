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
* word-line wire over 16 cells, estimate
Cwire_rwl RWL 0 3f
* other row drivers on RWL_EN, estimate
Cload_rwl_en RWL_EN 0 30f

* column: cell 0 holds 0 and is read, the other 15 hold 1 and leak into BL
Xcell0 BL WWL WWLB RWL VDD 0 bitcell
Xcell1 BL 0 VDD 0 VDD 0 bitcell
Xcell2 BL 0 VDD 0 VDD 0 bitcell
Xcell3 BL 0 VDD 0 VDD 0 bitcell
Xcell4 BL 0 VDD 0 VDD 0 bitcell
Xcell5 BL 0 VDD 0 VDD 0 bitcell
Xcell6 BL 0 VDD 0 VDD 0 bitcell
Xcell7 BL 0 VDD 0 VDD 0 bitcell
Xcell8 BL 0 VDD 0 VDD 0 bitcell
Xcell9 BL 0 VDD 0 VDD 0 bitcell
Xcell10 BL 0 VDD 0 VDD 0 bitcell
Xcell11 BL 0 VDD 0 VDD 0 bitcell
Xcell12 BL 0 VDD 0 VDD 0 bitcell
Xcell13 BL 0 VDD 0 VDD 0 bitcell
Xcell14 BL 0 VDD 0 VDD 0 bitcell
Xcell15 BL 0 VDD 0 VDD 0 bitcell
* bitline wire over 16 cells, estimate
Cwire_bl BL 0 6f
Xpre BL PRE_B VDD precharge
Xwrite BL VDD 0 VDD 0 write_driver
Xsense BL STROBE SEN_B Q VDD 0 sense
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

* replica, and the strobe path cut from the synthesised sequencer at build time
.include $ROOT/build/netlist/strobe_path.spice
Xreplica RWL_EN REP_PRE_B SPEED_L DONE VDD 0 replica
Xstrobe DONE RWL_EN STROBE VDD 0 strobe_path
* 16 sense latches and the strobe wire, estimate
Cload_strobe STROBE 0 60f

* start after a long idle: bitlines at 0 V, Q high
.ic v(BL)=0 v(BL_LOAD1)=0 v(BL_LOAD2)=0 v(BL_LOAD3)=0 v(BL_LOAD4)=0 v(BL_LOAD5)=0 v(BL_LOAD6)=0
+ v(BL_LOAD7)=0 v(BL_LOAD8)=0 v(BL_LOAD9)=0 v(BL_LOAD10)=0 v(BL_LOAD11)=0 v(BL_LOAD12)=0
+ v(BL_LOAD13)=0 v(BL_LOAD14)=0 v(BL_LOAD15)=0 v(Xcell0.Q)=0 v(Xcell0.QB)={supply}
+ v(Xcell1.Q)={supply} v(Xcell1.QB)=0 v(Xcell2.Q)={supply} v(Xcell2.QB)=0
+ v(Xcell3.Q)={supply} v(Xcell3.QB)=0 v(Xcell4.Q)={supply} v(Xcell4.QB)=0
+ v(Xcell5.Q)={supply} v(Xcell5.QB)=0 v(Xcell6.Q)={supply} v(Xcell6.QB)=0
+ v(Xcell7.Q)={supply} v(Xcell7.QB)=0 v(Xcell8.Q)={supply} v(Xcell8.QB)=0
+ v(Xcell9.Q)={supply} v(Xcell9.QB)=0 v(Xcell10.Q)={supply} v(Xcell10.QB)=0
+ v(Xcell11.Q)={supply} v(Xcell11.QB)=0 v(Xcell12.Q)={supply} v(Xcell12.QB)=0
+ v(Xcell13.Q)={supply} v(Xcell13.QB)=0 v(Xcell14.Q)={supply} v(Xcell14.QB)=0
+ v(Xcell15.Q)={supply} v(Xcell15.QB)=0 v(Xsense.X)={supply} v(Xsense.XB)=0

.save v(VDD) v(BL) v(RWL_EN) v(Xsense.SB) v(STROBE) v(DONE) v(Q)
.control
set num_threads=1
tran 20p 6.0n

* edges of the read of 0
meas tran vsup find v(VDD) at=0.5n
meas tran t_enable when v(RWL_EN)=0.5*vsup rise=1 td=1.70n
meas tran t_trip when v(Xsense.SB)=0.5*vsup rise=1 td=1.70n
meas tran t_strobe when v(STROBE)=0.5*vsup rise=1 td=1.70n
meas tran t_q when v(Q)=0.5*vsup fall=1 td=1.70n
meas tran q_end find v(Q) at=5.95n

* figures, none of them unless every edge was found
let found = vsup * 0 + t_enable * 0 + t_trip * 0 + t_strobe * 0 + t_q * 0 + q_end * 0
let margin_ns = (t_strobe - t_trip) * 1e9 + found
let read_errors = (q_end gt 0.5 * vsup) + found
let t_access_ns = (t_q - t_enable) * 1e9 + found
echo "margin_ns = $&margin_ns"
echo "read_errors = $&read_errors"
echo "t_access_ns = $&t_access_ns"
.endc
.end
