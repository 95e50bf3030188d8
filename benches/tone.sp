samtern 10 kHz tone at the 0.1 W level

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1
* 0.894 V rms across 8 ohm is 0.1 W, so 0.632 V peak differential at the input for 6 dB
.param tone_peak=0.316

* both sources' centre, moved from vdd/2 to try the input common-mode range
.param centre=0

* whole tone periods held after 20 us of settling; the rows that read only the last period hold one
.param periods=2
* signoff checks that a deck uses a parameter in braces, and a .csparam line does not count
.param held={periods}
.csparam stop={20u + held*100u}

vinp inp_s 0 sin({vdd/2 + centre} {tone_peak} 10k 0 0 0)
vinn inn_s 0 sin({vdd/2 + centre} {-tone_peak} 10k 0 0 0)

* measurement filters, fourth-order Butterworth at 100 kHz between 1 k terminations
ein in_diff 0 inp_s inn_s 1
rin_source in_diff in_f1 1k
lin_1 in_f1 in_f2 1.218m
cin_2 in_f2 0 2.941n
lin_3 in_f2 in_filtered 2.941m
cin_4 in_filtered 0 1.218n
rin_load in_filtered 0 1k
eout out_diff 0 outp outm 1
rout_source out_diff out_f1 1k
lout_1 out_f1 out_f2 1.218m
cout_2 out_f2 0 2.941n
lout_3 out_f2 out_filtered 2.941m
cout_4 out_filtered 0 1.218n
rout_load out_filtered 0 1k

* gain comes from every whole period, THD from the last
.control
set wr_singlescale
set wr_vecnames
save v(in_filtered) v(out_filtered)
tran 5n $&stop 0 2n
wrdata tone.txt v(in_filtered) v(out_filtered)
.endc
.end
