* =============================================================================
* fixture.inc   Supplies, laser load and controls of the DAC testbenches
* =============================================================================

* A deck sets range_sel (1 for 8 mA), reset_release, clock_start,
* clock_pulses (0 for a free-running clock), clock_high (1 holds clk high
* from the start), and vdd_on and vddo_on, the start of each supply's 1 us
* ramp (0 for a supply present from the start), and clock_period.

* KLU solves the whole circuit's transients with the same figures as the
* default sparse solver in 25 % to 31 % less time (failure note 71).
.options klu

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdd_supply  vdd   0 pwl(0 {vdd_on > 0 ? 0 : vdd} {max(vdd_on, 1p)} {vdd_on > 0 ? 0 : vdd}
+                        {max(vdd_on, 1p) + 1u} {vdd})
vddo_supply vddo  0 pwl(0 {vddo_on > 0 ? 0 : vddo} {max(vddo_on, 1p)} {vddo_on > 0 ? 0 : vddo}
+                        {max(vddo_on, 1p) + 1u} {vddo})
vidump      vddo  idump 0
iref_source vdd   iref 50u

* -----------------------------------------------------------------------------
* Controls through 100 ohm
* -----------------------------------------------------------------------------

vrange_src  range_src 0 {range_sel * vdd}
rrange      range_src range 1k
vreset_src  reset_src 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rreset      reset_src rst_n 100
vclk_src    clk_src 0 pulse({clock_high * vdd} {vdd} {clock_start} 50p 50p 4.95n {clock_period} {clock_pulses})
rclk        clk_src clk 50

rcode0 code_src0 code0 100
rcode1 code_src1 code1 100
rcode2 code_src2 code2 100
rcode3 code_src3 code3 100
rcode4 code_src4 code4 100
rcode5 code_src5 code5 100
rcode6 code_src6 code6 100
rcode7 code_src7 code7 100

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xdac iout idump iref code0 code1 code2 code3 code4 code5 code6 code7
+ range clk rst_n vdd vddo 0 bias_dac
