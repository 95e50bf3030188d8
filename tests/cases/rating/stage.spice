.subckt stage OUT VBAT PGND VDD VSS
xin driven OUT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ thin device on the output
xpower OUT driven VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
xr driven VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
.ends stage
