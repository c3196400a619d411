* =============================================================================
* bias_dac.spice   Top level of the bias DAC
* =============================================================================

.subckt bias_dac iout idump iref code0 code1 code2 code3 code4 code5 code6 code7
+ range clk rst_n vdd vddo vss

* -----------------------------------------------------------------------------
* Decoder and retiming register
* -----------------------------------------------------------------------------

xdecoder clk clear_n code0 code1 code2 code3 code4 code5 code6 code7
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 up down vdd vss decoder

* -----------------------------------------------------------------------------
* Switch drivers
* -----------------------------------------------------------------------------

xdriver0  q0  clk clear_n sw0  swb0  vdd vss switch_driver_1
xdriver1  q1  clk clear_n sw1  swb1  vdd vss switch_driver_2
xdriver2  q2  clk clear_n sw2  swb2  vdd vss switch_driver_4
xdriver3  q3  clk clear_n sw3  swb3  vdd vss switch_driver_8
xdriver4  q4  clk clear_n sw4  swb4  vdd vss switch_driver_16
xdriver5  q5  clk clear_n sw5  swb5  vdd vss switch_driver_16
xdriver6  q6  clk clear_n sw6  swb6  vdd vss switch_driver_16
xdriver7  q7  clk clear_n sw7  swb7  vdd vss switch_driver_16
xdriver8  q8  clk clear_n sw8  swb8  vdd vss switch_driver_16
xdriver9  q9  clk clear_n sw9  swb9  vdd vss switch_driver_16
xdriver10 q10 clk clear_n sw10 swb10 vdd vss switch_driver_16
xdriver11 q11 clk clear_n sw11 swb11 vdd vss switch_driver_16
xdriver12 q12 clk clear_n sw12 swb12 vdd vss switch_driver_16
xdriver13 q13 clk clear_n sw13 swb13 vdd vss switch_driver_16
xdriver14 q14 clk clear_n sw14 swb14 vdd vss switch_driver_16
xdriver15 q15 clk clear_n sw15 swb15 vdd vss switch_driver_16
xdriver16 q16 clk clear_n sw16 swb16 vdd vss switch_driver_16
xdriver17 q17 clk clear_n sw17 swb17 vdd vss switch_driver_16
xdriver18 q18 clk clear_n sw18 swb18 vdd vss switch_driver_16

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

xbias     vbn vbn vsum_ref vfl pd ibias_main ibias_dump clear_n iref range rst_n vdd vddo vss
+ bias_generator
xota_main gate_main vsum_ref sum ibias_main vddo vss boost_ota
xota_dump gate_dump vsum_ref dmp ibias_dump vddo vss boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn up down clk vdd vddo vss
+ output_cascode

.ends bias_dac
