.subckt bridge GP GN OUT VBAT PGND
xmp OUT GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 nf=20 m=192 l=0.5 ad=29 as=31.9 pd=205.8 ps=226.4 $ 38.4 mm, 0.17 ohm at tt: at 0.33 ohm the load current pulled the free loops together
xmn OUT GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=200 nf=20 m=64 l=0.5 ad=29 as=31.9 pd=205.8 ps=226.4 $ 12.8 mm, 0.16 ohm at tt, same reason

* decoupling beside the bridge
* The quasi-static model leaves out the capacitor's channel resistance, 0.1 to 0.3 ohm at 10 um fingers,
* so the damping is drawn as poly.
xrd VBAT decap_gate sky130_fd_pr__res_generic_po w=48 l=1 $ 1 ohm, with the other side's in parallel damps the four bond wires' ring near 200 mhz
xmd PGND decap_gate PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=17000 l=10 nf=850 ad=2465 as=2465 pd=17250 ps=17250 $ 510 pf of thick oxide in 0.17 mm2, carries the gate and output charge of an edge with about 0.2 v of droop
.ends bridge
