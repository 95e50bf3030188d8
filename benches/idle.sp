samtern idle, loops started about 135 degrees apart

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1

* the locked loops are in phase by 15 us at every corner and mismatch sample of the CI runs, and the
* figures come from the last six periods; the free ones need the whole record for their drift
.csparam stop={coupling == 0 ? 60u : 38u}

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
tran 2n $&stop 0 2n
wrdata idle.txt v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
.endc
.end
