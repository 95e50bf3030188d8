samtern op-amp loops with their real loads, tian probe at each op-amp output

* The loops cannot be broken inside the flat extraction of the core, so the window and the op-amps
* are their own drawn blocks, extracted and reduced by make extract.
.include ../build/extracted/window_reduced.spice
.include ../build/extracted/opamp_reduced.spice
.include ../cells/comparator_high.spice
.include ../cells/comparator_low.spice
.include ../cells/bias.spice

* supplies, bias current and static pins
vdd vdd 0 {vdd}
vbat_source vbat_s 0 {vbat}
rbat vbat_s vbat 0.1
ibias_source 0 ibias dc 10u
rbias ibias 0 10meg
vsync sync_s 0 0
rsync sync_s sync_off 1k

* inputs at the common mode
vinp inp_s 0 {vdd/2}
rinp inp_s inp 100
vinn inn_s 0 {vdd/2}
rinn inn_s inn 100

* bridge outputs held at vbat/2 through the speaker impedance
voutp outp_s 0 {vbat/2}
routp outp_s outp_l 8
loutp outp_l outp 50u
voutm outm_s 0 {vbat/2}
routm outm_s outm_l 8
loutm outm_l outm 50u

xwindow inp inn outp outm vbat vdd 0 sync_off sp vcp up sm vcm um thh thl vref vrefp vrefm vtm ntm window
xbias ibias iop iom iot ichp iclp ichm iclm isn isv vdd 0 bias

* sense and supervisor mirror legs
rsn vdd isn 50k
rsv vdd isv 50k

* op-amps, each output broken by a probe
xopp vrefp sp vcp_amp iop vdd 0 opamp
xopm vrefm sm vcm_amp iom vdd 0 opamp
xopt vref ntm vtm_amp iot vdd 0 opamp
vprobe_p vcp vcp_amp dc 0 ac 0
iprobe_p 0 vcp dc 0 ac 0
vprobe_m vcm vcm_amp dc 0 ac 0
iprobe_m 0 vcm dc 0 ac 0
vprobe_t vtm vtm_amp dc 0 ac 0
iprobe_t 0 vtm dc 0 ac 0

* bench-only dc paths across the integrating capacitors, moving nothing above a few hundred hertz
* inductors are used because a 100 Mohm resistor multiplies the input offset by about 9000 and rails the integrator
ldcp vcp sp 1meg
ldcm vcm sm 1meg

* comparators as the mixer and threshold loads, latch state q low
xchp up thh vdd setp ichp vdd 0 comparator_high
xclp thl up 0 resetp iclp vdd 0 comparator_low
xchm um thh vdd setm ichm vdd 0 comparator_high
xclm thl um 0 resetm iclm vdd 0 comparator_low

.control
save vcp vcp_amp vcm vcm_amp vtm vtm_amp i(vprobe_p) i(vprobe_m) i(vprobe_t)

* voltage then current injection, one loop at a time
alter vprobe_p acmag=1
ac dec 40 1 1g
alter vprobe_p acmag=0
alter iprobe_p acmag=1
ac dec 40 1 1g
alter iprobe_p acmag=0
alter vprobe_m acmag=1
ac dec 40 1 1g
alter vprobe_m acmag=0
alter iprobe_m acmag=1
ac dec 40 1 1g
alter iprobe_m acmag=0
alter vprobe_t acmag=1
ac dec 40 1 1g
alter vprobe_t acmag=0
alter iprobe_t acmag=1
ac dec 40 1 1g

* loop gains
let tv_p = -ac1.v(vcp_amp)/ac1.v(vcp)
let ti_p = ac2.i(vprobe_p)/(1-ac2.i(vprobe_p))
let loop_p = (tv_p*ti_p-1)/(tv_p+ti_p+2)
let tv_m = -ac3.v(vcm_amp)/ac3.v(vcm)
let ti_m = ac4.i(vprobe_m)/(1-ac4.i(vprobe_m))
let loop_m = (tv_m*ti_m-1)/(tv_m+ti_m+2)
let tv_t = -ac5.v(vtm_amp)/ac5.v(vtm)
let ti_t = i(vprobe_t)/(1-i(vprobe_t))
let loop_t = (tv_t*ti_t-1)/(tv_t+ti_t+2)

* the integrator gains dip near the 26 Hz resonance of the dc paths, so their crossings are searched above 10 kHz
let db_p = db(loop_p)
let db_m = db(loop_m)
let db_t = db(loop_t)
let phase_p = 180/pi*ph(loop_p)
let phase_m = 180/pi*ph(loop_m)
let phase_t = 180/pi*ph(loop_t)
meas ac ugf_p when db_p=0 fall=1 from=1e4
meas ac ugf_m when db_m=0 fall=1 from=1e4
meas ac ugf_t when db_t=0 fall=last
meas ac crossing_p find phase_p at=ugf_p
meas ac crossing_m find phase_m at=ugf_m
meas ac crossing_t find phase_t at=ugf_t

* wrapped phase, so a margin past 180 degrees is a negative one
let pm_p_deg = 180+crossing_p
let pm_m_deg = 180+crossing_m
let pm_mid_deg = 180+crossing_t
if pm_p_deg > 180
  let pm_p_deg = pm_p_deg-360
end
if pm_m_deg > 180
  let pm_m_deg = pm_m_deg-360
end
if pm_mid_deg > 180
  let pm_mid_deg = pm_mid_deg-360
end
let ugf_p_mhz = ugf_p/1e6
let ugf_m_mhz = ugf_m/1e6
let ugf_mid_mhz = ugf_t/1e6
print pm_p_deg pm_m_deg pm_mid_deg ugf_p_mhz ugf_m_mhz ugf_mid_mhz
echo "phase_margin_deg = $&pm_p_deg"
echo "phase_margin_deg = $&pm_m_deg"
echo "phase_margin_deg = $&pm_mid_deg"
.endc

.end
