potbuf model reference: read path of one column

* supplies: VDD array and periphery, VDDL sequencer, VBUF bench buffers
Vvdd VDD 0 {supply}
Vvddl VDDL 0 {supply}
Vbuf VBUF 0 {supply}

* stimulus through kit buffers, 0.1 ns source edges rounded by 2 kohm and 20 fF
Vsrc_clk src_clk 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {supply} {t_reset+t_reset_high} {supply}
+ {t_reset+t_reset_high+edge} 0 {t_read_zero} 0 {t_read_zero+edge} {supply} {t_read_zero+t_high} {supply}
+ {t_read_zero+t_high+edge} 0 {t_read_one} 0 {t_read_one+edge} {supply} {t_read_one+t_high} {supply}
+ {t_read_one+t_high+edge} 0)
Rsrc_clk src_clk edge_clk 2k
Csrc_clk edge_clk 0 20f
Xin_clk CLK edge_clk VBUF 0 sg13g2_buf_1
Vsrc_rst src_rst 0 PWL(0 0 {t_release} 0 {t_release+edge} {supply})
Rsrc_rst src_rst edge_rst 2k
Csrc_rst edge_rst 0 20f
Xin_rst RST_N edge_rst VBUF 0 sg13g2_buf_1
Vsrc_cen src_cen 0 PWL(0 {supply} {t_read_zero-t_setup} {supply} {t_read_zero-t_setup+edge} 0)
Rsrc_cen src_cen edge_cen 2k
Csrc_cen edge_cen 0 20f
Xin_cen CEN edge_cen VBUF 0 sg13g2_buf_1
Vsrc_address src_address 0 PWL(0 {supply} {t_read_one-t_setup} {supply} {t_read_one-t_setup+edge} 0)
Rsrc_address src_address edge_address 2k
Csrc_address edge_address 0 20f
Xin_a0 A0 edge_address VBUF 0 sg13g2_buf_1
Xin_a1 A1 edge_address VBUF 0 sg13g2_buf_1
Xin_a2 A2 edge_address VBUF 0 sg13g2_buf_1
Xin_a3 A3 edge_address VBUF 0 sg13g2_buf_1

* WEN high (reads only), data low, SPEED from the mode
Vspeed src_speed 0 {supply*speed}
Xin_wen WEN VBUF VBUF 0 sg13g2_buf_1
Xin_data DATA 0 VBUF 0 sg13g2_buf_1
Xin_speed SPEED src_speed VBUF 0 sg13g2_buf_1

* read path: sequencer, decoder, replica and column 0
Xsequencer CLK CEN WEN A0 A1 A2 A3 DATA DATA DATA DATA DATA DATA DATA DATA DATA
+ DATA DATA DATA DATA DATA DATA DATA SPEED RST_N DONE PRE_B RPRE_B RWL_EN WWL_EN CUT_EN WE STROBE SEN_B
+ A_L0 A_L1 A_L2 A_L3 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14
+ D_L15 SPEED_L VDDL 0 sequencer
Xdecoder A_L0 A_L1 A_L2 A_L3 RPRE_B RWL_EN WWL_EN CUT_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9
+ WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 VDD 0 decoder
Xreplica RWL_EN RPRE_B SPEED_L DONE VDD 0 replica
Xcol RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15
+ PRE_B SEN_B WE D_L0 STROBE Q VDD 0 column

* Q load: kit buffer input and wire
Xq_load q_buffer Q VBUF 0 sg13g2_buf_1
Cq Q 0 5f

.csparam t_stop={t_stop}
.csparam t_max_step={t_max_step}

.control
set num_threads=1
save v(VDD) v(CLK) v(RWL15) v(xcol.xsense_sb) v(Q) v(RWL_EN) v(DONE) v(STROBE) v(PRE_B)
tran 10p $&t_stop 0 $&t_max_step
rusage totcputime
let sb = v(xcol.xsense_sb)
set wr_singlescale
set wr_vecnames
wrdata reference.dat v(VDD) v(CLK) v(RWL15) sb v(Q) v(RWL_EN) v(DONE) v(STROBE) v(PRE_B)
.endc
.end
