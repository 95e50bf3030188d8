opamp integrator loop gain, tian probe at the output

.include ../../cells/opamp.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss dc 10u

* reference divider as in the window, on its own supply so it stays out of supply_ua
vdd_ref vdd_ref 0 {vdd}
xrv1 vdd_ref rv vss sky130_fd_pr__res_high_po w=1 l=306.22
xrv2 rv ref vss sky130_fd_pr__res_high_po w=1 l=306.22
xrv3 ref rv2 vss sky130_fd_pr__res_high_po w=1 l=306.22
xrv4 rv2 vss vss sky130_fd_pr__res_high_po w=1 l=306.22
xcv ref vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
vin in_source 0 {vdd/2}
rin in_source in 100

* window network of one side
xri in s vss sky130_fd_pr__res_high_po w=1 l=121.79
xrf bridge s vss sky130_fd_pr__res_high_po w=1 l=244.74
xrt vtm s vss sky130_fd_pr__res_high_po w=1 l=60.31
vbridge bridge 0 {vbat/2}
vtm vtm 0 {1.25*vdd/2-vbat/8}
xci1 mid s sky130_fd_pr__cap_mim_m3_1 w=194.79 l=194.79
xci2 vc mid sky130_fd_pr__cap_mim_m3_1 w=194.79 l=194.79
xrz mid vss vss sky130_fd_pr__res_high_po w=1 l=29.57

* bench-only dc path across c_i, moving nothing above a few hundred hertz. an inductor is used
* because a 100 Mohm resistor multiplies the input offset by about 9000 and rails the output.
ldc vc s 1meg

* mixer and comparator inputs
xrm vc u vss sky130_fd_pr__res_high_po w=1 l=152.52
xcm vc u sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrx u xother vss sky130_fd_pr__res_high_po w=1 l=1382.06
vxother xother 0 {vdd/2}
xcu u vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* loop break between the op-amp output and the network
vprobe vc out dc 0 ac 1
iprobe 0 vc dc 0 ac 0

xdut ref s out ib vdd vss opamp

.control
save v(out) v(vc) v(s) v(ref) i(vprobe) i(vdd)
op
let supply_ua = -i(vdd)*1e6
let offset_mv = (v(s) - v(ref))*1e3
print supply_ua offset_mv

ac dec 40 1 1g
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 40 1 1g

let tv = -ac1.v(out)/ac1.v(vc)
let ti = i(vprobe)/(1-i(vprobe))
let loop = (tv*ti-1)/(tv+ti+2)
let loop_db = db(loop)
let loop_phase = 180/pi*ph(loop)
meas ac ugf when loop_db=0 fall=1 from=1e4
meas ac phase_at_ugf find loop_phase at=ugf
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180+phase_at_ugf
if phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg-360
end
let open_loop = db(ac1.v(out)/(ac1.v(ref)-ac1.v(s)))
let dc_gain_db = open_loop[0]
print ugf_mhz phase_margin_deg dc_gain_db
.endc

.end
