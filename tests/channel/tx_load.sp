* ============================================================================
* tx_load.sp   bench transmitter into a 100 ohm differential load
* ============================================================================
.include @DIR@/tx.sp

Xtx outp outn tx_source
Rload outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25p @STOP@ 0 0.5p
wrdata @DIR@/tx_load.txt v(outp) v(outn) v(xtx.sp) v(xtx.sn)
quit
.endc
.end
