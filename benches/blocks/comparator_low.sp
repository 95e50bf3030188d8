comparator_low block bench

.include ../../cells/comparator_low.spice
.include ../../cells/latch.spice

.param cm=0.56
.param slope={0.15e6*vbat}
.param window={0.2*vbat/1.1}
.param loop=40n
.param half={window/slope+2*loop}
.param peak={cm+window+slope*loop}
.param trough={cm-slope*loop}
.param tstop={2*half+window/slope+loop+60n}

vdd vdd 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}
vss vss 0 0

* mixer node, a compensated divider from the integrator output and the other side
vc vc 0 pwl(0 {cm+1.1*(peak-cm)} {half} {cm+1.1*(trough-cm)} {2*half} {cm+1.1*(peak-cm)} {tstop} {cm+1.1*(peak-cm)-1.1*slope*(tstop-2*half)})
vx x 0 {cm}
rvc vc inm 50k
cvc vc inm 1p
rx x inm 500k
cx x inm 0.1p

* threshold divider node with its decoupling
vth threshold 0 {cm}
rth threshold inp 50k
cth inp 0 2p

* bias sink
ibias ib 0 10u

* input difference for the measures
bdiff diff 0 v=v(inp)-v(inm)

xdut inp inm en out ib vdd_comparator vss comparator_low

* latch, set near each peak as the high comparator would
vs sdrive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 {2*half-30n} 0 {2*half-29.9n} {vdd} {2*half+50n} {vdd} {2*half+50.1n} 0)
rs sdrive s 1k
vrst rst 0 0
xlatch s out rst en qb vdd vss latch
cwire out 0 15f
xlq1 qload en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlq2 qload en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.tran 0.1n {tstop} 0 0.5n
.save v(diff) v(out) v(en) i(vdd_comparator)

.meas tran delay_rise1 trig v(diff) val=0 rise=1 targ v(out) val={vdd/2} rise=1
.meas tran delay_rise2 trig v(diff) val=0 rise=2 targ v(out) val={vdd/2} rise=2
.meas tran delay_ns param='1e9*max(delay_rise1, delay_rise2)'
.meas tran delay_fall trig v(diff) val=0 fall=1 targ v(out) val={vdd/2} fall=1
.meas tran delay_fall_ns param='1e9*delay_fall'
.meas tran supply avg i(vdd_comparator) from={window/slope+loop} to={2*half+window/slope+loop}
.meas tran supply_ua param='-1e6*supply'
.meas tran out_high find v(out) at={window/slope+loop+20n}
.meas tran en_low find v(en) at={window/slope+loop+20n}
.meas tran out_low_max max v(out) from={half+loop+200n} to={2*half+window/slope+loop-5n}
.meas tran out_low_end find v(out) at={2*half}
.meas tran output_valid param='out_high > 0.9*vdd && en_low < 0.1*vdd && out_low_max < 0.1*vdd && out_low_end < 0.1*vdd'

.end
