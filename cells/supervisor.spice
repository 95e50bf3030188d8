.subckt supervisor ISV HOLD RST VBAT PGND VDD VSS

* bias input
xm1 ISV ISV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 10 ua sink
xm2 biasok ISV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua while the bias is present
xm3 biasok VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 3 ua, pulls biasok low without bias
xm4 ref ISV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 ua reference
xm5 ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode of the 2 ua reference, matches xm6

* vdd level
xm6 vddok ref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 ua sink sets the trip point
xm7 vddok VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ high threshold device conducts 2 ua near 1.4 v
xm8 vddok reset VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 0.5 ua of hysteresis once released

* reset
xm9 reset biasok stack VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ l 0.5 keeps the crowbar current small while vddok crosses slowly
xm10 stack vddok VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm9, in series
xm11 reset biasok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one pmos about as strong as the series nmos pair
xm12 reset vddok VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xm11
xm13 ok reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the rst buffer at a fan-out of two
xm14 ok reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for mobility
xm15 RST ok VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both latches
xm16 RST ok VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for mobility

* hold in the vbat domain
* the pull-down stack takes its gates from vddok and biasok rather than from the vdd logic, which is undefined below about 1 v
xm17 held vddok series PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gates from the two current comparisons
xm25 series biasok PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm17, the stack holds held below 40 mv against xr1
xr1 held VBAT PGND sky130_fd_pr__res_high_po w=0.35 l=1500 $ 1.5 meg, a pull-up with no threshold that asserts hold before the drivers' logic can act, 2.4 ua once released
xm19 heldb held PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its gate sits on the 1.5 meg node
xm20 heldb held VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for mobility
xm21 HOLD heldb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both drivers
xm22 HOLD heldb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for mobility
.ends supervisor
