potbuf model block: bitline and replica precharge

* supplies
Vvdd VDD 0 {supply}
Vvss VSS 0 0

* column phases through kit buffers, 0.1 ns source edges rounded by 2 kohm and 20 fF
Vsrc_pre src_pre 0 PWL(0 0 {t_drive} 0 {t_drive+edge} {supply} {t_restore} {supply} {t_restore+edge} 0
+ {t_restore_end} 0 {t_restore_end+edge} {supply})
Rsrc_pre src_pre edge_pre 2k
Csrc_pre edge_pre 0 20f
Xdrv_pre PRE_B edge_pre VDD 0 sg13g2_buf_8
Vsrc_sen src_sen 0 PWL(0 {supply} {t_drive} {supply} {t_drive+edge} 0)
Rsrc_sen src_sen edge_sen 2k
Csrc_sen edge_sen 0 20f
Xdrv_sen SEN_B edge_sen VDD 0 sg13g2_buf_8
Vsrc_we src_we 0 PWL(0 0 {t_drive} 0 {t_drive+edge} {supply} {t_release} {supply} {t_release+edge} 0)
Rsrc_we src_we edge_we 2k
Csrc_we edge_we 0 20f
Xdrv_we WE edge_we VDD 0 sg13g2_buf_8
Xdrv_data D 0 VDD 0 sg13g2_buf_1
Xdrv_strobe STROBE 0 VDD 0 sg13g2_buf_8

* the other 15 columns and the wires: switched charge of their ports, extracted column wiring
Cpre PRE_B 0 {c_pre}
Csen SEN_B 0 {c_sen}
Cwe WE 0 {c_we}
Cstrobe STROBE 0 {c_strobe}

* column with every word line off; the write driver pulls its bitline to 0 before the precharge
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PRE_B SEN_B WE D STROBE Q VDD VSS column
Xq_load q_buffer Q VDD 0 sg13g2_buf_1
Cq Q 0 5f

* replica: released, discharged by its word line, then precharged again
Vsrc_rpre src_rpre 0 PWL(0 0 {t_drive} 0 {t_drive+edge} {supply} {t_restore} {supply} {t_restore+edge} 0)
Rsrc_rpre src_rpre edge_rpre 2k
Csrc_rpre edge_rpre 0 20f
Xdrv_rpre RPRE_B edge_rpre VDD 0 sg13g2_buf_8
Vsrc_enable src_enable 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {supply} {t_disable} {supply} {t_disable+edge} 0)
Rsrc_enable src_enable edge_enable 2k
Csrc_enable edge_enable 0 20f
Xdrv_enable RWL_EN edge_enable VDD 0 sg13g2_buf_8
Vsrc_speed src_speed 0 {supply*speed}
Xdrv_speed SPEED_L src_speed VDD 0 sg13g2_buf_1
Crwl_en RWL_EN 0 {c_rwl_en}
Crpre RPRE_B 0 {c_rpre}
Xreplica RWL_EN RPRE_B SPEED_L DONE VDD 0 replica
Xdone_flop done_q done_qn DONE VDD RWL_EN VDD 0 sg13g2_dfrbp_1
Xstrobe_gate strobe_b 0 DONE VDD VDD 0 sg13g2_nand3b_1

* cells hold 0, the state that leaks from the bitline; the latch starts with Q high
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={supply} v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={supply}
+ v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={supply} v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={supply}
+ v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={supply} v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={supply}
+ v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={supply} v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={supply}
+ v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={supply} v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={supply}
+ v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={supply} v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={supply}
+ v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={supply} v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={supply}
+ v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={supply} v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={supply}
+ v(xcol.xsense_x)={supply} v(xcol.xsense_xb)=0

.csparam t_stop={t_stop}
.csparam t_max_step={t_max_step}

.control
set num_threads=1
save v(VDD) v(PRE_B) v(xcol.bl) v(RPRE_B) v(xreplica.rbl) v(DONE)
tran 5p $&t_stop 0 $&t_max_step
rusage totcputime
let bl = v(xcol.bl)
let rbl = v(xreplica.rbl)
set wr_singlescale
set wr_vecnames
wrdata precharge.dat v(VDD) v(PRE_B) bl v(RPRE_B) rbl v(DONE)
.endc
.end
