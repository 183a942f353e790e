potbuf model block: replica

Vvdd VDD 0 {supply}

* sequencer outputs through kit buffers, 0.1 ns source edges rounded by 2 kohm and 20 fF
Vsrc_rpre src_rpre 0 PWL(0 0 {t_release} 0 {t_release+edge} {supply})
Rsrc_rpre src_rpre edge_rpre 2k
Csrc_rpre edge_rpre 0 20f
Xdrv_rpre RPRE_B edge_rpre VDD 0 sg13g2_buf_8
Vsrc_enable src_enable 0 PWL(0 0 {t_enable} 0 {t_enable+edge} {supply} {t_disable} {supply} {t_disable+edge} 0)
Rsrc_enable src_enable edge_enable 2k
Csrc_enable edge_enable 0 20f
Xdrv_enable RWL_EN edge_enable VDD 0 sg13g2_buf_8
Vsrc_speed src_speed 0 {supply*speed}
Xdrv_speed SPEED_L src_speed VDD 0 sg13g2_buf_1

* row drivers on RWL_EN, predecoder enables on RPRE_B and the wires, from their switched charge
Crwl_en RWL_EN 0 {c_rwl_en}
Crpre RPRE_B 0 {c_rpre}

Xreplica RWL_EN RPRE_B SPEED_L DONE VDD 0 replica

* DONE load: the sequencer's DONE flop and strobe gate
Xdone_flop done_q done_qn DONE VDD RWL_EN VDD 0 sg13g2_dfrbp_1
Xstrobe_gate strobe_b 0 DONE VDD VDD 0 sg13g2_nand3b_1

.csparam t_stop={t_stop}
.csparam t_max_step={t_max_step}

.control
set num_threads=1
save v(VDD) v(RWL_EN) v(DONE)
tran 5p $&t_stop 0 $&t_max_step
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata replica.dat v(VDD) v(RWL_EN) v(DONE)
.endc
.end
