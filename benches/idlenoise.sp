samtern idle record for the speaker current's noise in the audio band

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
save i(lspeaker)
tran 2n 400u 0 2n
wrdata idlenoise.txt i(lspeaker)
.endc
.end
