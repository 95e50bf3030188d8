model noise: one side's output noise from its integrator, network, reference and op-amp

.include ../cells/opamp.spice
.include ../cells/window.spice

vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss dc 10u

* both input pins through the board's 100 ohm, the side's own reference and an ideal midpoint
vin in_source 0 dc {vdd/2} ac 1
rin in_source in 100
vother other_source 0 dc {vdd/2}
rother other_source other 100
xref vdd ref vss in other window_reference
vvtm vtm 0 {1.25*vdd/2-vbat/8}
vxother xother 0 {vdd/2}
xside in out vtm s vc u xown xother vss vdd vss vdd window_side
xdut ref s vc ib vdd vss opamp

* the comparators, latch, driver and bridge as their average, a noiseless gain from vc to the output
bmodulator out 0 v = {vbat/2} + 10 * (v(vc) - v(ref))

* KLU breaks .noise, so this deck goes back to the sparse solver
.option sparse

.control
set num_threads=1
noise v(out) vin dec 50 20 20k
let side_noise_uv = onoise_total * 1e6
print side_noise_uv
setplot previous
let density = onoise_spectrum * 1e9
let side_20hz_nv = density[0]
let side_2khz_nv = density[100]
let side_20khz_nv = density[length(density) - 1]
print side_20hz_nv side_2khz_nv side_20khz_nv
.endc
.end
