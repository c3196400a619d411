switch_driver bench: gate crossing delay, crossing voltage, power and reset
* =============================================================================
* switch_driver.sp   Switch drivers with their segment loads
* =============================================================================

.include ../cells/switch_driver.spice
.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* d changes 0.3 ns after a rising clock edge, as from the register
vclk    clk_source   0  pulse(0 {vdd} 5n 80p 80p {5n-80p} 10n)
rclk    clk_source   clk    100
vrst    rst_source   0  pwl(0 0 2n 0 2.08n {vdd})
rrst    rst_source   rst_n  100
vd      d_source     0  pwl(0 0 15.3n 0 15.38n {vdd} 35.3n {vdd} 35.38n 0)
rd      d_source     d      100

* switch sources and drains near their operating point, reset copies' clock held high
vsource switch_source 0  0.38
vdrain  switch_drain  0  0.42
vclkh   clk_high_source 0 {vdd}
rclkh   clk_high_source clk_high 100
vdh     d_high       0  {vdd}
vrsth   rst_low      0  0
vddr    vdd_reset    0  {vdd}

* -----------------------------------------------------------------------------
* Drivers and loads, one supply per size
* -----------------------------------------------------------------------------

* One switch device holds the gates of all cells on a line (one 3.37u/0.24u
* ng=2 switch a cell), and the wire is that of unit_array.spice.

* 1 cell
vdd1    vdd1 0 {vdd}
x1      d clk rst_n sw1 swb1 vdd1 0 switch_driver_1
xsw1    switch_drain sw1  switch_source 0 sg13_lv_nmos w=3.37u l=0.24u ng=2
xswb1   switch_drain swb1 switch_source 0 sg13_lv_nmos w=3.37u l=0.24u ng=2
xcw1    sw1  0 cparasitic c=43.52f
xcwb1   swb1 0 cparasitic c=43.52f

* 2 cells
vdd2    vdd2 0 {vdd}
x2      d clk rst_n sw2 swb2 vdd2 0 switch_driver_2
xsw2    switch_drain sw2  switch_source 0 sg13_lv_nmos w=6.74u l=0.24u ng=4
xswb2   switch_drain swb2 switch_source 0 sg13_lv_nmos w=6.74u l=0.24u ng=4
xcw2    sw2  0 cparasitic c=46.08f
xcwb2   swb2 0 cparasitic c=46.08f

* 4 cells
vdd4    vdd4 0 {vdd}
x4      d clk rst_n sw4 swb4 vdd4 0 switch_driver_4
xsw4    switch_drain sw4  switch_source 0 sg13_lv_nmos w=13.48u l=0.24u ng=8
xswb4   switch_drain swb4 switch_source 0 sg13_lv_nmos w=13.48u l=0.24u ng=8
xcw4    sw4  0 cparasitic c=51.2f
xcwb4   swb4 0 cparasitic c=51.2f

* 8 cells
vdd8    vdd8 0 {vdd}
x8      d clk rst_n sw8 swb8 vdd8 0 switch_driver_8
xsw8    switch_drain sw8  switch_source 0 sg13_lv_nmos w=26.96u l=0.24u ng=16
xswb8   switch_drain swb8 switch_source 0 sg13_lv_nmos w=26.96u l=0.24u ng=16
xcw8    sw8  0 cparasitic c=61.44f
xcwb8   swb8 0 cparasitic c=61.44f

* 16 cells
vdd16   vdd16 0 {vdd}
x16     d clk rst_n sw16 swb16 vdd16 0 switch_driver_16
xsw16   switch_drain sw16  switch_source 0 sg13_lv_nmos w=53.92u l=0.24u ng=32
xswb16  switch_drain swb16 switch_source 0 sg13_lv_nmos w=53.92u l=0.24u ng=32
xcw16   sw16  0 cparasitic c=81.92f
xcwb16  swb16 0 cparasitic c=81.92f

* -----------------------------------------------------------------------------
* Reset copies, clock high and every state node preset to one
* -----------------------------------------------------------------------------

xr1     d_high clk_high rst_low rsw1 rswb1 vdd_reset 0 switch_driver_1
xrsw1   switch_drain rsw1  switch_source 0 sg13_lv_nmos w=3.37u l=0.24u ng=2
xrswb1  switch_drain rswb1 switch_source 0 sg13_lv_nmos w=3.37u l=0.24u ng=2
.ic v(xr1.xcore.master)={vdd} v(xr1.xcore.master_b)=0 v(xr1.xcore.slave)={vdd} v(xr1.xcore.slave_b)=0

xr2     d_high clk_high rst_low rsw2 rswb2 vdd_reset 0 switch_driver_2
xrsw2   switch_drain rsw2  switch_source 0 sg13_lv_nmos w=6.74u l=0.24u ng=4
xrswb2  switch_drain rswb2 switch_source 0 sg13_lv_nmos w=6.74u l=0.24u ng=4
.ic v(xr2.xcore.master)={vdd} v(xr2.xcore.master_b)=0 v(xr2.xcore.slave)={vdd} v(xr2.xcore.slave_b)=0

xr4     d_high clk_high rst_low rsw4 rswb4 vdd_reset 0 switch_driver_4
xrsw4   switch_drain rsw4  switch_source 0 sg13_lv_nmos w=13.48u l=0.24u ng=8
xrswb4  switch_drain rswb4 switch_source 0 sg13_lv_nmos w=13.48u l=0.24u ng=8
.ic v(xr4.xcore.master)={vdd} v(xr4.xcore.master_b)=0 v(xr4.xcore.slave)={vdd} v(xr4.xcore.slave_b)=0

xr8     d_high clk_high rst_low rsw8 rswb8 vdd_reset 0 switch_driver_8
xrsw8   switch_drain rsw8  switch_source 0 sg13_lv_nmos w=26.96u l=0.24u ng=16
xrswb8  switch_drain rswb8 switch_source 0 sg13_lv_nmos w=26.96u l=0.24u ng=16
.ic v(xr8.xcore.master)={vdd} v(xr8.xcore.master_b)=0 v(xr8.xcore.slave)={vdd} v(xr8.xcore.slave_b)=0

xr16    d_high clk_high rst_low rsw16 rswb16 vdd_reset 0 switch_driver_16
xrsw16  switch_drain rsw16  switch_source 0 sg13_lv_nmos w=53.92u l=0.24u ng=32
xrswb16 switch_drain rswb16 switch_source 0 sg13_lv_nmos w=53.92u l=0.24u ng=32
.ic v(xr16.xcore.master)={vdd} v(xr16.xcore.master_b)=0 v(xr16.xcore.slave)={vdd} v(xr16.xcore.slave_b)=0

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.save clk vdd_reset sw1 swb1 rsw1 rswb1 sw2 swb2 rsw2 rswb2 sw4 swb4 rsw4 rswb4 sw8 swb8 rsw8 rswb8 sw16 swb16 rsw16 rswb16 i(vdd1) i(vdd2) i(vdd4) i(vdd8) i(vdd16)
.tran 10p 90n

.control
run

* supply and clock threshold
let missing = 0
let supply = -1
meas tran supply avg v(vdd_reset) from=50n to=90n
let half = supply/2

* crossing delay after the falling edges, sw rises at 20 ns and falls at 40 ns
let delay_min = 1
let delay_max = -1
let cross_min = 10
let cross_max = -10
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=18n
meas tran cross_time when v(sw1)=v(swb1) cross=1 td=18n
meas tran cross_v find v(sw1) when v(sw1)=v(swb1) cross=1 td=18n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_1_rise_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=38n
meas tran cross_time when v(sw1)=v(swb1) cross=1 td=38n
meas tran cross_v find v(sw1) when v(sw1)=v(swb1) cross=1 td=38n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_1_fall_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=18n
meas tran cross_time when v(sw2)=v(swb2) cross=1 td=18n
meas tran cross_v find v(sw2) when v(sw2)=v(swb2) cross=1 td=18n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_2_rise_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=38n
meas tran cross_time when v(sw2)=v(swb2) cross=1 td=38n
meas tran cross_v find v(sw2) when v(sw2)=v(swb2) cross=1 td=38n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_2_fall_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=18n
meas tran cross_time when v(sw4)=v(swb4) cross=1 td=18n
meas tran cross_v find v(sw4) when v(sw4)=v(swb4) cross=1 td=18n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_4_rise_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=38n
meas tran cross_time when v(sw4)=v(swb4) cross=1 td=38n
meas tran cross_v find v(sw4) when v(sw4)=v(swb4) cross=1 td=38n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_4_fall_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=18n
meas tran cross_time when v(sw8)=v(swb8) cross=1 td=18n
meas tran cross_v find v(sw8) when v(sw8)=v(swb8) cross=1 td=18n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_8_rise_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=38n
meas tran cross_time when v(sw8)=v(swb8) cross=1 td=38n
meas tran cross_v find v(sw8) when v(sw8)=v(swb8) cross=1 td=38n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_8_fall_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=18n
meas tran cross_time when v(sw16)=v(swb16) cross=1 td=18n
meas tran cross_v find v(sw16) when v(sw16)=v(swb16) cross=1 td=18n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_16_rise_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end
let clock_time = -1
let cross_time = -1
let cross_v = -1
meas tran clock_time when v(clk)=$&half fall=1 td=38n
meas tran cross_time when v(sw16)=v(swb16) cross=1 td=38n
meas tran cross_v find v(sw16) when v(sw16)=v(swb16) cross=1 td=38n
if clock_time < 0 or cross_time < 0 or cross_v < 0
  let missing = missing + 1
else
  let delay = cross_time - clock_time
  let delay_ps = delay*1e12
  echo "gate_delay_16_fall_ps = $&delay_ps"
  let delay_min = min(delay_min, delay)
  let delay_max = max(delay_max, delay)
  let cross_min = min(cross_min, cross_v)
  let cross_max = max(cross_max, cross_v)
end

* supply power, clock running and d static, 19 drivers
let current = 0
let i1 = 1
meas tran i1 avg i(vdd1) from=50n to=90n
if i1 > 0
  let missing = missing + 1
end
let current = current - 1*i1
let i2 = 1
meas tran i2 avg i(vdd2) from=50n to=90n
if i2 > 0
  let missing = missing + 1
end
let current = current - 1*i2
let i4 = 1
meas tran i4 avg i(vdd4) from=50n to=90n
if i4 > 0
  let missing = missing + 1
end
let current = current - 1*i4
let i8 = 1
meas tran i8 avg i(vdd8) from=50n to=90n
if i8 > 0
  let missing = missing + 1
end
let current = current - 1*i8
let i16 = 1
meas tran i16 avg i(vdd16) from=50n to=90n
if i16 > 0
  let missing = missing + 1
end
let current = current - 15*i16

* reset with clk held high
let reset_sw = 0
let reset_swb = 10
let sw_max = -1
let swb_min = -1
meas tran sw_max max v(rsw1) from=1n to=90n
meas tran swb_min min v(rswb1) from=1n to=90n
if sw_max < 0 or swb_min < 0
  let missing = missing + 1
end
let reset_sw = max(reset_sw, sw_max)
let reset_swb = min(reset_swb, swb_min)
let sw_max = -1
let swb_min = -1
meas tran sw_max max v(rsw2) from=1n to=90n
meas tran swb_min min v(rswb2) from=1n to=90n
if sw_max < 0 or swb_min < 0
  let missing = missing + 1
end
let reset_sw = max(reset_sw, sw_max)
let reset_swb = min(reset_swb, swb_min)
let sw_max = -1
let swb_min = -1
meas tran sw_max max v(rsw4) from=1n to=90n
meas tran swb_min min v(rswb4) from=1n to=90n
if sw_max < 0 or swb_min < 0
  let missing = missing + 1
end
let reset_sw = max(reset_sw, sw_max)
let reset_swb = min(reset_swb, swb_min)
let sw_max = -1
let swb_min = -1
meas tran sw_max max v(rsw8) from=1n to=90n
meas tran swb_min min v(rswb8) from=1n to=90n
if sw_max < 0 or swb_min < 0
  let missing = missing + 1
end
let reset_sw = max(reset_sw, sw_max)
let reset_swb = min(reset_swb, swb_min)
let sw_max = -1
let swb_min = -1
meas tran sw_max max v(rsw16) from=1n to=90n
meas tran swb_min min v(rswb16) from=1n to=90n
if sw_max < 0 or swb_min < 0
  let missing = missing + 1
end
let reset_sw = max(reset_sw, sw_max)
let reset_swb = min(reset_swb, swb_min)

* figures
let spread = (delay_max - delay_min)*1e12
let delay_max = delay_max*1e12
let power = current*supply*1e6
echo "gate_delay_spread_ps = $&spread"
echo "gate_delay_max_ps = $&delay_max"
echo "crossing_v_min = $&cross_min"
echo "crossing_v_max = $&cross_max"
echo "driver_power_uw = $&power"
echo "reset_sw_max_v = $&reset_sw"
echo "reset_swb_min_v = $&reset_swb"
echo "missing_measures = $&missing"
quit
.endc

.end
