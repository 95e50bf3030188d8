samtern overload, DC input at a modulation of 0.85

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1
.param modulation=0.85

vinp inp_s 0 {vdd/2 + modulation*vbat/4}
vinn inn_s 0 {vdd/2 - modulation*vbat/4}

* the DC input settles within two of its 10 to 15 us periods, and the figures come from the last three
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outm) v(xdut.xcore.vcp) v(xdut.xcore.vcm)
tran 2n 60u 0 2n
wrdata overload.txt v(outp) v(outm) v(xdut.xcore.vcp) v(xdut.xcore.vcm)
.endc
.end
