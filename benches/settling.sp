settling
* =============================================================================
* settling.sp   Code 0 to 255 steps on each range
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_pulses  = 0
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

* -----------------------------------------------------------------------------
* Code pattern
* -----------------------------------------------------------------------------

* Codes change 10 ns before the drivers switch them on a falling clock edge.
* The single step leaves a code 0 held since the operating point at 105 ns
* and is held 1.1 us. Code 0 follows at 1205 ns and code 255 again at 1285 ns,
* so the repeated step comes 80 ns after the one before and is held 1.1 us.
.param level = {vdd}
vcode0 code_src0 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode1 code_src1 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode2 code_src2 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode3 code_src3 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode4 code_src4 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode5 code_src5 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode6 code_src6 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})
vcode7 code_src7 0 pwl(0 0 95n 0 95.1n {level} 1195n {level} 1195.1n 0 1275n 0 1275.1n {level})

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
tran 0.5n 2.385u 0 5n
wrdata settling_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)

alterparam range_sel = 0
reset
tran 0.5n 2.385u 0 5n
wrdata settling_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
.endc

.end
