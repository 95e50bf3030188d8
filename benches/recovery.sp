samtern recovery after 200 us of a clipping input

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1
.param modulation=1.2
.param hold=200u
.param edge=100n
.param swing={modulation*vbat/4}

* the pins go past the rails by 0.18 V, because at 3.6 V a modulation above 1 needs more than vdd between them
vinp inp_s 0 pwl(0 {vdd/2} 2u {vdd/2} {2u + edge} {vdd/2 + swing} {2u + hold} {vdd/2 + swing} {2u + hold + edge} {vdd/2})
vinn inn_s 0 pwl(0 {vdd/2} 2u {vdd/2} {2u + edge} {vdd/2 - swing} {2u + hold} {vdd/2 - swing} {2u + hold + edge} {vdd/2})

.control
set wr_singlescale
set wr_vecnames
save v(inp_s) v(inn_s) v(outp) v(outm)
tran 5n 262u 0 2n
wrdata recovery.txt v(inp_s) v(inn_s) v(outp) v(outm)
.endc
.end
