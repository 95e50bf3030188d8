model driver: delays, dead time and battery charge a cycle of one side with no load current, sense and supervisor supply

.include ../cells/driver.spice
.include ../cells/bridge.spice
.include ../cells/sense.spice
.include ../cells/supervisor.spice

.param period=2.857u
.csparam period={period}
.csparam vbat={vbat}
.csparam vdd={vdd}

* battery pin as on the board
vbatsrc bat_src 0 {vbat}
rbat bat_src bat_l 0.1
lbat bat_l vbat 2n
cbat vbat bat_esr 1u
resr bat_esr 0 10m
vpgnd pgnd 0 0
vvss vss 0 0

* one side, its output loaded only by its wiring, as at idle with both sides in phase
vin in_src 0 pulse(0 {vdd} {0.25*period} 1n 1n {0.5*period-1n} {period})
rin in_src in 500
vhold hold 0 0
vdd_driver vdd_driver 0 {vdd}
vpin_driver vbat vbat_driver 0
vpin_bridge vbat vbat_bridge 0
xdut in hold gp gn vbat_driver pgnd vdd_driver vss driver
xbridge gp gn out vbat_bridge pgnd bridge
cwgp gp pgnd 0.5p
cwgn gn pgnd 0.5p
cwout out pgnd 1p

* sense stage on the output, and the supervisor released
vdd_sense vdd_sense 0 {vdd}
isn isn vss 10u
xsense out sense isn vdd_sense vss sense
csense sense vss 30f
vdd_super vdd_super 0 {vdd}
vpin_super vbat vbat_super 0
isv isv vss 10u
xsuper isv hold_super rst_super vbat_super pgnd vdd_super vss supervisor
chold hold_super pgnd 40f
crst rst_super vss 20f

.control
set num_threads=1
save v(in) v(out) v(gp) v(gn) i(vpin_driver) i(vpin_bridge) i(vdd_driver) i(vdd_sense) i(vdd_super) i(vpin_super)
let stop = 4 * period
tran 1n $&stop

* third cycle, from in at vdd/2 to out at vbat/2
let measure = 2 * period
let half_vdd = vdd / 2
let half_vbat = vbat / 2
meas tran in_rise when v(in)=$&half_vdd rise=1 td=$&measure
meas tran out_rise when v(out)=$&half_vbat rise=1 td=$&measure
meas tran in_fall when v(in)=$&half_vdd fall=1 td=$&measure
meas tran out_fall when v(out)=$&half_vbat fall=1 td=$&measure
let driver_rise_ns = (out_rise - in_rise) * 1e9
let driver_fall_ns = (out_fall - in_fall) * 1e9

* dead time on the gates, thresholds 0.8 v above pgnd for gn and 1.0 v below vbat for gp
let gp_threshold = vbat - 1.0
meas tran gn_off when v(gn)=0.8 fall=1 td=$&measure
meas tran gp_on when v(gp)=$&gp_threshold fall=1 td=$&measure
meas tran gp_off when v(gp)=$&gp_threshold rise=1 td=$&measure
meas tran gn_on when v(gn)=0.8 rise=1 td=$&measure
let dead_rise_ns = (gp_on - gn_off) * 1e9
let dead_fall_ns = (gn_on - gp_off) * 1e9

* supplies over two whole cycles
let window_end = measure + 2 * period
meas tran driver_avg avg i(vpin_driver) from=$&measure to=$&window_end
meas tran bridge_avg avg i(vpin_bridge) from=$&measure to=$&window_end
meas tran driver_vdd_avg avg i(vdd_driver) from=$&measure to=$&window_end
meas tran sense_vdd_avg avg i(vdd_sense) from=$&measure to=$&window_end
meas tran super_vdd_avg avg i(vdd_super) from=$&measure to=$&window_end
meas tran super_vbat_avg avg i(vpin_super) from=$&measure to=$&window_end
let side_charge_pc = (driver_avg + bridge_avg) * period * 1e12
let driver_vdd_ua = -driver_vdd_avg * 1e6
let sense_ua = -sense_vdd_avg * 1e6
let supervisor_vdd_ua = -super_vdd_avg * 1e6
let supervisor_vbat_ua = super_vbat_avg * 1e6
print driver_rise_ns driver_fall_ns dead_rise_ns dead_fall_ns side_charge_pc driver_vdd_ua sense_ua supervisor_vdd_ua supervisor_vbat_ua
.endc
.end
