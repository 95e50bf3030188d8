.subckt decap VDD VSS
* the quasi-static model leaves out the capacitor's channel resistance, so the damping is drawn as poly
xr VDD gate sky130_fd_pr__res_generic_po w=32 l=1 $ 1.5 ohm, near the 2 ohm of the two bond wires against 500 pf, so their ring dies in a cycle
xm VSS gate VSS VSS sky130_fd_pr__nfet_01v8 w=15000 l=4 nf=1500 ad=1450 as=1450 pd=16800 ps=16800 $ 500 pf of thin oxide in 0.06 mm2, carries the core's edge charge with a few mv of droop
.ends decap
