samtern idle at the corner with coupling on, for the model's frequency

.include ../cells/samtern.spice
.include ../benches/board.spice
.include ../benches/idle_start.spice

.param coupling=1

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* the idle bench's figures come from its last six periods, and 32 us holds them once the loops are in phase
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
tran 2n 32u 0 2n
wrdata idle.txt v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
.endc
.end
