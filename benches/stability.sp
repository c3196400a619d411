stability
* =============================================================================
* stability.sp   Loop gain of the gain-boost and vbn loops
* =============================================================================

.param range_sel = 0
.param code      = 1
.param ac_main   = 1
.param ac_dump   = 0
.param ac_bias   = 0

.include laser.inc
.include static_dac.inc
.include nodeset_static.inc

.control
save v(sum) v(sum_sense) v(dmp) v(dmp_sense) v(vbn_out) v(vbn_leg)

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

* vbn loop on each range
alterparam code = 128
alterparam ac_main = 0
alterparam ac_dump = 0
alterparam ac_bias = 1
alterparam range_sel = 0
reset
ac dec 20 100 10g
let ratio = v(vbn_out) / v(vbn_leg)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_2ma.txt ratio_re ratio_im

alterparam range_sel = 1
reset
ac dec 20 100 10g
let ratio = v(vbn_out) / v(vbn_leg)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_vbn_8ma.txt ratio_re ratio_im
.endc

.end
