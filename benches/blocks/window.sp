window network, thresholds and coupling factor at DC

.include ../../cells/window.spice

.param vref_ideal={vdd/2}
.param vtm_ideal={1.25*vdd/2-vbat/8}

vbat vbat 0 {vbat}
vdd vdd 0 {vdd}
vsync sync_off 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vop outp 0 0
vom outm 0 {vbat}

* op-amp outputs stand in as sources, and the summing nodes are held at vref
rvtm vtms vtm 1
vvtm vtms 0 {vtm_ideal}
rvcp vcps vcp 1k
vvcp vcps 0 {vdd/2}
rvcm vcms vcm 1k
vvcm vcms 0 {vdd/2}
vsp sp 0 {vdd/2}
vsm sm 0 {vdd/2}

xdut inp inn outp outm vbat vdd 0 sync_off sp vcp up sm vcm um thh thl vref vrefp vrefm vtm ntm window

.control
op
let window_high = (v(thh) - v(vref)) / v(vbat)
let window_low = (v(vref) - v(thl)) / v(vbat)
let xm_open = 0.2 * v(outm) + 0.8 * v(vtm)
let xp_open = 0.2 * v(outp) + 0.8 * v(vtm)
let ratio_other = (v(up) - v(vref)) / (xm_open - v(vref))
let k_other = ratio_other / (1 - ratio_other)
print v(vref) v(thh) v(thl) v(ntm) v(xdut.xp) v(xdut.xm)
print window_high window_low k_other
alter vsync dc=1.8
op
let ratio_own = (v(up) - v(vref)) / (0.2 * v(outp) + 0.8 * v(vtm) - v(vref))
let k_sync_off = ratio_own / (1 - ratio_own)
print k_sync_off
.endc
.end
