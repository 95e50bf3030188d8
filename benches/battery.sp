samtern idle frequency at 2.7, 3.6 and 4.8 V

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* the frequency at each voltage has settled by 30 us at ss_cold, and comes from the last six periods
.control
set wr_singlescale
set wr_vecnames

alterparam vbat=2.7
reset
save v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
tran 2n 32u 0 2n
wrdata battery_2.7.txt v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)

alterparam vbat=3.6
reset
save v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
tran 2n 32u 0 2n
wrdata battery_3.6.txt v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)

alterparam vbat=4.8
reset
save v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
tran 2n 32u 0 2n
wrdata battery_4.8.txt v(outp) v(outm) i(lspeaker) i(vbat_src) i(vdd_src)
.endc

* largest terminal voltages of the last analysis against the kit's ratings
.include ../build/rating.spice
.end
