* core, extracted by Magic
.subckt core INP INN OUTP OUTM VDD VSS
X0 OUTP net_1_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X1 net_1_0_5 sp VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X2 OUTM net_2_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X3 net_2_0_5 sm VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X4 VDD net_3_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X5 net_3_0_5 vrefp VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X6 VDD net_4_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X7 net_4_0_5 vrefp VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X8 VDD net_5_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X9 net_5_0_5 vrefm VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X10 VDD net_6_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X11 net_6_0_5 vrefm VSS sky130_fd_pr__res_high_po_1p41 l=85.64
Cw0 sp VSS 1e-14
Cw1 sm VSS 1.02e-14
Cw2 sp vtm 3e-15
Cw3 sm vtm 1e-15
Cw4 net_1_0_5 VSS 5e-15
Cw5 net_2_0_5 VSS 7e-15
Cw6 vcp VDD 1e-12
Cw7 vcm VDD 1.004e-12
Cw8 net_3_0_5 thh 1e-15
Cw9 net_4_0_5 thh 1e-15
Cw10 net_5_0_5 thh 2.2e-15
Cw11 xwindow_xp vtm 4e-15
.ends core
