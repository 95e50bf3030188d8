* core, extracted by Magic
.subckt pair INP INM OUT TAIL VSS
X0 fold INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=1.5
X1 TAIL INP fold TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=1.1408k ps=6.83412k w=25 l=1.5
X2 fold INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=1.5
X3 OUT INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=1.5
X4 fold INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=2 pd=12 as=2 ps=12 w=12 l=1.5
X5 fold INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=2
X6 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=1.5
X7 fold fold fold TAIL sky130_fd_pr__pfet_01v8_lvt ad=4.25 pd=25.34 as=4.25 ps=25.34 w=25 l=1.5
X8 fold VSS VSS sky130_fd_pr__res_high_po_1p41 l=85.64
X9 OUT TAIL OUT TAIL sky130_fd_pr__pfet_01v8_lvt ad=1 pd=5 as=1 ps=5 w=2 l=1.5
C0 fold VSS 1.5e-15
C1 fold OUT 2e-16
C2 INP OUT 3e-16
C3 INP INM 2.5e-14
C4 TAIL VSS 4e-17
.ends pair
