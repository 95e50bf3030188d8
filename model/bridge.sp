model bridge: on-resistance at the output current, gate charge, output charge and body diode

.include ../cells/bridge.spice

* iout comes from the characterisation: the peak current at 0.1 W
vbat vbat 0 {vbat}
.csparam iout={iout}
vpgnd pgnd 0 0

* on-resistance
xron_p gp_on pgnd out_p vbat pgnd bridge
vgp_on gp_on 0 0
iload_p out_p pgnd {iout}
xron_n vbat gn_on out_n vbat pgnd bridge
vgn_on gn_on 0 {vbat}
iload_n vbat out_n {iout}

* gate charge with the drain switching 0.1 A
xqg_p gate_p pgnd swing_p vbat pgnd bridge
vdrive_p drive_p 0 pwl(0 {vbat} 10n {vbat} 30n 0)
rdrive_p drive_p gate_p 2
rswing_p swing_p pgnd 36
xqg_n vbat gate_n swing_n vbat pgnd bridge
vdrive_n drive_n 0 pwl(0 0 10n 0 30n {vbat})
rdrive_n drive_n gate_n 2
rswing_n vbat swing_n 36

* output charge from 0 to vbat with both switches off
xoff vbat pgnd out_off vbat pgnd bridge
vramp out_off 0 pwl(0 0 50n 0 150n {vbat})

* body diode of the low side carrying the output current with both switches off
xdiode vbat pgnd out_diode vbat pgnd bridge
idiode out_diode 0 {iout}

.control
set num_threads=1
save v(vbat) v(out_p) v(out_n) i(vdrive_p) i(vdrive_n) i(vramp) v(out_diode)
tran 0.05n 200n
meas tran vout_p find v(out_p) at=5n
meas tran vout_n find v(out_n) at=5n
meas tran vsupply find v(vbat) at=5n
let ron_p_ohm = (vsupply - vout_p) / iout
let ron_n_ohm = vout_n / iout
meas tran charge_p integ i(vdrive_p) from=5n to=195n
meas tran charge_n integ i(vdrive_n) from=5n to=195n
let qg_p_pc = abs(charge_p) * 1e12
let qg_n_pc = abs(charge_n) * 1e12
meas tran charge_out integ i(vramp) from=40n to=160n
let qoss_pc = abs(charge_out) * 1e12
meas tran vdiode find v(out_diode) at=190n
let diode_v = -vdiode
print ron_p_ohm ron_n_ohm qg_p_pc qg_n_pc qoss_pc diode_v
.endc
.end
