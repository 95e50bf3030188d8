samtern start-up from zero, supplies together, battery first, or bias late

.include ../cells/samtern.spice
.include board.spice

.param sequence=0
.param t_battery=2u
.param t_control={sequence == 1 ? 22u : 2u}
.param t_bias={sequence == 2 ? 22u : t_control}
* each record ends 10 us or more after the last supply settles, past three periods in phase at ss_cold
.csparam stop={sequence == 0 ? 26u : sequence == 1 ? 46u : 40u}

vbat_src vbat_s 0 pwl(0 0 {t_battery} 0 {t_battery + 10u} {vbat})
vdd_src vdd_s 0 pwl(0 0 {t_control} 0 {t_control + 10u} {vdd})
vbias bias_on 0 pwl(0 0 {t_bias} 0 {t_bias + 1u} 1)
vsync sync_s 0 0
vinp inp_s 0 pwl(0 0 {t_control} 0 {t_control + 10u} {vdd/2})
vinn inn_s 0 pwl(0 0 {t_control} 0 {t_control + 10u} {vdd/2})

* latches and level shifters lean to opposite states before the supplies rise
.ic v(xdut.qp)=0.3 v(xdut.xcore.qbp)=0 v(xdut.qm)=0 v(xdut.xcore.qbm)=0.3
.ic v(xdut.xdriverp.lsq)=0.5 v(xdut.xdriverp.lsqb)=0 v(xdut.xdriverm.lsq)=0 v(xdut.xdriverm.lsqb)=0.5

.control
set wr_singlescale
set wr_vecnames
save v(vbat_s) v(vdd_s) v(bias_on) v(outp) v(outm) i(lspeaker)
tran 2n $&stop 0 2n uic
wrdata startup.txt v(vbat_s) v(vdd_s) v(bias_on) v(outp) v(outm) i(lspeaker)
.endc
.end
