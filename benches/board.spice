* battery and its capacitor on the board
rbat vbat_s vbat_r 0.1
lbat vbat_r vbat_b 2n
resr vbat_b vbat_c 10m
cbat vbat_c 0 1u

* control rail and its capacitor on the board
rvdd vdd_s vdd_r 0.2
lvdd vdd_r vdd_b 2n
rvdd_esr vdd_b vdd_c 20m
cvdd vdd_c 0 100n

* package, a bond wire and pad of 1 nh and 50 mohm for each pin
* Four wires in parallel carry VBAT and four PGND. PGND and VSS meet only on the board.
rwire_vbat vbat_b wire_vbat 12.5m
lwire_vbat wire_vbat vbat 0.25n
rwire_pgnd 0 wire_pgnd 12.5m
lwire_pgnd wire_pgnd pgnd 0.25n
rwire_vdd vdd_b wire_vdd 50m
lwire_vdd wire_vdd vdd 1n
rwire_vss 0 wire_vss 50m
lwire_vss wire_vss vss 1n

* bias current, 10 uA from a source of 10 Meg and 1 pF
gbias 0 ibias bias_on 0 10u
rbias ibias 0 10meg
cbias ibias 0 1p

* inputs and static pin through their source resistance
rinp inp_s inp 100
rinn inn_s inn 100
rsync sync_s sync_off 1k

* speaker
rspeaker outp speaker 8
lspeaker speaker outm 50u

xdut inp inn outp outm vbat pgnd vdd vss ibias sense sync_off samtern

* sense feeds the test-mode logic on the same die
csense sense vss 10f
