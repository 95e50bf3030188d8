.subckt bridge GP GN OUT VBAT PGND
xmp OUT GP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=200 nf=20 m=192 l=0.5 ad=29 as=31.9 pd=205.8 ps=226.4 $ 38.4 mm, 0.17 ohm at tt: at 0.33 ohm the load current pulled the free loops together
xmn OUT GN PGND PGND sky130_fd_pr__nfet_g5v0d10v5 w=200 nf=20 m=64 l=0.5 ad=29 as=31.9 pd=205.8 ps=226.4 $ 12.8 mm, 0.16 ohm at tt, same reason
.ends bridge
