.include core.spice
.include bias.spice
.include supervisor.spice
.include driver.spice
.include bridge.spice
.include sense.spice
.include decap.spice

.subckt samtern INP INN OUTP OUTM VBAT PGND VDD VSS IBIAS SENSE SYNC_OFF
xcore INP INN OUTP OUTM VBAT VDD VSS IOP IOM IOT ICHP ICLP ICHM ICLM RST SYNC_OFF QP QM core
xbias IBIAS IOP IOM IOT ICHP ICLP ICHM ICLM ISN ISV VDD VSS bias
xsupervisor ISV HOLD RST VBAT PGND VDD VSS supervisor

* bridge sides
xdriverp QP HOLD GPP GNP VBAT PGND VDD VSS driver
xbridgep GPP GNP OUTP VBAT PGND bridge
xdriverm QM HOLD GPM GNM VBAT PGND VDD VSS driver
xbridgem GPM GNM OUTM VBAT PGND bridge
xsense OUTP SENSE ISN VDD VSS sense
xdecap VDD VSS decap

* estimated p-substrate between the grounds' taps, which share it
rsubstrate VSS PGND 100

* estimated wire loads
cwgpp GPP PGND 0.5p
cwgnp GNP PGND 0.5p
cwgpm GPM PGND 0.5p
cwgnm GNM PGND 0.5p
cwoutp OUTP PGND 1p
cwoutm OUTM PGND 1p
cwhold HOLD PGND 60f
cwrst RST VSS 60f
cwsense SENSE VSS 20f
cwqp QP VSS 100f $ 1 mm of met2 and vias at 0.1 ff/um, from the core's left edge past its corner to the driver beside the bridge
cwqm QM VSS 100f $ same route from the right edge
cwiop IOP VSS 30f
cwiom IOM VSS 30f
cwiot IOT VSS 30f
cwichp ICHP VSS 30f
cwiclp ICLP VSS 30f
cwichm ICHM VSS 30f
cwiclm ICLM VSS 30f
cwisn ISN VSS 30f
cwisv ISV VSS 30f
.ends samtern
