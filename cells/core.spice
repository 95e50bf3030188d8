.include window.spice
.include opamp.spice
.include comparator_high.spice
.include comparator_low.spice
.include latch.spice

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

.ends core
