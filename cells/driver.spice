.subckt driver IN HOLD GP GN VBAT PGND VDD VSS

* input inverters
xm1 in_bar IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one small gate on the latch output
xm2 in_bar IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos for mobility
xm3 in_buffered in_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one level shifter gate
xm4 in_buffered in_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nmos for mobility
* the level shifter's edges kick these gates back through the pull-downs' overlap
xc5 in_bar VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 ff, holds in_bar within 30 mv of the rails when lsq switches
xc6 in_buffered VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ same for in_buffered and lsqb

* level shifter
xm5 lsq in_bar PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 ma at 1.71 v gate drive overrides the cross-coupled pair
xm6 lsqb in_buffered PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xm5 on the other side
xm7 lsq lsqb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long and narrow so it loses to the pull-down at 4.8 v
xm8 lsqb lsq VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xm7
* the pull-downs' overlap kicks their drains past the rails when in_bar and in_buffered switch
xc3 lsq PGND sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ 40 ff against about 5 ff of xm5 overlap, holds lsq within 0.2 v of the rails
xc4 lsqb PGND sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ same for lsqb and xm6

* hold gating
xm9 high lsqb PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor, drives four small gates
xm10 high HOLD PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm9, hold forces high low
xm11 high HOLD hold_series VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, three times xm9
xm12 hold_series lsqb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xm11

* gate sensing
* each detector moves its delay node at once in one direction and through the resistor in the other, which delays only the turn-on edge
xm13 gnlow GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so gnlow falls as soon as gn rises
xm14 gnlow_charge GN VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near the switch threshold against xm13
xr1 gnlow_charge gnlow PGND sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 k with xc1 gives 5 ns of dead time
xc1 gnlow PGND sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 ff, with xr1 the rc of the dead time
xm15 gpon GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so gpon rises as soon as gp falls
xm16 gpon_discharge GP PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trips near vbat minus the switch threshold
xr2 gpon gpon_discharge PGND sky130_fd_pr__res_high_po w=0.35 l=50 $ same rc before gn rises
xc2 gpon PGND sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ same as xc1

* high side request
xm17 gp_request high gp_series PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum nand
xm18 gp_series gnlow PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ in series with xm17, twice the nor's nmos
xm19 gp_request high VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ alone in its path, half the nor's series pmos
xm20 gp_request gnlow VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as xm19

* low side request
xm21 gn_request high PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum nor
xm22 gn_request gpon PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xm21
xm23 gn_request gpon gn_series VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ two in series, three times xm21
xm24 gn_series high VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as xm23

* high side gate driver
xm25 gp_stage1 gp_request PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of four
xm26 gp_stage1 gp_request VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twice the nmos for equal edges
xm27 gp_stage2 gp_stage1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four times xm25
xm28 gp_stage2 gp_stage1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ twice the nmos for equal edges
xm29 gp_stage3 gp_stage2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ four times xm27
xm30 gp_stage3 gp_stage2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=29 as=34.8 pd=202.9 ps=243.48 $ twice the nmos for equal edges
xm31 GP gp_stage3 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.5 nf=40 ad=116 as=127.6 pd=811.6 ps=892.76 $ moves 216 pc of bridge gate in about 1.5 ns
xm32 GP gp_stage3 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=0.5 nf=80 ad=232 as=243.6 pd=1623.2 ps=1704.36 $ turns the high side off, twice xm31 so gp rises in 0.73 ns against 0.67 ns falling

* low side gate driver
xm33 gn_stage1 gn_request PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper of three
xm34 gn_stage1 gn_request VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the nmos for equal edges
xm35 gn_stage2 gn_stage1 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ three times xm33
xm36 gn_stage2 gn_stage1 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ twice the nmos for equal edges
xm37 gn_stage3 gn_stage2 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16 $ about three times xm35
xm38 gn_stage3 gn_stage2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=5 ad=17.4 as=17.4 pd=121.74 ps=121.74 $ twice the nmos for equal edges
xm39 GN gn_stage3 PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=320 l=0.5 nf=16 ad=46.4 as=58 pd=324.64 ps=405.8 $ moves 87 pc of bridge gate in about 1.5 ns
xm40 GN gn_stage3 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=640 l=0.5 nf=32 ad=92.8 as=104.4 pd=649.28 ps=730.44 $ turns the low side on, twice xm39 so gn rises in 0.75 ns against 0.64 ns falling
.ends driver
