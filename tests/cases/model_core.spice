* extracted core case, capacitors in both orders of their nets
.subckt core INP INN OUTP OUTM VBAT VDD VSS IOP IOM IOT ICHP ICLP ICHM ICLM RST SYNC_OFF QP QM
X1 sp xwindow_xsidep_mid sky130_fd_pr__cap_mim_m3_1 l=63.6 w=63.6
X2 sm xwindow_xsidem_mid sky130_fd_pr__cap_mim_m3_1 l=63.6 w=63.6
Cw1 sp xwindow_xsidep_mid 2e-12
Cw2 xwindow_xsidep_mid sp 1e-12
Cw3 xwindow_xsidep_mid vcp 2.5e-12
Cw4 vcp sp 0.3e-12
Cw5 VSS sp 0.2e-12
Cw6 xopp_tail sp 0.5e-12
Cw7 VSS xwindow_xsidep_mid 1.1e-12
Cw8 xwindow_xsidem_mid sm 3.5e-12
Cw9 vcm xwindow_xsidem_mid 2.0e-12
Cw10 sm vcm 0.4e-12
Cw11 sm VSS 0.6e-12
Cw12 xwindow_xsidem_mid VSS 0.9e-12
Cw13 xchp_second VSS 40e-15
Cw14 xchm_second xchm_first 60e-15
Cw15 setp VSS 30e-15
Cw16 VSS setm 50e-15
.ends core
