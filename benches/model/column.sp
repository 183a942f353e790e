potbuf model block: one column

* supplies; the column's VSS runs through its own source, whose current is the cell's once settled
Vvdd VDD 0 {supply}
Vvss VSS 0 0

* phase sources through kit buffers, 0.1 ns source edges rounded by 2 kohm and 20 fF
Vsrc_sen src_sen 0 PWL(0 {supply} {t_read_zero} {supply} {t_read_zero+edge} 0
+ {t_current} 0 {t_current+edge} {supply})
Rsrc_sen src_sen edge_sen 2k
Csrc_sen edge_sen 0 20f
Xdrv_sen SEN_B edge_sen VDD 0 sg13g2_buf_8
Vsrc_pre src_pre 0 PWL(0 0 {t_pre_zero} 0 {t_pre_zero+edge} {supply} {t_read_one} {supply} {t_read_one+edge} 0
+ {t_pre_one} 0 {t_pre_one+edge} {supply} {t_current} {supply} {t_current+edge} 0
+ {t_write_one-0.3e-9} 0 {t_write_one-0.3e-9+edge} {supply})
Rsrc_pre src_pre edge_pre 2k
Csrc_pre edge_pre 0 20f
Xdrv_pre PRE_B edge_pre VDD 0 sg13g2_buf_8
Vsrc_rwl15 src_rwl15 0 PWL(0 0 {t_rwl_zero} 0 {t_rwl_zero+edge} {supply} {t_end_zero} {supply} {t_end_zero+edge} 0
+ {t_current_on} 0 {t_current_on+edge} {supply} {t_current_off} {supply} {t_current_off+edge} 0)
Rsrc_rwl15 src_rwl15 edge_rwl15 2k
Csrc_rwl15 edge_rwl15 0 20f
Xdrv_rwl15 RWL_EN15 edge_rwl15 VDD 0 sg13g2_buf_8
Vsrc_rwl0 src_rwl0 0 PWL(0 0 {t_rwl_one} 0 {t_rwl_one+edge} {supply} {t_end_one} {supply} {t_end_one+edge} 0)
Rsrc_rwl0 src_rwl0 edge_rwl0 2k
Csrc_rwl0 edge_rwl0 0 20f
Xdrv_rwl0 RWL_EN0 edge_rwl0 VDD 0 sg13g2_buf_8
Vsrc_strobe src_strobe 0 PWL(0 0 {t_strobe_zero} 0 {t_strobe_zero+edge} {supply}
+ {t_strobe_zero+t_width} {supply} {t_strobe_zero+t_width+edge} 0
+ {t_strobe_one} 0 {t_strobe_one+edge} {supply} {t_strobe_one+t_width} {supply}
+ {t_strobe_one+t_width+edge} 0)
Rsrc_strobe src_strobe edge_strobe 2k
Csrc_strobe edge_strobe 0 20f
Xdrv_strobe STROBE edge_strobe VDD 0 sg13g2_buf_8

* write: data and WE, then the cut and the word line of row 15 (a 1) and of row 0 (a 0)
Vsrc_data src_data 0 PWL(0 {supply} {t_write_zero} {supply} {t_write_zero+edge} 0)
Rsrc_data src_data edge_data 2k
Csrc_data edge_data 0 20f
Xdrv_data D edge_data VDD 0 sg13g2_buf_1
Vsrc_we src_we 0 PWL(0 0 {t_write_one} 0 {t_write_one+edge} {supply} {t_write_one+t_window+2.2e-9} {supply}
+ {t_write_one+t_window+2.2e-9+edge} 0 {t_write_zero} 0 {t_write_zero+edge} {supply}
+ {t_write_zero+t_window+2.2e-9} {supply} {t_write_zero+t_window+2.2e-9+edge} 0)
Rsrc_we src_we edge_we 2k
Csrc_we edge_we 0 20f
Xdrv_we WE edge_we VDD 0 sg13g2_buf_8
Vsrc_cut15 src_cut15 0 PWL(0 0 {t_write_one+0.5e-9} 0 {t_write_one+0.5e-9+edge} {supply}
+ {t_write_one+t_window+1.6e-9} {supply} {t_write_one+t_window+1.6e-9+edge} 0)
Rsrc_cut15 src_cut15 edge_cut15 2k
Csrc_cut15 edge_cut15 0 20f
Xdrv_cut15 CUT_EN15 edge_cut15 VDD 0 sg13g2_buf_8
Vsrc_wwl15 src_wwl15 0 PWL(0 0 {t_write_one+1e-9} 0 {t_write_one+1e-9+edge} {supply}
+ {t_write_one+t_window+1e-9} {supply} {t_write_one+t_window+1e-9+edge} 0)
Rsrc_wwl15 src_wwl15 edge_wwl15 2k
Csrc_wwl15 edge_wwl15 0 20f
Xdrv_wwl15 WWL_EN15 edge_wwl15 VDD 0 sg13g2_buf_8
Vsrc_cut0 src_cut0 0 PWL(0 0 {t_write_zero+0.5e-9} 0 {t_write_zero+0.5e-9+edge} {supply}
+ {t_write_zero+t_window+1.6e-9} {supply} {t_write_zero+t_window+1.6e-9+edge} 0)
Rsrc_cut0 src_cut0 edge_cut0 2k
Csrc_cut0 edge_cut0 0 20f
Xdrv_cut0 CUT_EN0 edge_cut0 VDD 0 sg13g2_buf_8
Vsrc_wwl0 src_wwl0 0 PWL(0 0 {t_write_zero+1e-9} 0 {t_write_zero+1e-9+edge} {supply}
+ {t_write_zero+t_window+1e-9} {supply} {t_write_zero+t_window+1e-9+edge} 0)
Rsrc_wwl0 src_wwl0 edge_wwl0 2k
Csrc_wwl0 edge_wwl0 0 20f
Xdrv_wwl0 WWL_EN0 edge_wwl0 VDD 0 sg13g2_buf_8

* rows 15 and 0 from their drivers, every other row idle
Xrow15 VDD VDD RWL_EN15 WWL_EN15 CUT_EN15 RWL15 WWL15 WWLB15 VDD 0 row_driver
Xrow0 VDD VDD RWL_EN0 WWL_EN0 CUT_EN0 RWL0 WWL0 WWLB0 VDD 0 row_driver

* the other 15 columns and the wires: switched charge of their ports, extracted column wiring
Crwl15 RWL15 0 {c_row_rwl}
Cwwl15 WWL15 0 {c_row_wwl}
Cwwlb15 WWLB15 0 {c_row_wwlb}
Crwl0 RWL0 0 {c_row_rwl}
Cwwl0 WWL0 0 {c_row_wwl}
Cwwlb0 WWLB0 0 {c_row_wwlb}
Cpre PRE_B 0 {c_pre}
Csen SEN_B 0 {c_sen}
Cstrobe STROBE 0 {c_strobe}

* column: the cell of row 15 holds 0, every other cell 1
Xcol RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 RWL15
+ WWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WWL15
+ WWLB0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD WWLB15
+ PRE_B SEN_B WE D STROBE Q VDD VSS column

* Q load: kit buffer input and wire
Xq_load q_buffer Q VDD 0 sg13g2_buf_1
Cq Q 0 5f

.ic v(xcol.xcell15_q)=0 v(xcol.xcell15_qb)={supply}
+ v(xcol.xcell0_q)={supply} v(xcol.xcell0_qb)=0 v(xcol.xcell1_q)={supply} v(xcol.xcell1_qb)=0
+ v(xcol.xcell2_q)={supply} v(xcol.xcell2_qb)=0 v(xcol.xcell3_q)={supply} v(xcol.xcell3_qb)=0
+ v(xcol.xcell4_q)={supply} v(xcol.xcell4_qb)=0 v(xcol.xcell5_q)={supply} v(xcol.xcell5_qb)=0
+ v(xcol.xcell6_q)={supply} v(xcol.xcell6_qb)=0 v(xcol.xcell7_q)={supply} v(xcol.xcell7_qb)=0
+ v(xcol.xcell8_q)={supply} v(xcol.xcell8_qb)=0 v(xcol.xcell9_q)={supply} v(xcol.xcell9_qb)=0
+ v(xcol.xcell10_q)={supply} v(xcol.xcell10_qb)=0 v(xcol.xcell11_q)={supply} v(xcol.xcell11_qb)=0
+ v(xcol.xcell12_q)={supply} v(xcol.xcell12_qb)=0 v(xcol.xcell13_q)={supply} v(xcol.xcell13_qb)=0
+ v(xcol.xcell14_q)={supply} v(xcol.xcell14_qb)=0 v(xcol.xsense_x)={supply} v(xcol.xsense_xb)=0

.csparam t_stop={t_stop}
.csparam t_max_step={t_max_step}

.control
set num_threads=1
save v(VDD) v(RWL15) v(RWL0) v(WWL15) v(WWL0) v(xcol.bl) v(xcol.xsense_sb) v(STROBE) v(Q) i(Vvss)
+ v(xcol.xcell15_qb) v(xcol.xcell0_qb)
tran 5p $&t_stop 0 $&t_max_step
rusage totcputime
let bl = v(xcol.bl)
let sb = v(xcol.xsense_sb)
let i_vss = i(Vvss)
let wwl_one = v(WWL15)
let wwl_zero = v(WWL0)
let qb_one = v(xcol.xcell15_qb)
let qb_zero = v(xcol.xcell0_qb)
set wr_singlescale
set wr_vecnames
wrdata column.dat v(VDD) v(RWL15) v(RWL0) bl sb v(STROBE) v(Q) i_vss wwl_one wwl_zero qb_one qb_zero
.endc
.end
