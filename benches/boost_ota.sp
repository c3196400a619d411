boost_ota block testbench
* =============================================================================
* boost_ota.sp   Gain-boost loop stability, gain, limits and slew
* =============================================================================

.include ../cells/boost_ota.spice
.options method=gear reltol=1e-4

* =============================================================================
* Shared sources
* =============================================================================

Vref    inp   0  0.375
Vdrain  drain 0  1.5
Vstep   step  0  pulse(0 1 20n 1n 1n 1 2)
Vlimit  limit 0  0.275

* =============================================================================
* Loops at one LSB of the 2 mA range, 1 mA and 8 mA
* =============================================================================

* A 0 V source in series with inn carries the test signal, so every loop stays
* closed at DC and in the transient, as in the static testbench.
* Each loop carries the series Cc and Rz that sit on the cascode gate in
* output_cascode. Each amplifier sinks 13 uA from ibias, the current that the
* bias generator delivers (12.3 uA to 13.3 uA over the corners).

Vsup_a  vddo_a 0      {vddo}
Ibias_a ibias_a 0     13u
Xota_a  out_a inp inn_a ibias_a vddo_a 0 boost_ota
Cext_a  out_a 0       30f
Xcc_a   out_a comp_a cap_cmim w=10u l=10u
Xrz_a   comp_a 0 0 rhigh w=0.5u l=20u
Xcas_a  drain out_a reg_a 0 sg13_hv_nmos w=200u l=0.45u ng=20
Csum_a  reg_a 0       1p
Iload_a reg_a 0       7.84u
Vinj_a  inn_a reg_a   dc 0 ac 1

Vsup_b  vddo_b 0      {vddo}
Ibias_b ibias_b 0     13u
Xota_b  out_b inp inn_b ibias_b vddo_b 0 boost_ota
Cext_b  out_b 0       30f
Xcc_b   out_b comp_b cap_cmim w=10u l=10u
Xrz_b   comp_b 0 0 rhigh w=0.5u l=20u
Xcas_b  drain out_b reg_b 0 sg13_hv_nmos w=200u l=0.45u ng=20
Csum_b  reg_b 0       1p
Iload_b reg_b 0       1m
Vinj_b  inn_b reg_b   dc 0 ac 1

Vsup_c  vddo_c 0      {vddo}
Ibias_c ibias_c 0     13u
Xota_c  out_c inp inn_c ibias_c vddo_c 0 boost_ota
Cext_c  out_c 0       30f
Xcc_c   out_c comp_c cap_cmim w=10u l=10u
Xrz_c   comp_c 0 0 rhigh w=0.5u l=20u
Xcas_c  drain out_c reg_c 0 sg13_hv_nmos w=200u l=0.45u ng=20
Csum_c  reg_c 0       1p
Iload_c reg_c 0       8m
Vinj_c  inn_c reg_c   dc 0 ac 1

* =============================================================================
* Closed loop for the slew step, 1 mA to 8 mA
* =============================================================================

* The load current fades out as the regulated node nears ground, as the unit
* sources do in triode, so the step cannot drive the node negative.

Vsup_d  vddo_d 0      {vddo}
Ibias_d ibias_d 0     13u
Xota_d  out_d inp reg_d ibias_d vddo_d 0 boost_ota
Cext_d  out_d 0       30f
Xcc_d   out_d comp_d cap_cmim w=10u l=10u
Xrz_d   comp_d 0 0 rhigh w=0.5u l=20u
Xcas_d  drain out_d reg_d 0 sg13_hv_nmos w=200u l=0.45u ng=20
Csum_d  reg_d 0       1p
Bload_d reg_d 0       i = (1m + 7m*v(step)) * (1 - exp(-max(v(reg_d), 0)/0.05))

* =============================================================================
* Output limits, input driven 100 mV either side of the reference
* =============================================================================

* One open-loop copy is driven low and then high by two operating points, so
* the transient carries a single railed amplifier.
Vsup_e  vddo_e 0      {vddo}
Ibias_e ibias_e 0     13u
Xota_e  out_e inp limit ibias_e vddo_e 0 boost_ota
Cext_e  out_e 0       0.3p

.control
set ok = 1

* operating points, limit input low and then high
op
let supply = -i(vsup_b)*1e6
let out_high = v(out_e)
echo out_gate_lsb_v = $&v(out_a)
echo out_gate_1ma_v = $&v(out_b)
echo out_gate_8ma_v = $&v(out_c)
echo sum_lsb_v = $&v(reg_a)
echo sum_8ma_v = $&v(reg_c)
echo supply_ua = $&supply
echo out_high_v = $&out_high
alter vlimit dc = 0.475
op
let out_low = v(out_e)
echo out_low_v = $&out_low
alter vlimit dc = 0.275

* loop gain
ac dec 40 10 10g
let gain_a = -v(reg_a)/v(inn_a)
let gain_b = -v(reg_b)/v(inn_b)
let gain_c = -v(reg_c)/v(inn_c)
let mag_a = db(gain_a)
let mag_b = db(gain_b)
let mag_c = db(gain_c)
let phase_a = 180/pi*cph(gain_a)
let phase_b = 180/pi*cph(gain_b)
let phase_c = 180/pi*cph(gain_c)
let ota_a = db(v(out_a)/v(inn_a))
let ota_b = db(v(out_b)/v(inn_b))
let ota_c = db(v(out_c)/v(inn_c))
let ugf_a = -1
let ugf_b = -1
let ugf_c = -1
let ph_a = -1000
let ph_b = -1000
let ph_c = -1000
let gdc_a = -1000
let gdc_b = -1000
let gdc_c = -1000
meas ac ugf_a when mag_a=0 fall=1
meas ac ugf_b when mag_b=0 fall=1
meas ac ugf_c when mag_c=0 fall=1
meas ac ph_a find phase_a at=ugf_a
meas ac ph_b find phase_b at=ugf_b
meas ac ph_c find phase_c at=ugf_c
meas ac gdc_a find ota_a at=10
meas ac gdc_b find ota_b at=10
meas ac gdc_c find ota_c at=10
if ugf_a < 0 or ugf_b < 0 or ugf_c < 0 or ph_a < -900 or ph_b < -900 or ph_c < -900 or gdc_a < -900 or gdc_b < -900 or gdc_c < -900
  set ok = 0
end

let pm_a = 180 + ph_a
let pm_b = 180 + ph_b
let pm_c = 180 + ph_c
let pm = pm_a
if pm_b < pm
  let pm = pm_b
end
if pm_c < pm
  let pm = pm_c
end
let fu_a = ugf_a/1e6
let fu_b = ugf_b/1e6
let fu_c = ugf_c/1e6
let fu = fu_a
if fu_b > fu
  let fu = fu_b
end
if fu_c > fu
  let fu = fu_c
end
let gdc = gdc_a
if gdc_b < gdc
  let gdc = gdc_b
end
if gdc_c < gdc
  let gdc = gdc_c
end
echo phase_margin_lsb_deg = $&pm_a
echo phase_margin_1ma_deg = $&pm_b
echo phase_margin_8ma_deg = $&pm_c
echo phase_margin_deg = $&pm
echo unity_gain_lsb_mhz = $&fu_a
echo unity_gain_1ma_mhz = $&fu_b
echo unity_gain_8ma_mhz = $&fu_c
echo unity_gain_mhz = $&fu
echo dc_gain_db = $&gdc

* slew of the cascode gate
tran 10p 80n
let v_start = -1
let v_end = -1
let t_cross = -1
meas tran v_start find v(out_d) at=19n
meas tran v_end find v(out_d) at=79n
let v_mark = v_start + 0.9*(v_end - v_start)
meas tran t_cross when v(out_d)=v_mark rise=1 td=20n
let sum_min = -1
meas tran sum_min min v(reg_d) from=20n to=79n
if v_start < 0 or v_end < 0 or t_cross < 0 or sum_min = -1
  set ok = 0
end
let slew = (t_cross - 20n)*1e9
let swing = v_end - v_start
echo slew_step_v = $&swing
echo slew_ns = $&slew
echo sum_dip_min_v = $&sum_min

if $ok = 1
  echo measures_ok = 1
else
  echo measures_ok = 0
end
.endc

.end
