model comparators: delay from each threshold crossing to the latch output, and supply

.include ../cells/comparator_high.spice
.include ../cells/comparator_low.spice
.include ../cells/latch.spice

* cm_high, cm_low and slope come from the characterisation: the thresholds on u and the ramp of u there
.param window={0.2*vbat/1.1}
.param loop=40n
.param half={window/slope+2*loop}
.param tstop={2*half+window/slope+loop+60n}

vdd vdd 0 {vdd}
vss vss 0 0
vdd_high vdd_high 0 {vdd}
vdd_low vdd_low 0 {vdd}
vrst rst 0 0

* high comparator, u ramps through th+ from a compensated divider as in the mixer
vhigh_vc high_vc 0 pwl(0 {cm_high-1.1*(window+slope*loop)} {half} {cm_high+1.1*slope*loop} {2*half} {cm_high-1.1*(window+slope*loop)} {tstop} {cm_high-1.1*(window+slope*loop)+1.1*slope*(tstop-2*half)})
vhigh_x high_x 0 {cm_high}
rhigh_vc high_vc high_u 50k
chigh_vc high_vc high_u 1p
rhigh_x high_x high_u 500k
chigh_x high_x high_u 0.1p
vhigh_th high_th_source 0 {cm_high}
rhigh_th high_th_source high_th 50k
chigh_th high_th 0 2p
ihigh high_ib 0 10u
bhigh_diff high_diff 0 v=v(high_u)-v(high_th)
xhigh high_u high_th high_en high_out high_ib vdd_high vss comparator_high
vhigh_reset high_rdrive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 {2*half-30n} 0 {2*half-29.9n} {vdd} {2*half+50n} {vdd} {2*half+50.1n} 0)
rhigh_reset high_rdrive high_r 1k
xhigh_latch high_out high_r rst high_q high_en vdd vss latch
chigh_wire high_out 0 15f
xhigh_load1 high_load high_q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xhigh_load2 high_load high_q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* low comparator, u ramps down through th- likewise
vlow_vc low_vc 0 pwl(0 {cm_low+1.1*(window+slope*loop)} {half} {cm_low-1.1*slope*loop} {2*half} {cm_low+1.1*(window+slope*loop)} {tstop} {cm_low+1.1*(window+slope*loop)-1.1*slope*(tstop-2*half)})
vlow_x low_x 0 {cm_low}
rlow_vc low_vc low_u 50k
clow_vc low_vc low_u 1p
rlow_x low_x low_u 500k
clow_x low_x low_u 0.1p
vlow_th low_th_source 0 {cm_low}
rlow_th low_th_source low_th 50k
clow_th low_th 0 2p
ilow low_ib 0 10u
blow_diff low_diff 0 v=v(low_th)-v(low_u)
xlow low_th low_u low_en low_out low_ib vdd_low vss comparator_low
vlow_set low_sdrive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 {2*half-30n} 0 {2*half-29.9n} {vdd} {2*half+50n} {vdd} {2*half+50.1n} 0)
rlow_set low_sdrive low_s 1k
xlow_latch low_s low_out rst low_en low_qb vdd vss latch
clow_wire low_out 0 15f
xlow_load1 low_load low_en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlow_load2 low_load low_en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.csparam vdd={vdd}
.csparam start={window/slope+loop}
.csparam stop={2*half+window/slope+loop}
.csparam tstop={tstop}

.control
set num_threads=1
save v(high_diff) v(high_q) v(low_diff) v(low_en) i(vdd_high) i(vdd_low)
tran 0.1n $&tstop 0 0.5n
let half_vdd = vdd / 2

* the second decision of each, after a whole cycle of its latch
meas tran high_cross when v(high_diff)=0 rise=2
meas tran high_set when v(high_q)=$&half_vdd rise=2
meas tran low_cross when v(low_diff)=0 rise=2
meas tran low_reset when v(low_en)=$&half_vdd fall=2
let high_delay_ns = (high_set - high_cross) * 1e9
let low_delay_ns = (low_reset - low_cross) * 1e9
meas tran high_supply avg i(vdd_high) from=$&start to=$&stop
meas tran low_supply avg i(vdd_low) from=$&start to=$&stop
let high_ua = -high_supply * 1e6
let low_ua = -low_supply * 1e6
print high_delay_ns low_delay_ns high_ua low_ua
.endc
.end
