switch_driver bench: crossing delay and spread on the drawn array, crossing voltage, power and reset
* =============================================================================
* switch_driver.sp   Switch drivers on the drawn array's lines
* =============================================================================

.include ../cells/switch_driver.spice
.options method=gear reltol=1e-4

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

* Every line changes 0.3 ns after a rising clock edge, as from the register,
* and is taken over by the drivers at the next falling edge: all on at 25 ns,
* all off at 45 ns.
vclk    clk_source   0  pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
rclk    clk_source   clk    50
vrst    rst_source   0  pwl(0 0 2n 0 2.08n {vdd})
rrst    rst_source   rst_n  100
vd      d_source     0  pwl(0 0 20.3n 0 20.38n {vdd} 40.3n {vdd} 40.38n 0)

rd0     d_source d0  100
rd1     d_source d1  100
rd2     d_source d2  100
rd3     d_source d3  100
rd4     d_source d4  100
rd5     d_source d5  100
rd6     d_source d6  100
rd7     d_source d7  100
rd8     d_source d8  100
rd9     d_source d9  100
rd10    d_source d10 100
rd11    d_source d11 100
rd12    d_source d12 100
rd13    d_source d13 100
rd14    d_source d14 100
rd15    d_source d15 100
rd16    d_source d16 100
rd17    d_source d17 100
rd18    d_source d18 100

* summing, dump and gate nodes of the array near their operating point
vsum    sum    0  0.38
vdmp    dmp    0  0.38
vbn     vbn    0  0.55

* -----------------------------------------------------------------------------
* Drivers and array
* -----------------------------------------------------------------------------

* Sizes as the driver instances of bias_dac.spice, which must be kept alike.
vdrive  vdd_drive 0 {vdd}
xdriver0  d0  clk rst_n sw0  swb0  vdd_drive 0 switch_driver_1  wp=1.05u   wn=0.5u    wpb=1.2u    wnb=0.5u
xdriver1  d1  clk rst_n sw1  swb1  vdd_drive 0 switch_driver_2  wp=2.15u   wn=1u      wpb=2.25u   wnb=1.05u
xdriver2  d2  clk rst_n sw2  swb2  vdd_drive 0 switch_driver_4  wp=4.35u   wn=1.95u   wpb=4.65u   wnb=2.1u
xdriver3  d3  clk rst_n sw3  swb3  vdd_drive 0 switch_driver_8  wp=8.55u   wn=3.9u    wpb=9.8u    wnb=4.45u
xdriver4  d4  clk rst_n sw4  swb4  vdd_drive 0 switch_driver_16 wp=19.85u  wn=9u      wpb=23.95u  wnb=10.85u
xdriver5  d5  clk rst_n sw5  swb5  vdd_drive 0 switch_driver_16 wp=20.35u  wn=9.25u   wpb=24.5u   wnb=11.1u
xdriver6  d6  clk rst_n sw6  swb6  vdd_drive 0 switch_driver_16 wp=28.75u  wn=13.05u  wpb=29.6u   wnb=13.4u
xdriver7  d7  clk rst_n sw7  swb7  vdd_drive 0 switch_driver_16 wp=21.45u  wn=9.7u    wpb=24.4u   wnb=11.05u
xdriver8  d8  clk rst_n sw8  swb8  vdd_drive 0 switch_driver_16 wp=27.7u   wn=12.55u  wpb=28.5u   wnb=12.9u
xdriver9  d9  clk rst_n sw9  swb9  vdd_drive 0 switch_driver_16 wp=31.3u   wn=14.15u  wpb=32.1u   wnb=14.55u
xdriver10 d10 clk rst_n sw10 swb10 vdd_drive 0 switch_driver_16 wp=21.85u  wn=9.9u    wpb=24.6u   wnb=11.15u
xdriver11 d11 clk rst_n sw11 swb11 vdd_drive 0 switch_driver_16 wp=28.25u  wn=12.85u  wpb=29.4u   wnb=13.35u
xdriver12 d12 clk rst_n sw12 swb12 vdd_drive 0 switch_driver_16 wp=31.65u  wn=14.35u  wpb=32.45u  wnb=14.75u
xdriver13 d13 clk rst_n sw13 swb13 vdd_drive 0 switch_driver_16 wp=32.6u   wn=14.75u  wpb=26.7u   wnb=12.1u
xdriver14 d14 clk rst_n sw14 swb14 vdd_drive 0 switch_driver_16 wp=28.3u   wn=12.85u  wpb=29.5u   wnb=13.35u
xdriver15 d15 clk rst_n sw15 swb15 vdd_drive 0 switch_driver_16 wp=34.6u   wn=15.75u  wpb=28.4u   wnb=12.9u
xdriver16 d16 clk rst_n sw16 swb16 vdd_drive 0 switch_driver_16 wp=36.05u  wn=16.4u   wpb=35.55u  wnb=16.1u
xdriver17 d17 clk rst_n sw17 swb17 vdd_drive 0 switch_driver_16 wp=39.85u  wn=18.1u   wpb=35.5u   wnb=16.1u
xdriver18 d18 clk rst_n sw18 swb18 vdd_drive 0 switch_driver_16 wp=33.3u   wn=15.05u  wpb=27.15u  wnb=12.3u

xarray  sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ 0 unit_array

* -----------------------------------------------------------------------------
* Reset copies, clock high and every state node preset to one
* -----------------------------------------------------------------------------

* The smallest and the largest line, each with its 16 or 1 switch gates and
* its extracted load to ground.
vclkh   clk_high_source 0 {vdd}
rclkh   clk_high_source clk_high 100
vdh     d_high       0  {vdd}
vrsth   rst_low      0  0
vddr    vdd_reset    0  {vdd}
vswd    switch_drain 0  0.42
vsws    switch_source 0 0.38

xreset0   d_high clk_high rst_low rsw0  rswb0  vdd_reset 0 switch_driver_1  wp=1.05u  wn=0.5u  wpb=1.2u  wnb=0.5u
xrsw0     switch_drain rsw0  switch_source 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
xrswb0    switch_drain rswb0 switch_source 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
xrcw0     rsw0  0 cparasitic c=20f
xrcwb0    rswb0 0 cparasitic c=23f
.ic v(xreset0.xcore.master)={vdd} v(xreset0.xcore.master_b)=0 v(xreset0.xcore.slave)={vdd} v(xreset0.xcore.slave_b)=0

xreset17  d_high clk_high rst_low rsw17 rswb17 vdd_reset 0 switch_driver_16 wp=39.85u wn=18.1u wpb=35.5u wnb=16.1u
xrsw17    switch_drain rsw17  switch_source 0 sg13_lv_nmos w=39.2u l=0.26u ng=16
xrswb17   switch_drain rswb17 switch_source 0 sg13_lv_nmos w=39.2u l=0.26u ng=16
xrcw17    rsw17  0 cparasitic c=551f
xrcwb17   rswb17 0 cparasitic c=460f
.ic v(xreset17.xcore.master)={vdd} v(xreset17.xcore.master_b)=0 v(xreset17.xcore.slave)={vdd} v(xreset17.xcore.slave_b)=0

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.save clk vdd_reset i(vdrive) rsw0 rswb0 rsw17 rswb17
+ sw0 swb0 sw1 swb1 sw2 swb2 sw3 swb3 sw4 swb4 sw5 swb5 sw6 swb6 sw7 swb7 sw8 swb8 sw9 swb9
+ sw10 swb10 sw11 swb11 sw12 swb12 sw13 swb13 sw14 swb14 sw15 swb15 sw16 swb16 sw17 swb17 sw18 swb18
.tran 10p 70n

.control
run

* supply and clock threshold
let missing = 0
let supply = -1
meas tran supply avg v(vdd_reset) from=50n to=70n
let half = supply/2

* crossing delay after the falling edges, the lines turn on at 25 ns and off at 45 ns
let delay_min = 1
let delay_max = -1
let cross_min = 10
let cross_max = -10
let spread_max = 0
foreach start 23n 43n
  let edge_min = 1
  let edge_max = -1
  let clock_time = -1
  meas tran clock_time when v(clk)=$&half fall=1 td=$start
  if clock_time < 0
    let missing = missing + 1
  end
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let cross_time = -1
    let cross_v = -1
    meas tran cross_time when v(sw$line)=v(swb$line) cross=1 td=$start
    meas tran cross_v find v(sw$line) when v(sw$line)=v(swb$line) cross=1 td=$start
    if cross_time < 0 or cross_v < 0
      let missing = missing + 1
    else
      let delay = cross_time - clock_time
      let edge_min = min(edge_min, delay)
      let edge_max = max(edge_max, delay)
      let cross_min = min(cross_min, cross_v)
      let cross_max = max(cross_max, cross_v)
    end
  end
  let delay_min = min(delay_min, edge_min)
  let delay_max = max(delay_max, edge_max)
  let spread_max = max(spread_max, edge_max - edge_min)
end

* supply power, clock running and d static, 19 drivers
let current = 1
meas tran current avg i(vdrive) from=50n to=70n
if current > 0
  let missing = missing + 1
end

* reset with clk held high, time to clear and hold after it
let reset_clear = 0
let reset_sw = 0
let reset_swb = 10
foreach line 0 17
  let clear_time = -1
  let sw_max = -10
  let swb_min = -10
  meas tran clear_time when v(rsw$line)=$&half fall=last
  meas tran sw_max max v(rsw$line) from=5n to=70n
  meas tran swb_min min v(rswb$line) from=5n to=70n
  if clear_time < 0 or sw_max < -5 or swb_min < -5
    let missing = missing + 1
  end
  let reset_clear = max(reset_clear, clear_time)
  let reset_sw = max(reset_sw, sw_max)
  let reset_swb = min(reset_swb, swb_min)
end

* figures
let spread = spread_max*1e12
let delay_min = delay_min*1e12
let delay_max = delay_max*1e12
let power = -current*supply*1e6
let reset_clear = reset_clear*1e9
echo "gate_delay_spread_ps = $&spread"
echo "gate_delay_min_ps = $&delay_min"
echo "gate_delay_max_ps = $&delay_max"
echo "crossing_v_min = $&cross_min"
echo "crossing_v_max = $&cross_max"
echo "driver_power_uw = $&power"
echo "reset_clear_ns = $&reset_clear"
echo "reset_sw_max_v = $&reset_sw"
echo "reset_swb_min_v = $&reset_swb"
echo "missing_measures = $&missing"
quit
.endc

.end
