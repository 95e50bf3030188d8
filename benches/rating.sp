samtern device ratings with the 10 kHz tone at the 0.1 W level

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1
* 0.894 V rms across 8 ohm is 0.1 W, so 0.632 V peak differential at the input for 6 dB
.param tone_peak=0.316

vinp inp_s 0 sin({vdd/2} {tone_peak} 10k 0 0 0)
vinn inn_s 0 sin({vdd/2} {-tone_peak} 10k 0 0 0)

* the speaker current peaks at 25 and 75 us, once in each direction, after the loops have locked
.control
save v(outp) v(outm)
tran 5n 80u 0 2n
.endc

* largest terminal voltages of the analysis against the kit's ratings
.include ../build/rating.spice
.end
