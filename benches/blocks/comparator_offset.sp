comparator input offsets, enabled and swept at dc

.include ../../cells/comparator_high.spice
.include ../../cells/comparator_low.spice

vdd vdd 0 {vdd}
vss vss 0 0

* high comparator at the middle of its common-mode range
vhigh_cm high_inm 0 1.24
vhigh high_inp high_inm 0
ihigh high_ib 0 10u
xhigh high_inp high_inm vdd high_out high_ib vdd vss comparator_high

* low comparator likewise
vlow_cm low_inm 0 0.56
vlow low_inp low_inm 0
ilow low_ib 0 10u
xlow low_inp low_inm vdd low_out low_ib vdd vss comparator_low

.csparam vdd={vdd}

.control
save v(high_out) v(low_out)
let half_vdd = vdd / 2
dc vhigh -100m 100m 0.05m
meas dc high_input find v-sweep when v(high_out)=$&half_vdd rise=1
let high_offset_mv = 1e3 * high_input
print high_offset_mv

* a new dc plot leaves the first one's vectors behind
dc vlow -100m 100m 0.05m
meas dc low_input find v-sweep when v(low_out)=$&half_vdd rise=1
let low_offset_mv = 1e3 * low_input
print low_offset_mv
.endc

.end
