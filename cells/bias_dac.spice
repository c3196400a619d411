* =============================================================================
* bias_dac.spice   Top level of the bias DAC
* =============================================================================

.subckt bias_dac iout idump iref code0 code1 code2 code3 code4 code5 code6 code7
+ range clk rst_n vdd vddo vss

* -----------------------------------------------------------------------------
* Decoder and retiming register
* -----------------------------------------------------------------------------

xdecoder clk clear_n code0 code1 code2 code3 code4 code5 code6 code7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 up down big vdd vss decoder

* -----------------------------------------------------------------------------
* Reset release
* -----------------------------------------------------------------------------

* A low hold_n resets the latch at once, and its release passes only while
* clk is high. The register and the drivers leave a range-change hold a few
* hundred ps after a rising edge, a full period ahead of the register's next
* edge. rst_n acts on clear_n directly.
xrelease   hold_sync_n vdd clk hold_n vdd vss sg13g2_dlhrq_1
xand_clear clear_raw rst_n hold_sync_n vdd vss sg13g2_and2_1
xbuf_clear clear_n clear_raw vdd vss sg13g2_buf_8

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------

xdriver0  q0  clk clear_n sw0  swb0  vdd vss switch_driver_1  wp=1.05u   wn=0.5u    wpb=1.2u    wnb=0.5u
xdriver1  q1  clk clear_n sw1  swb1  vdd vss switch_driver_2  wp=2.15u   wn=1u      wpb=2.25u   wnb=1.05u
xdriver2  q2  clk clear_n sw2  swb2  vdd vss switch_driver_4  wp=4.35u   wn=1.95u   wpb=4.65u   wnb=2.1u
xdriver3  q3  clk clear_n sw3  swb3  vdd vss switch_driver_8  wp=8.55u   wn=3.9u    wpb=9.8u    wnb=4.45u
xdriver4  q4  clk clear_n sw4  swb4  vdd vss switch_driver_16 wp=19.85u  wn=9u      wpb=23.95u  wnb=10.85u
xdriver5  q5  clk clear_n sw5  swb5  vdd vss switch_driver_16 wp=20.35u  wn=9.25u   wpb=24.5u   wnb=11.1u
xdriver6  q6  clk clear_n sw6  swb6  vdd vss switch_driver_16 wp=28.75u  wn=13.05u  wpb=29.6u   wnb=13.4u
xdriver7  q7  clk clear_n sw7  swb7  vdd vss switch_driver_16 wp=21.45u  wn=9.7u    wpb=24.4u   wnb=11.05u
xdriver8  q8  clk clear_n sw8  swb8  vdd vss switch_driver_16 wp=27.7u   wn=12.55u  wpb=28.5u   wnb=12.9u
xdriver9  q9  clk clear_n sw9  swb9  vdd vss switch_driver_16 wp=31.3u   wn=14.15u  wpb=32.1u   wnb=14.55u
xdriver10 q10 clk clear_n sw10 swb10 vdd vss switch_driver_16 wp=21.85u  wn=9.9u    wpb=24.6u   wnb=11.15u
xdriver11 q11 clk clear_n sw11 swb11 vdd vss switch_driver_16 wp=28.25u  wn=12.85u  wpb=29.4u   wnb=13.35u
xdriver12 q12 clk clear_n sw12 swb12 vdd vss switch_driver_16 wp=31.65u  wn=14.35u  wpb=32.45u  wnb=14.75u
xdriver13 q13 clk clear_n sw13 swb13 vdd vss switch_driver_16 wp=32.6u   wn=14.75u  wpb=26.7u   wnb=12.1u
xdriver14 q14 clk clear_n sw14 swb14 vdd vss switch_driver_16 wp=28.3u   wn=12.85u  wpb=29.5u   wnb=13.35u
xdriver15 q15 clk clear_n sw15 swb15 vdd vss switch_driver_16 wp=34.6u   wn=15.75u  wpb=28.4u   wnb=12.9u
xdriver16 q16 clk clear_n sw16 swb16 vdd vss switch_driver_16 wp=36.05u  wn=16.4u   wpb=35.55u  wnb=16.1u
xdriver17 q17 clk clear_n sw17 swb17 vdd vss switch_driver_16 wp=39.85u  wn=18.1u   wpb=35.5u   wnb=16.1u
xdriver18 q18 clk clear_n sw18 swb18 vdd vss switch_driver_16 wp=33.3u   wn=15.05u  wpb=27.15u  wnb=12.3u

* -----------------------------------------------------------------------------
* Current array
* -----------------------------------------------------------------------------

xarray sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ vss unit_array

* -----------------------------------------------------------------------------
* Bias, gain-boost loops and output cascodes
* -----------------------------------------------------------------------------

xbias     vbn vbn_leg vbn_leg vsum_ref vfl pd ibias_main ibias_dump hold_n track rest iref range rst_n
+ vdd vddo vss bias_generator
xota_main gate_main vsum_ref sum ibias_main vddo vss boost_ota
xota_dump gate_dump vsum_ref dmp ibias_dump vddo vss boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn track rest up down big clk vdd vddo vss
+ output_cascode

.ends bias_dac
