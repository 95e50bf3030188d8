.subckt window_r20k a b sub
xr a b sub sky130_fd_pr__res_high_po w=1.41 l=85.64 $ 20 k unit, 230 ohm/um plus 280 ohm of head at w 1.41
.ends window_r20k

.subckt window_r100k a b sub
* five 20 k units in series, so that every window resistor is drawn from one unit
xr1 a r1 sub window_r20k
xr2 r1 r2 sub window_r20k
xr3 r2 r3 sub window_r20k
xr4 r3 r4 sub window_r20k
xr5 r4 b sub window_r20k
.ends window_r100k

.subckt window_reference vdd ref vss inp inn
* each rail leg is three strings of three 20 k units in parallel, still 20 k, so that the legs match as nine units
xr1 vdd a1 vss window_r20k $ with the pin legs a 7.1 k source, its noise below that of the side's own resistor network
xr2 a1 a2 vss window_r20k $ three units in series make a 60 k string
xr3 a2 ref vss window_r20k $ three strings in parallel make the 20 k upper leg
xr4 vdd b1 vss window_r20k $ second string of the upper leg
xr5 b1 b2 vss window_r20k $ second string of the upper leg
xr6 b2 ref vss window_r20k $ second string of the upper leg
xr7 vdd c1 vss window_r20k $ third string of the upper leg
xr8 c1 c2 vss window_r20k $ third string of the upper leg
xr9 c2 ref vss window_r20k $ third string of the upper leg
xr10 ref d1 vss window_r20k $ equal legs for vdd/2, nine units like the upper leg
xr11 d1 d2 vss window_r20k $ first string of the lower leg
xr12 d2 vss vss window_r20k $ first string of the lower leg
xr13 ref e1 vss window_r20k $ second string of the lower leg
xr14 e1 e2 vss window_r20k $ second string of the lower leg
xr15 e2 vss vss window_r20k $ second string of the lower leg
xr16 ref f1 vss window_r20k $ third string of the lower leg
xr17 f1 f2 vss window_r20k $ third string of the lower leg
xr18 f2 vss vss window_r20k $ third string of the lower leg

* pin legs, each two strings of five 20 k units in parallel
* A 50 k leg from each pin moves ref by 2/7 of the input common mode's error, which cancels that error's
* current into the summing node, because 1/R_I is 2/7 of 1/R_I + 1/R_F + 1/R_T. A differential input
* leaves ref where it is, since each pin has one leg.
xr19 inp g1 vss window_r20k $ five units in series make a 100 k string, from the rail legs' unit so that their ratio of 2.5 holds
xr20 g1 g2 vss window_r20k $ first string of the inp leg
xr21 g2 g3 vss window_r20k $ first string of the inp leg
xr22 g3 g4 vss window_r20k $ first string of the inp leg
xr23 g4 ref vss window_r20k $ first string of the inp leg
xr24 inp h1 vss window_r20k $ two strings in parallel make the 50 k inp leg
xr25 h1 h2 vss window_r20k $ second string of the inp leg
xr26 h2 h3 vss window_r20k $ second string of the inp leg
xr27 h3 h4 vss window_r20k $ second string of the inp leg
xr28 h4 ref vss window_r20k $ second string of the inp leg
xr29 inn j1 vss window_r20k $ the inn leg equals the inp leg, so a differential input cancels at ref
xr30 j1 j2 vss window_r20k $ first string of the inn leg
xr31 j2 j3 vss window_r20k $ first string of the inn leg
xr32 j3 j4 vss window_r20k $ first string of the inn leg
xr33 j4 ref vss window_r20k $ first string of the inn leg
xr34 inn k1 vss window_r20k $ second string of the inn leg
xr35 k1 k2 vss window_r20k $ second string of the inn leg
xr36 k2 k3 vss window_r20k $ second string of the inn leg
xr37 k3 k4 vss window_r20k $ second string of the inn leg
xr38 k4 ref vss window_r20k $ second string of the inn leg
xc ref vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 $ 10 pF as on vref, 71 ns with the 7.1 k source
.ends window_reference

.subckt window_gate a y sel selb vdd vss
xn a sel y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 k against the 400 k leg
xp a selb y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the n width for the upper half of x
.ends window_gate

.subckt window_side in out vtm sum vc u xown xother vss vdd sync_off sync_on
* input, feedback and midpoint resistors into the summing node
xri1 in ri vss window_r20k
xri2 ri sum vss window_r20k
xrf1 out rf1 vss window_r20k
xrf2 rf1 rf2 vss window_r20k
xrf3 rf2 rf3 vss window_r20k
xrf4 rf3 sum vss window_r20k
xrt vtm sum vss window_r20k

* second-order integrator, two 65 pF halves in series with 10 k from their junction to ground
* The second integration holds the loop gain up at the zero crossings, where the coupled edges
* would otherwise stay locked and leave crossover distortion. The 10 k goes to vss, not to
* vref, because its current would swamp the high-impedance reference. A lower zero keeps vc
* linear at full modulation but brings the crossover distortion back, so the zero stays near 122 kHz.
xci1 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ 8.1 pF unit, with its drawn fringe it centres the drawn core's idle frequency
xci2 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci3 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci4 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci5 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci6 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci7 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci8 sum mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the summing-node half
xci9 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci10 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci11 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci12 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci13 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci14 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci15 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xci16 vc mid sky130_fd_pr__cap_mim_m3_1 w=63.6 l=63.6 $ eight units make the output half
xrz1 mid vss vss window_r20k $ two units in parallel make the 10 k, zero at 122 kHz with the two halves
xrz2 mid vss vss window_r20k $ second unit of the 10 k

* replica divider x = 0.2 out + 0.8 vtm, compensated at 40 ns
xrx1 out rx1 vss window_r100k
xrx2 rx1 rx2 vss window_r100k
xrx3 rx2 rx3 vss window_r100k
xrx4 rx3 xown vss window_r100k
xrx5 xown vtm vss window_r100k
xcx1 out xown sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF across 400 k
xcx2 xown vtm sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0 $ 0.4 pF across 100 k

* coupling mixer u = (vc + k x)/(1 + k), k = 40 k / 400 k
* The 320 k leg and the 80 k source resistance of the replica make the 400 k.
xgo xother xsel sync_on sync_off vdd vss window_gate
xgs xown xsel sync_off sync_on vdd vss window_gate
xra1 vc ra1 vss window_r20k
xra2 ra1 u vss window_r20k
* The other side's edge reaches u through a lowpass, while vc passes flat. A step
* that captures the follower at a fixed delay leaves its lag neutral from edge to edge, and the
* leader then changes irregularly. Pulled in at a rate comparable to that of its own ramp, the
* follower lags by a set amount at every edge instead.
xca vc u sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 1 pF across 40 k, 40 ns with the 36 k at u
xrb1 xsel rb1 vss window_r100k
xrb2 rb1 rb2 vss window_r100k
xrb3 rb2 rb3 vss window_r100k
xrb4 rb3 u vss window_r20k
xcb u vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 0.1 pF, 400 k times it equals 40 k times xca so vc stays flat; with the leg's own capacitance x reaches half its step at u in about 60 ns
.ends window_side

.subckt window INP INN OUTP OUTM VBAT VDD VSS SYNC_OFF SP VCP UP SM VCM UM THH THL VREF VREFP VREFM VTM NTM
* sides, each fed from the opposite input so that the pair is non-inverting
xsidep INN OUTP VTM SP VCP UP XP XM VSS VDD SYNC_OFF SYNC_ON window_side
xsidem INP OUTM VTM SM VCM UM XM XP VSS VDD SYNC_OFF SYNC_ON window_side

* coupling select
xinvn SYNC_ON SYNC_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 $ static pin, two fingers of 0.5 about the core's axis
xinvp SYNC_ON SYNC_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ twice the nmos, two fingers about the core's axis
* weak pull-down, so that an open SYNC_OFF pin leaves the coupling on
xpull SYNC_OFF VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3.6 uA at tt, 5.7 uA at most (ff, -20 C, 1.89 V) from a driven pin, kept below l=19, where the kit's ss model of this width has a negative pclm

* integrator references vrefp and vrefm = vdd/2 + (2/7)(input common mode - vdd/2)
* Each integrator has a reference of its own. Its op-amp's input pair moves the reference at every edge
* of its side through some 25 pF of gate capacitance, and a shared reference passed that step on to the
* other side, which coupled the loops with SYNC_OFF high.
xrefp VDD VREFP VSS INP INN window_reference
xrefm VDD VREFM VSS INP INN window_reference

* midpoint amplifier's reference vref = vdd/2
xrv1 VDD rv VSS window_r100k
xrv2 rv VREF VSS window_r100k
xrv3 VREF rv2 VSS window_r100k
xrv4 rv2 VSS VSS window_r100k
xcv1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.89 l=49.89 $ 5 pF half of 10 pF, 1 us with the 100 k source
xcv2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=49.89 l=49.89 $ other half, mirrored about the core's axis

* midpoint network, vtm = 1.25 vref - vbat/8 with both outer legs at 8 times the feedback leg
xrtm1 VBAT ti1 VSS window_r100k
xrtm2 ti1 ti2 VSS window_r100k
xrtm3 ti2 ti3 VSS window_r100k
xrtm4 ti3 ti4 VSS window_r100k
xrtm5 ti4 ti5 VSS window_r100k
xrtm6 ti5 ti6 VSS window_r100k
xrtm7 ti6 ti7 VSS window_r20k
xrtm8 ti7 NTM VSS window_r20k
xrtg1 NTM tg1 VSS window_r100k
xrtg2 tg1 tg2 VSS window_r100k
xrtg3 tg2 tg3 VSS window_r100k
xrtg4 tg3 tg4 VSS window_r100k
xrtg5 tg4 tg5 VSS window_r100k
xrtg6 tg5 tg6 VSS window_r100k
xrtg7 tg6 tg7 VSS window_r20k
xrtg8 tg7 VSS VSS window_r20k
xrtf1 NTM tf1 VSS window_r20k
xrtf2 tf1 tf2 VSS window_r20k
xrtf3 tf2 tf3 VSS window_r20k
xrtf4 tf3 VTM VSS window_r20k
xctf1 NTM VTM sky130_fd_pr__cap_mim_m3_1 w=49.89 l=49.89 $ 5 pF half of 10 pF across the feedback leg, cancels the pole of 64 k on the pair's 12 pF
xctf2 NTM VTM sky130_fd_pr__cap_mim_m3_1 w=49.89 l=49.89 $ other half, mirrored about the core's axis

* upper threshold, th+ = 0.0909 vbat + 0.5 vdd from 550 k, 100 k and 122.2 k
xrh1 VBAT th1 VSS window_r100k
xrh2 th1 th2 VSS window_r100k
xrh3 th2 th3 VSS window_r100k
xrh4 th3 th4 VSS window_r100k
xrh5 th4 th5 VSS window_r100k
xrh6a th5 th6 VSS sky130_fd_pr__res_high_po w=1.41 l=71.15 $ three pieces, heads included, make the 50 k
xrh6b th6 th7 VSS sky130_fd_pr__res_high_po w=1.41 l=71.15 $ second piece of the 50 k
xrh6c th7 THH VSS sky130_fd_pr__res_high_po w=1.41 l=71.15 $ third piece of the 50 k
xrh7 VDD THH VSS window_r100k
xrh8 THH th8 VSS window_r100k
xrh9a th8 th9 VSS sky130_fd_pr__res_high_po w=1.41 l=47.02 $ two pieces, heads included, make the 22.2 k
xrh9b th9 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=47.02 $ second piece of the 22.2 k
xch1 THH VSS sky130_fd_pr__cap_mim_m3_1 w=31.52 l=31.52 $ 2 pF half of 4 pF, 200 ns with the 50 k source
xch2 THH VSS sky130_fd_pr__cap_mim_m3_1 w=31.52 l=31.52 $ other half, mirrored about the core's axis

* lower threshold, th- = 0.727 vtm + 0.045 vdd from 68.75 k, 1.1 M and 220 k
xrl1a VTM tv1 VSS sky130_fd_pr__res_high_po w=1.41 l=73.41 $ four pieces, heads included, make the 68.75 k
xrl1b tv1 tv2 VSS sky130_fd_pr__res_high_po w=1.41 l=73.41 $ second piece of the 68.75 k
xrl1c tv2 tv3 VSS sky130_fd_pr__res_high_po w=1.41 l=73.41 $ third piece of the 68.75 k
xrl1d tv3 THL VSS sky130_fd_pr__res_high_po w=1.41 l=73.41 $ fourth piece of the 68.75 k
xrl2 VDD tl1 VSS window_r100k
xrl3 tl1 tl2 VSS window_r100k
xrl4 tl2 tl3 VSS window_r100k
xrl5 tl3 tl4 VSS window_r100k
xrl6 tl4 tl5 VSS window_r100k
xrl7 tl5 tl6 VSS window_r100k
xrl8 tl6 tl7 VSS window_r100k
xrl9 tl7 tl8 VSS window_r100k
xrl10 tl8 tl9 VSS window_r100k
xrl11 tl9 tl10 VSS window_r100k
xrl12 tl10 THL VSS window_r100k
xrl13 THL tm1 VSS window_r100k
xrl14 tm1 tm2 VSS window_r100k
xrl15 tm2 VSS VSS window_r20k
xcl1 THL VSS sky130_fd_pr__cap_mim_m3_1 w=31.52 l=31.52 $ 2 pF half of 4 pF, 200 ns with the 50 k source
xcl2 THL VSS sky130_fd_pr__cap_mim_m3_1 w=31.52 l=31.52 $ other half, mirrored about the core's axis
.ends window
