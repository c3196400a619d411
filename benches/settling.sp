settling
* =============================================================================
* settling.sp   Code 0 to 255 steps on each range
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 90n
.param clock_period  = 10n
.param clock_pulses  = 3
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

* -----------------------------------------------------------------------------
* Code pattern
* -----------------------------------------------------------------------------

* Codes change 10 ns before the drivers switch them on a falling clock edge.
* The clock runs only while a step is loaded and switched, and up to the
* rising edge after the last switch, which ends the gate preview: 3 pulses
* from 90 ns for a single step, 19 for the repeated ones, because every clock
* edge costs the simulator about as much as a step. The single step leaves a code 0
* held since the operating point at 105 ns. The repeated run switches code 0
* at 185 ns and code 255 again at 265 ns, 80 ns after the step before. Each
* run then holds its last code for 1.1 us, which gives the settled value.
.param step_down = 10u
.param level     = {vdd}
vcode0 code_src0 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode1 code_src1 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode2 code_src2 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode3 code_src3 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode4 code_src4 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode5 code_src5 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode6 code_src6 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})
vcode7 code_src7 0 pwl(0 0 95n 0 95.1n {level} {step_down} {level} {step_down + 0.1n} 0 {step_down + 80n} 0 {step_down + 80.1n} {level})

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)

* single steps
tran 0.5n 1.205u 0 5n
wrdata single_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
alterparam range_sel = 0
reset
tran 0.5n 1.205u 0 5n
wrdata single_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)

* repeated steps
alterparam step_down = 175n
alterparam clock_pulses = 19
reset
tran 0.5n 1.385u 0 5n
wrdata repeat_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
alterparam range_sel = 1
reset
tran 0.5n 1.385u 0 5n
wrdata repeat_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
.endc

.end
