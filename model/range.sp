model range: op-amp output range in an inverting gain of four with the mixer's load

.include ../cells/opamp.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss dc 10u
vref ref 0 {vdd/2}
vsweep sweep 0 {vdd/2}
rin sweep n 20k
rfb n out 80k
rload out ref 76k
xdut ref n out ib vdd vss opamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0.5 1.3 4m
wrdata range.txt v(out)
.endc
.end
