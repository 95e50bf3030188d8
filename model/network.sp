model network: window levels, coupling, mixer lowpass and passive units

.include ../cells/window.spice

vbat vbat 0 {vbat}
vdd vdd 0 {vdd}
vsync sync_off 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vop outp 0 0
vom outm 0 pulse({vbat} 0 200n 1n 1n 10u 20u)

* op-amp outputs stand in as sources, and the summing nodes are held at vref
rvtm vtms vtm 1
vvtm vtms 0 {1.25*vdd/2-vbat/8}
rvcp vcps vcp 1k
vvcp vcps 0 {vdd/2}
rvcm vcms vcm 1k
vvcm vcms 0 {vdd/2}
vsp sp 0 {vdd/2}
vsm sm 0 {vdd/2}

xdut inp inn outp outm vbat vdd 0 sync_off sp vcp up sm vcm um thh thl vref vrefp vrefm vtm ntm window

* one resistor unit and one capacitor unit of the integrator
vunit unit 0 1
xunit unit 0 0 window_r20k
vcap cap 0 pwl(0 0 1u 0 2u 1)
xcap cap 0 sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6

.control
set num_threads=1
save v(up) v(vref) v(thh) v(thl) v(vbat) v(outm) v(outp) v(vtm) i(vdd) i(vbat) i(vunit) i(vcap)
op
let window_high = (v(thh) - v(vref)) / v(vbat)
let window_low = (v(vref) - v(thl)) / v(vbat)
let ratio_other = (v(up) - v(vref)) / (0.2 * v(outm) + 0.8 * v(vtm) - v(vref))
let k_other = ratio_other / (1 - ratio_other)
let window_vdd_ua = -i(vdd) * 1e6
let window_vbat_ua = -i(vbat) * 1e6
let unit_kohm = -1e-3 / i(vunit)
print window_high window_low k_other window_vdd_ua window_vbat_ua unit_kohm

* the other side's output falls at 200 ns; the mixer's lag is the area between its step and an ideal one
tran 0.5n 2u
meas tran u_before find v(up) at=190n
meas tran u_after find v(up) at=1.9u
let u_step = u_after - u_before
let lag = (v(up) - u_after) / (u_before - u_after)
meas tran lag_area integ lag from=200.5n to=1.9u
let mixer_lag_ns = lag_area * 1e9
meas tran cap_current avg i(vcap) from=1.2u to=1.8u
let unit_pf = -cap_current * 1e6
print u_step mixer_lag_ns unit_pf
.endc
.end
