startup
* =============================================================================
* startup.sp   Power-up in both supply orders, full scale loaded
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_pulses  = 5
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

* code 255, tied to the core supply so no input leads it
vcode0 code_src0 vdd 0
vcode1 code_src1 vdd 0
vcode2 code_src2 vdd 0
vcode3 code_src3 vdd 0
vcode4 code_src4 vdd 0
vcode5 code_src5 vdd 0
vcode6 code_src6 vdd 0
vcode7 code_src7 vdd 0

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp)

* full scale with both supplies present, held until vbn has settled
tran 10n 4u
wrdata startup_final.txt i(vmeas)

* The later supply is up at 12 us in both orders. Reset is released 0.5 us
* later and five clock cycles load the code.
alterparam vdd_on = 1u
alterparam vddo_on = 11u
alterparam reset_release = 12.5u
alterparam clock_start = 12.51u
reset
tran 10n 23u
wrdata startup_vdd_first.txt i(vmeas) v(xdac.sum) v(xdac.dmp)

alterparam vdd_on = 11u
alterparam vddo_on = 1u
reset
tran 10n 23u
wrdata startup_vddo_first.txt i(vmeas) v(xdac.sum) v(xdac.dmp)
.endc

.end
