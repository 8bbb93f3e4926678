* Initial state of every net of the core and its pins, set from the control block through
* alterparam and reset. ngspice's .if breaks the kit's parameters, so the .ic stays in every
* run, and a run from sleep holds each net at the sleep op. Holding every net, the Schmitt
* triggers and the one-shot included, keeps the op of a run started from a saved state from
* landing on another solution.
.param ic_eni=0 ic_enib=0 ic_fc=0 ic_fcb=0 ic_irep=0 ic_itm=0 ic_ivc=0 ic_vcas=0
.param ic_xbias_dead=0 ic_xbias_inject=0 ic_xbias_ngate=0 ic_xbias_pgate=0 ic_xbias_pullup=0
.param ic_xbias_rbtop=0 ic_xcascode_mid=0 ic_xmirror_rdrain=0 ic_xmirror_vb=0 ic_xmirror_vdrop=0
.param ic_xpower_awake=0 ic_xpower_en_clean=0 ic_xpower_en_clean_b=0 ic_xpower_en_filtered=0
.param ic_xpower_en_inverted=0 ic_xpower_fc_first=0 ic_xpower_fc_second=0 ic_xpower_fcb_first=0
.param ic_xpower_fcb_second=0 ic_xpower_nand_middle=0 ic_xpower_sense_down=0 ic_xpower_sense_up=0
.param ic_xpower_sleep=0 ic_xpower_timing_low=0 ic_xpower_trigger_down=0 ic_xpower_trigger_up=0
.param ic_xswitch_bandb=0 ic_xswitch_sa=0 ic_xswitch_sb=0 ic_xswitch_swg=0
.param ic_na=0 ic_nb=0 ic_ng=0 ic_ns=0 ic_rfout=0

.ic v(xdut.xcore.eni)={ic_eni} v(xdut.xcore.enib)={ic_enib} v(xdut.xcore.fc)={ic_fc}
+ v(xdut.xcore.fcb)={ic_fcb} v(xdut.xcore.irep)={ic_irep} v(xdut.xcore.itm)={ic_itm}
+ v(xdut.xcore.ivc)={ic_ivc} v(xdut.xcore.vcas)={ic_vcas}
+ v(xdut.xcore.xbias_dead)={ic_xbias_dead} v(xdut.xcore.xbias_inject)={ic_xbias_inject}
+ v(xdut.xcore.xbias_ngate)={ic_xbias_ngate} v(xdut.xcore.xbias_pgate)={ic_xbias_pgate}
+ v(xdut.xcore.xbias_pullup)={ic_xbias_pullup} v(xdut.xcore.xbias_rbtop)={ic_xbias_rbtop}
+ v(xdut.xcore.xcascode_mid)={ic_xcascode_mid} v(xdut.xcore.xmirror_rdrain)={ic_xmirror_rdrain}
+ v(xdut.xcore.xmirror_vb)={ic_xmirror_vb} v(xdut.xcore.xmirror_vdrop)={ic_xmirror_vdrop}
+ v(xdut.xcore.xpower_awake)={ic_xpower_awake} v(xdut.xcore.xpower_en_clean)={ic_xpower_en_clean}
+ v(xdut.xcore.xpower_en_clean_b)={ic_xpower_en_clean_b}
+ v(xdut.xcore.xpower_en_filtered)={ic_xpower_en_filtered}
+ v(xdut.xcore.xpower_en_inverted)={ic_xpower_en_inverted}
+ v(xdut.xcore.xpower_fc_first)={ic_xpower_fc_first} v(xdut.xcore.xpower_fc_second)={ic_xpower_fc_second}
+ v(xdut.xcore.xpower_fcb_first)={ic_xpower_fcb_first}
+ v(xdut.xcore.xpower_fcb_second)={ic_xpower_fcb_second}
+ v(xdut.xcore.xpower_nand_middle)={ic_xpower_nand_middle}
+ v(xdut.xcore.xpower_sense_down)={ic_xpower_sense_down}
+ v(xdut.xcore.xpower_sense_up)={ic_xpower_sense_up} v(xdut.xcore.xpower_sleep)={ic_xpower_sleep}
+ v(xdut.xcore.xpower_timing_low)={ic_xpower_timing_low}
+ v(xdut.xcore.xpower_trigger_down)={ic_xpower_trigger_down}
+ v(xdut.xcore.xpower_trigger_up)={ic_xpower_trigger_up}
+ v(xdut.xcore.xswitch_bandb)={ic_xswitch_bandb} v(xdut.xcore.xswitch_sa)={ic_xswitch_sa}
+ v(xdut.xcore.xswitch_sb)={ic_xswitch_sb} v(xdut.xcore.xswitch_swg)={ic_xswitch_swg}
+ v(xdut.na)={ic_na} v(xdut.nb)={ic_nb} v(xdut.ng)={ic_ng} v(xdut.ns)={ic_ns} v(rfout)={ic_rfout}
