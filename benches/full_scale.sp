full_scale
* =============================================================================
* full_scale.sp   Full-scale current of each range at code 255
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_period  = 10n
.param clock_pulses  = 5
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

* Code 255 from 15 ns is loaded at 20 ns and switched at 25 ns. The clock
* then stops and the run goes on until vbn has recovered from the switching.
vcode0 code_src0 0 pwl(0 0 15n 0 15.1n {vdd})
vcode1 code_src1 0 pwl(0 0 15n 0 15.1n {vdd})
vcode2 code_src2 0 pwl(0 0 15n 0 15.1n {vdd})
vcode3 code_src3 0 pwl(0 0 15n 0 15.1n {vdd})
vcode4 code_src4 0 pwl(0 0 15n 0 15.1n {vdd})
vcode5 code_src5 0 pwl(0 0 15n 0 15.1n {vdd})
vcode6 code_src6 0 pwl(0 0 15n 0 15.1n {vdd})
vcode7 code_src7 0 pwl(0 0 15n 0 15.1n {vdd})

.control
save i(vmeas)
tran 10n 4u
wrdata full_scale_8ma.txt i(vmeas)

* 2 mA range from its own operating point
alterparam range_sel = 0
reset
tran 10n 4u
wrdata full_scale_2ma.txt i(vmeas)
.endc

.end
