settling
* =============================================================================
* settling.sp   Code 0 to 255 steps on each range
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 90n
.param clock_period  = 10n
.param clock_pulses  = 71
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
* Each range runs one sequence from a code 0 held since the operating point:
*
*   105 ns  0 to 255, a single step
*   185 ns  255 to 0
*   265 ns  0 to 255, 80 ns after the step down
*   345 ns  255 to 0
*   395 ns  0 to 255, 50 ns (five clock periods) after the step down
*
* The clock runs from 90 ns until 400 ns after the last step and then stops,
* and code 255 is held to 1.495 us for its settled value, against which
* every step up is judged until the next event. Each clock period costs
* about 40 time points, so the steps follow each other closely.
.param level = {vdd}
vcode0 code_src0 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode1 code_src1 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode2 code_src2 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode3 code_src3 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode4 code_src4 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode5 code_src5 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode6 code_src6 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})
vcode7 code_src7 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level} 335n {level} 335.1n 0 385n 0 385.1n {level})

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
tran 0.5n 1.5u 0 5n
wrdata steps_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
alterparam range_sel = 0
reset
tran 0.5n 1.5u 0 5n
wrdata steps_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
.endc

.end
