.subckt sense OUT SENSE IB VDD VSS

* input filter
xr1 OUT gate VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ with the mim cap, 10 ns to damp the 50 mhz ringing
xc1 gate VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 250 ff, with the 40 k of xr1 the 10 ns filter
xr2 gate VSS VSS sky130_fd_pr__res_high_po w=0.35 l=160 $ about 160 k, so the thick gate sees 0.8 of out and stays under 5.5 v when out overshoots 4.8 v by a body diode

* common source stage
xm1 drain gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick gate takes vbat and its overshoot
xm2 IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 ua bias
xm3 drain IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua load

* schmitt trigger
xm4 trigger drain pmos_stack VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm5
xm5 pmos_stack drain VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice xm6, the ratio that sets the falling threshold
xm6 pmos_stack trigger VSS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback lowers the falling threshold
xm7 trigger drain nmos_stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm8
xm8 nmos_stack drain VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm9, the ratio that sets the rising threshold
xm9 nmos_stack trigger VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ feedback raises the rising threshold
* drain's edge couples through the input devices' overlap into the small stack nodes
xc2 pmos_stack VDD sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 ff, holds pmos_stack within 30 mv of vdd
xc3 nmos_stack VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 ff, holds nmos_stack within 30 mv of vss

* output buffer
xm10 trigger_bar trigger VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the output pair at a fan-out of two
xm11 trigger_bar trigger VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for mobility
xm12 SENSE trigger_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the test-mode counter clock
xm13 SENSE trigger_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for mobility
.ends sense
