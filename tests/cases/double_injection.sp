double injection
* =============================================================================
* double_injection.sp   A loop of known return ratio, broken as the vbn loop
* =============================================================================

* The network of bilateral_loop in test_measure.py: a transconductance of
* 1 mS, whose input follows the leg side through a 3 MHz pole, drives
* 1 Mohm and 10 pF in parallel with 5 kohm in series with 100 pF; the leg
* side is 2 pF. The sources and the ratios are those of the stability
* testbench's vbn loop, with out for vbn_out and leg for vbn_leg.

.param ac_v = 0
.param ac_i = 0

efollow  in     0   leg 0 1
rfollow  in     h   1k
cfollow  h      0   53.05p                 ; 3 MHz with 1 kohm
gdrive   out    0   h   0 1m
rout     out    0   1Meg
cout     out    0   10p
rline    out    mid 5k
cline    mid    0   100p
cleg     leg    0   2p

vinject  leg    out dc 0 ac {ac_v}
iinject  0      out dc 0 ac {ac_i}

.control
alterparam ac_v = 1
alterparam ac_i = 0
reset
ac dec 20 100 10g
let ratio = v(out) / v(leg)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_v.txt ratio_re ratio_im

alterparam ac_v = 0
alterparam ac_i = 1
reset
ac dec 20 100 10g
let ratio = (1 + i(vinject)) / i(vinject)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_i.txt ratio_re ratio_im
.endc

.end
