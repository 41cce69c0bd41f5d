* ============================================================================
* tx_channel.sp   bench transmitter through the channel ladder
* ============================================================================
.include @DIR@/tx.sp
.include @CHANNEL@/channel.sp

Xtx tp tn tx_source
Xchannel tp tn rp rn channel
Rlp rp 0 50
Rln rn 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p @STOP@ 0 1p
wrdata @DIR@/far_end.txt v(rp) v(rn)
quit
.endc
.end
