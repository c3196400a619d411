function_long_2ma
* =============================================================================
* function_long_2ma.sp   Every code in a ramp on the 2 mA range
* =============================================================================

.param range_sel     = 0
.param reset_release = 5n
.param clock_start   = 10n
.param clock_period  = 10n
.param clock_pulses  = 0
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0
.param slot          = 10n
.param first         = 15n
.param edge          = 100p

.include fixture.inc
.include laser.inc
.include ramp.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

.control
save i(vmeas)
tran 1n 2.6u
wrdata function_long_2ma.txt i(vmeas)
.endc

.end
