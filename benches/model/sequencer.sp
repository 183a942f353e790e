potbuf model block: sequencer and decoder

* supplies
Vvdd VDD 0 {supply}
Vvddl VDDL 0 {supply}

* clock and control through kit buffers, 0.1 ns source edges rounded by 2 kohm and 20 fF
Vsrc_clk src_clk 0 PWL(0 0 {t_reset} 0 {t_reset+edge} {supply} {t_reset+t_reset_high} {supply}
+ {t_reset+t_reset_high+edge} 0 {t_write} 0 {t_write+edge} {supply} {t_write+t_high} {supply}
+ {t_write+t_high+edge} 0 {t_read} 0 {t_read+edge} {supply} {t_read+t_high} {supply}
+ {t_read+t_high+edge} 0)
Rsrc_clk src_clk edge_clk 2k
Csrc_clk edge_clk 0 20f
Xin_clk CLK edge_clk VDDL 0 sg13g2_buf_1
Vsrc_rst src_rst 0 PWL(0 0 {t_release} 0 {t_release+edge} {supply})
Rsrc_rst src_rst edge_rst 2k
Csrc_rst edge_rst 0 20f
Xin_rst RST_N edge_rst VDDL 0 sg13g2_buf_1
Vsrc_cen src_cen 0 PWL(0 {supply} {t_write-t_setup} {supply} {t_write-t_setup+edge} 0)
Rsrc_cen src_cen edge_cen 2k
Csrc_cen edge_cen 0 20f
Xin_cen CEN edge_cen VDDL 0 sg13g2_buf_1
Vsrc_wen src_wen 0 PWL(0 {supply} {t_write-t_setup} {supply} {t_write-t_setup+edge} 0
+ {t_read-t_setup} 0 {t_read-t_setup+edge} {supply})
Rsrc_wen src_wen edge_wen 2k
Csrc_wen edge_wen 0 20f
Xin_wen WEN edge_wen VDDL 0 sg13g2_buf_1

* DONE as the replica drives it, once the word line is up
Vsrc_done src_done 0 PWL(0 0 {t_read+t_done} 0 {t_read+t_done+edge} {supply}
+ {t_read+t_done+1.5e-9} {supply} {t_read+t_done+1.5e-9+edge} 0)
Rsrc_done src_done edge_done 2k
Csrc_done edge_done 0 20f
Xin_done DONE edge_done VDD 0 sg13g2_buf_1

* word 15, data 0, SPEED from the mode
Vhigh high 0 {supply}
Vspeed src_speed 0 {supply*speed}
Xin_address ADDRESS high VDDL 0 sg13g2_buf_1
Xin_data DATA 0 VDDL 0 sg13g2_buf_1
Xin_speed SPEED src_speed VDDL 0 sg13g2_buf_1

Xsequencer CLK CEN WEN ADDRESS ADDRESS ADDRESS ADDRESS DATA DATA DATA DATA DATA DATA DATA DATA DATA
+ DATA DATA DATA DATA DATA DATA DATA SPEED RST_N DONE PRE_B RPRE_B RWL_EN WWL_EN CUT_EN WE STROBE SEN_B
+ A_L0 A_L1 A_L2 A_L3 D_L0 D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14
+ D_L15 SPEED_L VDDL 0 sequencer
Xdecoder A_L0 A_L1 A_L2 A_L3 RPRE_B RWL_EN WWL_EN CUT_EN RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9
+ WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9
+ WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 VDD 0 decoder

.csparam t_stop={t_stop}
.csparam t_max_step={t_max_step}

.control
set num_threads=1
save v(VDD) v(CLK) v(RWL_EN) v(RWL15) v(DONE) v(STROBE) v(WWL15) v(WWLB15) v(PRE_B) v(WE)
tran 10p $&t_stop 0 $&t_max_step
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata sequencer.dat v(VDD) v(CLK) v(RWL_EN) v(RWL15) v(DONE) v(STROBE) v(WWL15) v(WWLB15) v(PRE_B) v(WE)
.endc
.end
