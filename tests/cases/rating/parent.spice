.subckt samtern INP INN OUTP OUTM VBAT PGND VDD VSS IBIAS SENSE SYNC_OFF
xstage OUTP VBAT PGND VDD VSS stage
xcore INP INN VDD VSS core
.ends samtern
