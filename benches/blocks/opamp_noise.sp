opamp input-referred noise, unity-gain follower

.include ../../cells/opamp.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias ib vss dc 10u

* input at vref through the source resistance
vin in_source 0 dc {vdd/2} ac 1
rin in_source in 10

* mixer leg as the output load
xrm out u vss sky130_fd_pr__res_high_po w=1 l=152.52
xcm out u sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xrx u xother vss sky130_fd_pr__res_high_po w=1 l=1382.06
vxother xother 0 {vdd/2}

xdut in out out ib vdd vss opamp

* KLU breaks .noise, so this deck goes back to the sparse solver
.option sparse

.control
noise v(out) vin dec 50 20 20k
let noise_nv = inoise_total/sqrt(20k-20)*1e9
print noise_nv
setplot previous
let density = inoise_spectrum*1e9
let noise_20hz_nv = density[0]
let noise_20khz_nv = density[length(density)-1]
print noise_20hz_nv noise_20khz_nv
.endc

.end
