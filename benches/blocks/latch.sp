latch block bench

.include ../../cells/latch.spice

.param tedge=100p

vdd vdd 0 {vdd}
vss vss 0 0

* drive through the output impedance of a small inverter
vs sdrive 0 pwl(0 0 10n 0 {10n+tedge} {vdd} 15n {vdd} {15n+tedge} 0 40n 0 {40n+tedge} {vdd} 45n {vdd} {45n+tedge} 0 52n 0 {52n+tedge} {vdd} 56n {vdd} {56n+tedge} 0)
vr rdrive 0 pwl(0 0 25n 0 {25n+tedge} {vdd} 30n {vdd} {30n+tedge} 0)
vrst rstdrive 0 pwl(0 {vdd} 5n {vdd} {5n+tedge} 0 50n 0 {50n+tedge} {vdd} 58n {vdd} {58n+tedge} 0)
rs sdrive s 1k
rr rdrive r 1k
rrst rstdrive rst 1k

xdut s r rst q qb vdd vss latch

* loads, the driver input and the comparator enables plus wiring
xlq1 qload q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlq2 qload q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwq q 0 8f
cwqb qb 0 8f

.tran 10p 65n 0 20p
.save v(vdd) v(s) v(r) v(rst) v(q) v(qb)

.meas tran set_q trig v(s) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran set_qb trig v(s) val={vdd/2} rise=1 targ v(qb) val={vdd/2} fall=1
.meas tran reset_q trig v(r) val={vdd/2} rise=1 targ v(q) val={vdd/2} fall=1
.meas tran reset_qb trig v(r) val={vdd/2} rise=1 targ v(qb) val={vdd/2} rise=1
.meas tran rst_q trig v(rst) val={vdd/2} rise=1 targ v(q) val={vdd/2} fall=2
.meas tran rst_qb trig v(rst) val={vdd/2} rise=1 targ v(qb) val={vdd/2} rise=2
.meas tran supply find v(vdd) at=1n
.meas tran q_set_on find v(q) at=14n
.meas tran q_set_held find v(q) at=24n
.meas tran q_reset_on find v(q) at=29n
.meas tran q_reset_held find v(q) at=39n
.meas tran q_rst_with_s find v(q) at=55n
.meas tran qb_rst_with_s find v(qb) at=55n
.meas tran q_after_rst find v(q) at=64n
.meas tran q_hold_min min v(q) from=16n to=24n
.meas tran q_hold_max max v(q) from=31n to=39n

.meas tran delay_ns param='1e9*max(max(max(set_q, set_qb), max(reset_q, reset_qb)), max(rst_q, rst_qb))'
.meas tran set_ok param='q_set_on > 0.9*supply && q_set_held > 0.9*supply && q_hold_min > 0.9*supply'
.meas tran reset_ok param='q_reset_on < 0.1*supply && q_reset_held < 0.1*supply && q_hold_max < 0.1*supply'
.meas tran rst_ok param='q_rst_with_s < 0.1*supply && qb_rst_with_s > 0.9*supply && q_after_rst < 0.1*supply'
.meas tran function_ok param='set_ok && reset_ok && rst_ok'

.end
