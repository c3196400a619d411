stability
* =============================================================================
* stability.sp   Loop gain of the gain-boost and vbn loops
* =============================================================================

.param range_sel = 0
.param code      = 1
.param ac_main   = 1
.param ac_dump   = 0
.param ac_bias   = 0
.param ac_bias_i = 0

.include laser.inc
.include static_dac.inc
.include nodeset_static.inc

.control
save v(sum) v(sum_sense) v(dmp) v(dmp_sense) v(vbn_out) v(vbn_leg) i(vinject_bias)

* sum loop at codes 0, 1, 128 and 255 of the 2 mA range and 0, 128 and 255 of 8 mA
* Code 0 is the idle loop, whose cascode carries only the keep-alive current.
alterparam range_sel = 0
alterparam code = 0
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_2ma_0lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 0
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_8ma_0lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 1
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_2ma_1lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 128
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_2ma_128lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 255
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_2ma_255lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 128
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_8ma_128lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 255
alterparam ac_main = 1
alterparam ac_dump = 0
reset
ac dec 20 1k 10g
let ratio = v(sum) / v(sum_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_sum_8ma_255lsb.txt ratio_re ratio_im

* dump loop at the complementary codes, with the same current in the dump
alterparam range_sel = 0
alterparam code = 255
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_2ma_0lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 255
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_8ma_0lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 254
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_2ma_1lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 127
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_2ma_128lsb.txt ratio_re ratio_im

alterparam range_sel = 0
alterparam code = 0
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_2ma_255lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 127
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_8ma_128lsb.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam code = 0
alterparam ac_main = 0
alterparam ac_dump = 1
reset
ac dec 20 1k 10g
let ratio = v(dmp) / v(dmp_sense)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_dump_8ma_255lsb.txt ratio_re ratio_im

* vbn loop on each range, by Middlebrook's double injection at one point:
* the amplifier's own compensation and the switches to the array's 100 pF
* sit behind vbn_out, so neither side of the break is sure to be the low
* impedance one, and a voltage injection alone read the slow corner's margin
* far too high (failure note 73). The
* voltage run gives v(vbn_out) / v(vbn_leg); the current run, 1 A into
* vbn_out with the series source at 0 V, gives the current that returns
* from the amplifier's side over the current that enters the leg's side,
* i(vinject_bias) being the current from vbn_leg to vbn_out through the
* source. measure.py combines the two.
alterparam code = 128
alterparam ac_main = 0
alterparam ac_dump = 0
alterparam range_sel = 0
alterparam ac_bias = 1
alterparam ac_bias_i = 0
reset
ac dec 20 100 10g
let ratio = v(vbn_out) / v(vbn_leg)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_2ma_v.txt ratio_re ratio_im

alterparam ac_bias = 0
alterparam ac_bias_i = 1
reset
ac dec 20 100 10g
let ratio = (1 + i(vinject_bias)) / i(vinject_bias)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_2ma_i.txt ratio_re ratio_im

alterparam range_sel = 1
alterparam ac_bias = 1
alterparam ac_bias_i = 0
reset
ac dec 20 100 10g
let ratio = v(vbn_out) / v(vbn_leg)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_8ma_v.txt ratio_re ratio_im

alterparam ac_bias = 0
alterparam ac_bias_i = 1
reset
ac dec 20 100 10g
let ratio = (1 + i(vinject_bias)) / i(vinject_bias)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_8ma_i.txt ratio_re ratio_im
.endc

.end
