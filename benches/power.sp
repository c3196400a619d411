power
* =============================================================================
* power.sp   Supply power at code 128 with the clock running
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_period  = 10n
.param clock_pulses  = 0
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

* code 128 throughout
vcode0 code_src0 0 0
vcode1 code_src1 0 0
vcode2 code_src2 0 0
vcode3 code_src3 0 0
vcode4 code_src4 0 0
vcode5 code_src5 0 0
vcode6 code_src6 0 0
vcode7 code_src7 0 {vdd}

.control
save v(vdd) i(vdd_supply) v(vddo) i(vddo_supply) i(vidump)
tran 1n 300n
wrdata power.txt v(vdd) i(vdd_supply) v(vddo) i(vddo_supply) i(vidump)
.endc

.end
