samtern test mode, counter through d_cosim, test rising with a tck edge

.include ../cells/samtern.spice
.include board.spice
.include idle_start.spice

.param coupling=1

vinp inp_s 0 {vdd/2}
vinn inn_s 0 {vdd/2}

* tester, 1 MHz clock with 5 ns edges and test raised on the rising edge at 4 us
vtck tck_s 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rtck tck_s tck 50
vtest test_s 0 pwl(0 0 4u 0 4.005u {vdd})
rtest test_s test 50

.model to_logic adc_bridge(in_low={0.35*vdd} in_high={0.65*vdd})
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model test_mode d_cosim simulation="$ROOT/build/cosim/test_mode_cosim.so"
alogic_in [test tck sense] [test_d tck_d sense_d] to_logic
alogic [test_d tck_d sense_d] [tdo_d] test_mode
alogic_out [tdo_d] [tdo] to_pin
rtdo tdo 0 100k

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(tck) v(test) v(tdo)
* steps of up to 20 ns, because the count is judged against the edges of this same record
tran 2n 160u 0 20n
wrdata testmode.txt v(outp) v(tck) v(test) v(tdo)
.endc
.end
