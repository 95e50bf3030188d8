* core, extracted by Magic
.subckt core INP INN OUTP OUTM VDD VSS
X0 OUTP net_1_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X1 net_1_0_5 sp VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X2 OUTM net_3_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X3 net_3_0_5 sm VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X4 vtm net_5_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X5 net_5_0_5 VSS VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X6 OUTP net_7_0_5 VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X7 net_7_0_5 OUTM VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X8 vcp xopp_miller_p sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 sp sm 2e-16
Cw1 net_1_0_5 net_3_0_5 3e-15
Cw2 xopm_tail xopp_tail 1.5e-15
Cw3 sp VSS 1e-14
Cw4 vcp vtm 4e-15
Cw5 net_5_0_5 sm 5e-15
Cw6 net_7_0_5 sp 6e-15
Cw7 xwindow_xsidep_mid xwindow_xm 8e-16
.ends core
