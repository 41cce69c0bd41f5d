* ============================================================================
* ladder_ac.sp   SDD21 of the channel ladder, 50 ohm per leg
* ============================================================================
.include @DIR@/channel.sp

Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac 1 180
Rsp sp tp 50
Rsn sn tn 50
Xchannel tp tn rp rn channel
Rlp rp 0 50
Rln rn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 200 100meg 20g
let sdd21_db = db(v(rp) - v(rn))
wrdata @DIR@/ladder_ac.txt sdd21_db
quit
.endc
.end
