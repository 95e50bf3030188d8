.param vc_low={vdd/2 - 0.11*vbat}
.param vc_span={0.22*vbat}

vbat_src vbat_s 0 {vbat}
vdd_src vdd_s 0 {vdd}
vbias bias_on 0 1
vsync sync_s 0 {(1 - coupling)*vdd}

* both latches low and both integrators rising, side m three eighths of a period ahead
* A mirror-image start would sit on the anti-phase equilibrium of the coupled pair.
.ic v(xdut.xcore.vcp)={vc_low + 0.1*vc_span} v(xdut.xcore.vcm)={vc_low + 0.85*vc_span}
.ic v(xdut.qp)=0 v(xdut.xcore.qbp)={vdd} v(xdut.qm)=0 v(xdut.xcore.qbm)={vdd}
.ic v(xdut.xdriverp.lsq)=0 v(xdut.xdriverp.lsqb)={vbat} v(xdut.xdriverm.lsq)=0 v(xdut.xdriverm.lsqb)={vbat}

* summing nodes and references at their settled level, so the integrators do not rail at the start
.ic v(xdut.xcore.sp)={vdd/2} v(xdut.xcore.sm)={vdd/2} v(xdut.xcore.vrefp)={vdd/2} v(xdut.xcore.vrefm)={vdd/2} v(xdut.xcore.vref)={vdd/2}
