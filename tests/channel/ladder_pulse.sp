* ============================================================================
* ladder_pulse.sp   one-UI pulse through the channel ladder
* ============================================================================
.include @DIR@/channel.sp

* 0.8 V differential source, 50 % points at 110 and 160 ps, 20 ps ramps
Vp sp 0 pwl(0 0 100p 0 120p 0.4 150p 0.4 170p 0)
Vn sn 0 pwl(0 0 100p 0 120p -0.4 150p -0.4 170p 0)
Rsp sp tp 50
Rsn sn tn 50
Xchannel tp tn rp rn channel
Rlp rp 0 50
Rln rn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25p 2.5n 0 0.5p
let far_end = v(rp) - v(rn)
wrdata @DIR@/ladder_pulse.txt far_end
quit
.endc
.end
