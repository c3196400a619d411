settling
* =============================================================================
* settling.sp   Code 0 to 255 steps on each range
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 90n
.param clock_period  = 10n
.param clock_pulses  = 114
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

* 1 Tohm from every node in place of the 1 Gohm of the configuration. In a
* run of large steps the array's gate line floats for up to 330 ns, and 1 Gohm
* from each internal gate node of its sources drew about 95 nA from it, a
* droop of 0.3 mV and 2 LSB on the 2 mA range at the slow corner that no part
* has; the transistors' own gate and junction leakage stays in (failure note 72).
.options rshunt=1e12

* -----------------------------------------------------------------------------
* Code pattern
* -----------------------------------------------------------------------------

* Codes change 10 ns before the drivers switch them on a falling clock edge,
* all eight bits together. Each range runs one sequence from a code 0 held
* since the operating point:
*
*   105 ns  0 to 255, a single step
*   185 ns  255 to 0
*   265 ns  0 to 255, 80 ns after the step down
*   345 ns  255 to 0
*   395 ns  0 to 255, 50 ns (five clock periods) after the step down
*   475 ns  255 to 0, then 255 and 0 alternating at every clock edge
*           for 29 clock periods from 485 ns, ending at 255
*   775 ns  255 to 0
*   825 ns  0 to 255, 50 ns after the step down that ends the run
*
* The clock runs from 90 ns until 400 ns after the last step and then stops,
* and code 255 is held to 1.83 us for its settled value, against which
* every step up is judged until the next event. Each clock period costs
* about 40 time points, so the steps follow each other closely.
.param level = {vdd}
vcode0 code_src0 0 pwl(0 0 95n 0 95.1n {level} 175n {level} 175.1n 0 255n 0 255.1n {level}
+ 335n {level} 335.1n 0 385n 0 385.1n {level} 465n {level} 465.1n 0 475n 0 475.1n {level}
+ 485n {level} 485.1n 0 495n 0 495.1n {level} 505n {level} 505.1n 0 515n 0 515.1n {level}
+ 525n {level} 525.1n 0 535n 0 535.1n {level} 545n {level} 545.1n 0 555n 0 555.1n {level}
+ 565n {level} 565.1n 0 575n 0 575.1n {level} 585n {level} 585.1n 0 595n 0 595.1n {level}
+ 605n {level} 605.1n 0 615n 0 615.1n {level} 625n {level} 625.1n 0 635n 0 635.1n {level}
+ 645n {level} 645.1n 0 655n 0 655.1n {level} 665n {level} 665.1n 0 675n 0 675.1n {level}
+ 685n {level} 685.1n 0 695n 0 695.1n {level} 705n {level} 705.1n 0 715n 0 715.1n {level}
+ 725n {level} 725.1n 0 735n 0 735.1n {level} 745n {level} 745.1n 0 755n 0 755.1n {level}
+ 765n {level} 765.1n 0 815n 0 815.1n {level})
vcode1 code_src1 code_src0 0
vcode2 code_src2 code_src0 0
vcode3 code_src3 code_src0 0
vcode4 code_src4 code_src0 0
vcode5 code_src5 code_src0 0
vcode6 code_src6 code_src0 0
vcode7 code_src7 code_src0 0

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
tran 0.5n 1.835u 0 5n
wrdata steps_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
alterparam range_sel = 0
reset
tran 0.5n 1.835u 0 5n
wrdata steps_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
.endc

.end
