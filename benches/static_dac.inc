* =============================================================================
* static_dac.inc   Analog blocks of the DAC with static switch lines
* =============================================================================

* A deck sets range_sel, code, ac_main, ac_dump and ac_bias. The inductors close each
* loop at DC, so the operating point is that of the closed loop, and the
* capacitors inject at the amplifier inputs above a few hertz.

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdd_supply  vdd   0 {vdd}
vddo_supply vddo  0 {vddo}
vidump      vddo  idump 0
iref_source vdd   iref 50u
vrange      range 0 {range_sel * vdd}

* -----------------------------------------------------------------------------
* Analog blocks with static switch lines
* -----------------------------------------------------------------------------

xbias     vbn vbn_leg vsum_ref vfl pd ibias_main ibias_dump clear_n iref range vdd vdd vddo 0
+ bias_generator
xota_main gate_main vsum_ref sum_sense ibias_main vddo 0 boost_ota
xota_dump gate_dump vsum_ref dmp_sense ibias_dump vddo 0 boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn 0 0 0 vdd vddo 0
+ output_cascode
xarray sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ 0 unit_array

.param on0 = {floor(code / 1) - 2 * floor(code / 2)}
.param on1 = {floor(code / 2) - 2 * floor(code / 4)}
.param on2 = {floor(code / 4) - 2 * floor(code / 8)}
.param on3 = {floor(code / 8) - 2 * floor(code / 16)}
.param on4 = {floor(code / 16) > 0 ? 1 : 0}
.param on5 = {floor(code / 16) > 1 ? 1 : 0}
.param on6 = {floor(code / 16) > 2 ? 1 : 0}
.param on7 = {floor(code / 16) > 3 ? 1 : 0}
.param on8 = {floor(code / 16) > 4 ? 1 : 0}
.param on9 = {floor(code / 16) > 5 ? 1 : 0}
.param on10 = {floor(code / 16) > 6 ? 1 : 0}
.param on11 = {floor(code / 16) > 7 ? 1 : 0}
.param on12 = {floor(code / 16) > 8 ? 1 : 0}
.param on13 = {floor(code / 16) > 9 ? 1 : 0}
.param on14 = {floor(code / 16) > 10 ? 1 : 0}
.param on15 = {floor(code / 16) > 11 ? 1 : 0}
.param on16 = {floor(code / 16) > 12 ? 1 : 0}
.param on17 = {floor(code / 16) > 13 ? 1 : 0}
.param on18 = {floor(code / 16) > 14 ? 1 : 0}

vsw0  sw0   0 {on0 * vdd}
vswb0  swb0  0 {(1 - on0) * vdd}
vsw1  sw1   0 {on1 * vdd}
vswb1  swb1  0 {(1 - on1) * vdd}
vsw2  sw2   0 {on2 * vdd}
vswb2  swb2  0 {(1 - on2) * vdd}
vsw3  sw3   0 {on3 * vdd}
vswb3  swb3  0 {(1 - on3) * vdd}
vsw4  sw4   0 {on4 * vdd}
vswb4  swb4  0 {(1 - on4) * vdd}
vsw5  sw5   0 {on5 * vdd}
vswb5  swb5  0 {(1 - on5) * vdd}
vsw6  sw6   0 {on6 * vdd}
vswb6  swb6  0 {(1 - on6) * vdd}
vsw7  sw7   0 {on7 * vdd}
vswb7  swb7  0 {(1 - on7) * vdd}
vsw8  sw8   0 {on8 * vdd}
vswb8  swb8  0 {(1 - on8) * vdd}
vsw9  sw9   0 {on9 * vdd}
vswb9  swb9  0 {(1 - on9) * vdd}
vsw10 sw10  0 {on10 * vdd}
vswb10 swb10 0 {(1 - on10) * vdd}
vsw11 sw11  0 {on11 * vdd}
vswb11 swb11 0 {(1 - on11) * vdd}
vsw12 sw12  0 {on12 * vdd}
vswb12 swb12 0 {(1 - on12) * vdd}
vsw13 sw13  0 {on13 * vdd}
vswb13 swb13 0 {(1 - on13) * vdd}
vsw14 sw14  0 {on14 * vdd}
vswb14 swb14 0 {(1 - on14) * vdd}
vsw15 sw15  0 {on15 * vdd}
vswb15 swb15 0 {(1 - on15) * vdd}
vsw16 sw16  0 {on16 * vdd}
vswb16 swb16 0 {(1 - on16) * vdd}
vsw17 sw17  0 {on17 * vdd}
vswb17 swb17 0 {(1 - on17) * vdd}
vsw18 sw18  0 {on18 * vdd}
vswb18 swb18 0 {(1 - on18) * vdd}

* -----------------------------------------------------------------------------
* Loop breaks
* -----------------------------------------------------------------------------

lbreak_main sum sum_sense 1e6
cbreak_main sum_sense inject_main 1
vinject_main inject_main 0 dc 0 ac {ac_main}
lbreak_dump dmp dmp_sense 1e6
cbreak_dump dmp_sense inject_dump 1
vinject_dump inject_dump 0 dc 0 ac {ac_dump}
lbreak_bias vbn vbn_leg 1e6
cbreak_bias vbn_leg inject_bias 1
vinject_bias inject_bias 0 dc 0 ac {ac_bias}
