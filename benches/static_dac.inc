* =============================================================================
* static_dac.inc   Analog blocks of the DAC with static switch lines
* =============================================================================

* A deck sets range_sel, code, ac_main, ac_dump, ac_bias and ac_bias_i.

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

xbias     vbn vbn_out vbn_leg vsum_ref vfl pd ibias_main ibias_dump clear_n track rest iref range vdd vdd vddo 0
+ bias_generator
xota_main gate_main vsum_ref sum_sense ibias_main vddo 0 boost_ota
xota_dump gate_dump vsum_ref dmp_sense ibias_dump vddo 0 boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn track rest 0 0 0 0 vdd vddo 0
+ output_cascode
xarray sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ 0 unit_array

* Switch lines follow the code at node code_level, so a dc sweep of vcode can
* step through codes, each from the operating point of the one before.
vcode  code_level 0 {code}

bsw0   sw0   0 v = v(vdd) * (floor((v(code_level) + 0.5) / 1) - 2 * floor((v(code_level) + 0.5) / 2))
bsw1   sw1   0 v = v(vdd) * (floor((v(code_level) + 0.5) / 2) - 2 * floor((v(code_level) + 0.5) / 4))
bsw2   sw2   0 v = v(vdd) * (floor((v(code_level) + 0.5) / 4) - 2 * floor((v(code_level) + 0.5) / 8))
bsw3   sw3   0 v = v(vdd) * (floor((v(code_level) + 0.5) / 8) - 2 * floor((v(code_level) + 0.5) / 16))
bsw4   sw4   0 v = floor((v(code_level) + 0.5) / 16) > 0.5 ? v(vdd) : 0
bsw5   sw5   0 v = floor((v(code_level) + 0.5) / 16) > 1.5 ? v(vdd) : 0
bsw6   sw6   0 v = floor((v(code_level) + 0.5) / 16) > 2.5 ? v(vdd) : 0
bsw7   sw7   0 v = floor((v(code_level) + 0.5) / 16) > 3.5 ? v(vdd) : 0
bsw8   sw8   0 v = floor((v(code_level) + 0.5) / 16) > 4.5 ? v(vdd) : 0
bsw9   sw9   0 v = floor((v(code_level) + 0.5) / 16) > 5.5 ? v(vdd) : 0
bsw10  sw10  0 v = floor((v(code_level) + 0.5) / 16) > 6.5 ? v(vdd) : 0
bsw11  sw11  0 v = floor((v(code_level) + 0.5) / 16) > 7.5 ? v(vdd) : 0
bsw12  sw12  0 v = floor((v(code_level) + 0.5) / 16) > 8.5 ? v(vdd) : 0
bsw13  sw13  0 v = floor((v(code_level) + 0.5) / 16) > 9.5 ? v(vdd) : 0
bsw14  sw14  0 v = floor((v(code_level) + 0.5) / 16) > 10.5 ? v(vdd) : 0
bsw15  sw15  0 v = floor((v(code_level) + 0.5) / 16) > 11.5 ? v(vdd) : 0
bsw16  sw16  0 v = floor((v(code_level) + 0.5) / 16) > 12.5 ? v(vdd) : 0
bsw17  sw17  0 v = floor((v(code_level) + 0.5) / 16) > 13.5 ? v(vdd) : 0
bsw18  sw18  0 v = floor((v(code_level) + 0.5) / 16) > 14.5 ? v(vdd) : 0

bswb0   swb0   0 v = v(vdd) - v(sw0)
bswb1   swb1   0 v = v(vdd) - v(sw1)
bswb2   swb2   0 v = v(vdd) - v(sw2)
bswb3   swb3   0 v = v(vdd) - v(sw3)
bswb4   swb4   0 v = v(vdd) - v(sw4)
bswb5   swb5   0 v = v(vdd) - v(sw5)
bswb6   swb6   0 v = v(vdd) - v(sw6)
bswb7   swb7   0 v = v(vdd) - v(sw7)
bswb8   swb8   0 v = v(vdd) - v(sw8)
bswb9   swb9   0 v = v(vdd) - v(sw9)
bswb10  swb10  0 v = v(vdd) - v(sw10)
bswb11  swb11  0 v = v(vdd) - v(sw11)
bswb12  swb12  0 v = v(vdd) - v(sw12)
bswb13  swb13  0 v = v(vdd) - v(sw13)
bswb14  swb14  0 v = v(vdd) - v(sw14)
bswb15  swb15  0 v = v(vdd) - v(sw15)
bswb16  swb16  0 v = v(vdd) - v(sw16)
bswb17  swb17  0 v = v(vdd) - v(sw17)
bswb18  swb18  0 v = v(vdd) - v(sw18)

* -----------------------------------------------------------------------------
* Loop injection
* -----------------------------------------------------------------------------

* Each loop carries its test signal on a 0 V source in series, so every loop
* stays closed at DC and in a transient operating point. An inductor break
* left the loops open whenever the operating point fell back to a transient
* one. The boost loops' sources sit where the load is the higher impedance,
* an amplifier gate behind sum and dmp. The vbn loop has no such side, since
* the track switches hold the array's 100 pF away from vbn_out near its
* crossover, so it takes a current injection at the same point as well.
vinject_main sum_sense sum dc 0 ac {ac_main}
vinject_dump dmp_sense dmp dc 0 ac {ac_dump}
vinject_bias vbn_leg   vbn_out dc 0 ac {ac_bias}
iinject_bias 0         vbn_out dc 0 ac {ac_bias_i}
