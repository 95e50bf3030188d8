* schematic core case, the window as a subcircuit
.subckt core INP INN OUTP OUTM VBAT VDD VSS IOP IOM IOT ICHP ICLP ICHM ICLM RST SYNC_OFF QP QM
xwindow INP INN OUTP OUTM VBAT VDD VSS SYNC_OFF SP VCP UP SM VCM UM THH THL VREF VREFP VREFM VTM NTM window
xopp VREFP SP VCP IOP VDD VSS opamp
.ends core
