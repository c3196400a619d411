startup
* =============================================================================
* startup.sp   Power-up in both supply orders, full scale loaded
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_period  = 500n
.param clock_pulses  = 0
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

* At the slow corner the power-up stopped with a too small timestep in the
* middle of the vdd ramp under the shared 1 Gohm shunt. 100 Mohm on every node
* lets it through; it moves vsum_ref by about 9 mV, alike in the final run and
* the runs judged against it (failure note 43).
.options rshunt=1e8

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

* Full scale after both supplies ramp together from 10 ns, reset released at
* 5 us and the code loaded, held until 9 us so that vbn has settled. Its
* start is the power-up itself, since the operating point of the whole DAC
* with its supplies present fails at the slow corner.
*
* Every run holds its time step to 2 ns. Without it ngspice stopped with a
* too small timestep at the slow corner in the run with both supplies
* together, at 0.96 us where the boost amplifiers wake near the top of the
* ramps, and in the run with vdd first, in the vdd ramp (failure note 72),
* and at the fast corner in the run with vddo first, at the clock edge of
* 8.01 us (failure note 73).
alterparam vdd_on = 10n
alterparam vddo_on = 10n
alterparam reset_release = 5u
alterparam clock_start = 5.01u
reset
tran 10n 9u 0 2n
wrdata startup_final.txt i(vmeas)

* The later supply is up at 5 us in both orders, 3 us after the first one.
* Reset is released 0.5 us later, and the clock runs from then. The register
* stays cleared until the reference loop regulates, so the clock has to run
* through the power-up. The hold ends at a rising edge and the code goes out
* at the next one. A period of 500 ns delays the launch by at most two periods
* and keeps the edges few, since every edge costs as much as a step.
alterparam vdd_on = 1u
alterparam vddo_on = 4u
alterparam reset_release = 5.5u
alterparam clock_start = 5.51u
reset
tran 10n 11u 0 2n
wrdata startup_vdd_first.txt i(vmeas) v(xdac.sum) v(xdac.dmp)

alterparam vdd_on = 4u
alterparam vddo_on = 1u
reset
tran 10n 11u 0 2n
wrdata startup_vddo_first.txt i(vmeas) v(xdac.sum) v(xdac.dmp)
.endc

.end
