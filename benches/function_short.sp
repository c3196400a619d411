function_short
* =============================================================================
* function_short.sp   Short code pattern on both ranges
* =============================================================================

* Each run starts from the operating point with reset asserted, and reset is
* released at t0 + 5 ns. Only the time from t0 on is saved, and it is written
* from zero.
.param t0            = 20n
.csparam t0          = {t0}
.param range_sel     = 1
.param reset_release = {t0 + 5n}
.param clock_start   = {t0 + 10n}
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

* 40 ns slots from t0 + 15 ns (the Makefile's --start); each code is switched
* 10 ns into its slot
.include ../build/patterns/function_short.inc

.control
save i(vmeas) v(clk) v(xdac.sw0) v(xdac.swb0) v(xdac.sw1) v(xdac.swb1) v(xdac.sw2) v(xdac.swb2)
+ v(xdac.sw3) v(xdac.swb3) v(xdac.sw4) v(xdac.swb4) v(xdac.sw5) v(xdac.swb5) v(xdac.sw6)
+ v(xdac.swb6) v(xdac.sw7) v(xdac.swb7) v(xdac.sw8) v(xdac.swb8) v(xdac.sw9) v(xdac.swb9)
+ v(xdac.sw10) v(xdac.swb10) v(xdac.sw11) v(xdac.swb11) v(xdac.sw12) v(xdac.swb12) v(xdac.sw13)
+ v(xdac.swb13) v(xdac.sw14) v(xdac.swb14) v(xdac.sw15) v(xdac.swb15) v(xdac.sw16) v(xdac.swb16)
+ v(xdac.sw17) v(xdac.swb17) v(xdac.sw18) v(xdac.swb18)
* The step is held to 0.5 ns. With 5 ns the fast corner stopped with a too
* small timestep at the timed end of the step window after 128 to 64. The
* limit costs about 3 % more CPU time at typical and 15 % at slow.
let tstop = t0 + 455n
tran 1n $&tstop $&t0 0.5n
let tshift = time - t0
setscale tshift
wrdata function_short_8ma.txt i(vmeas)
wrdata function_short_gates_8ma.txt v(clk) v(xdac.sw0) v(xdac.swb0) v(xdac.sw1) v(xdac.swb1) v(xdac.sw2)
+ v(xdac.swb2) v(xdac.sw3) v(xdac.swb3) v(xdac.sw4) v(xdac.swb4) v(xdac.sw5) v(xdac.swb5)
+ v(xdac.sw6) v(xdac.swb6) v(xdac.sw7) v(xdac.swb7) v(xdac.sw8) v(xdac.swb8) v(xdac.sw9)
+ v(xdac.swb9) v(xdac.sw10) v(xdac.swb10) v(xdac.sw11) v(xdac.swb11) v(xdac.sw12) v(xdac.swb12)
+ v(xdac.sw13) v(xdac.swb13) v(xdac.sw14) v(xdac.swb14) v(xdac.sw15) v(xdac.swb15) v(xdac.sw16)
+ v(xdac.swb16) v(xdac.sw17) v(xdac.swb17) v(xdac.sw18) v(xdac.swb18)

alterparam range_sel = 0
reset
tran 1n $&tstop $&t0 0.5n
let tshift = time - t0
setscale tshift
wrdata function_short_2ma.txt i(vmeas)
wrdata function_short_gates_2ma.txt v(clk) v(xdac.sw0) v(xdac.swb0) v(xdac.sw1) v(xdac.swb1) v(xdac.sw2)
+ v(xdac.swb2) v(xdac.sw3) v(xdac.swb3) v(xdac.sw4) v(xdac.swb4) v(xdac.sw5) v(xdac.swb5)
+ v(xdac.sw6) v(xdac.swb6) v(xdac.sw7) v(xdac.swb7) v(xdac.sw8) v(xdac.swb8) v(xdac.sw9)
+ v(xdac.swb9) v(xdac.sw10) v(xdac.swb10) v(xdac.sw11) v(xdac.swb11) v(xdac.sw12) v(xdac.swb12)
+ v(xdac.sw13) v(xdac.swb13) v(xdac.sw14) v(xdac.swb14) v(xdac.sw15) v(xdac.swb15) v(xdac.sw16)
+ v(xdac.swb16) v(xdac.sw17) v(xdac.swb17) v(xdac.sw18) v(xdac.swb18)
.endc

.end
