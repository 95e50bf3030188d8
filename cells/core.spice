.subckt core INP INN OUTP OUTM VBAT VDD VSS IOP IOM IOT ICHP ICLP ICHM ICLM RST SYNC_OFF QP QM
xwindow INP INN OUTP OUTM VBAT VDD VSS SYNC_OFF SP VCP UP SM VCM UM THH THL VREF VREFP VREFM VTM NTM window

* integrators and midpoint amplifier
xopp VREFP SP VCP IOP VDD VSS opamp
xopm VREFM SM VCM IOM VDD VSS opamp
xopt VREF NTM VTM IOT VDD VSS opamp

* side p decision
xchp UP THH QBP SETP ICHP VDD VSS comparator_high
xclp THL UP QP RESETP ICLP VDD VSS comparator_low
xlatchp SETP RESETP RST QP QBP VDD VSS latch

* side m decision
xchm UM THH QBM SETM ICHM VDD VSS comparator_high
xclm THL UM QM RESETM ICLM VDD VSS comparator_low
xlatchm SETM RESETM RST QM QBM VDD VSS latch

* estimated wire loads
cwsp SP VSS 40f
cwsm SM VSS 40f
cwvcp VCP VSS 80f
cwvcm VCM VSS 80f
cwup UP VSS 30f
cwum UM VSS 30f
cwthh THH VSS 60f
cwthl THL VSS 60f
cwvref VREF VSS 80f
cwvrefp VREFP VSS 80f
cwvrefm VREFM VSS 80f
cwvtm VTM VSS 80f
cwsetp SETP VSS 10f
cwsetm SETM VSS 10f
cwresetp RESETP VSS 10f
cwresetm RESETM VSS 10f
cwqp QP VSS 20f
cwqm QM VSS 20f
cwqbp QBP VSS 15f
cwqbm QBM VSS 15f
.ends core
