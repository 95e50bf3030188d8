model opamp: open-loop gain, input capacitance and supply in the integrator

.include ../cells/opamp.spice
.include ../cells/window.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss dc 10u

* one side's network with its own reference, on a supply of its own so it stays out of the op-amp's current
vdd_network vdd_network 0 {vdd}
xref vdd_network ref vss in other window_reference
vin in_source 0 {vdd/2}
rin in_source in 100
vother other_source 0 {vdd/2}
rother other_source other 100
vbridge bridge 0 {vbat/2}
vvtm vtm 0 {1.25*vdd/2-vbat/8}
vxother xother 0 {vdd/2}
xside in bridge vtm s vc u xown xother vss vdd_network vss vdd_network window_side

* bench-only dc path across the integrator, open above a few hundred hertz
ldc vc s 1meg

* loop break at the op-amp output, and the op-amp's input current
vprobe vc out dc 0 ac 1
iprobe 0 vc dc 0 ac 0
vpin s s_pin 0
xdut ref s_pin out ib vdd vss opamp

.control
set num_threads=1
op
let opamp_ua = -i(vdd) * 1e6
print opamp_ua

ac dec 20 1 100meg
let open_loop = v(out) / (v(ref) - v(s))
let gain = mag(open_loop)
let input_pf = imag(i(vpin) / v(s)) / (2 * pi * frequency) * 1e12
meas ac gain_dc find gain at=10
meas ac gain_1m find gain at=1e6
meas ac gain_2m find gain at=2e6
meas ac input_1m find input_pf at=1e6
let opamp_gbw_mhz = gain_1m
let opamp_gbw_2m_mhz = 2 * gain_2m
let opamp_dc_gain_db = 20 * log10(gain_dc)
let opamp_input_pf = abs(input_1m)
print opamp_gbw_mhz opamp_gbw_2m_mhz opamp_dc_gain_db opamp_input_pf

* loop gain by the current and voltage injections of the stability bench
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 20 1 100meg
let tv = -ac1.v(out) / ac1.v(vc)
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * ph(loop)
meas ac ugf when loop_db=0 fall=1 from=1e4
meas ac phase_at_ugf find loop_phase at=ugf
let loop_ugf_mhz = ugf / 1e6
let loop_phase_margin_deg = 180 + phase_at_ugf
if loop_phase_margin_deg > 180
  let loop_phase_margin_deg = loop_phase_margin_deg - 360
end
print loop_ugf_mhz loop_phase_margin_deg

.endc
.end
