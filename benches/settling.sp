settling
* =============================================================================
* settling.sp   Code 0 to 255 step on each range
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_pulses  = 28
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

* 0, 255, 0, 255 in 80 ns slots from 15 ns, so the drivers switch at
* 105 ns, 185 ns and 265 ns. The clock then stops, and the last code is
* held until vbn has settled, which gives the final value. The first step
* starts from a settled code 0 and is the one judged; the third is printed.
.include ../build/patterns/settling.inc

.control
save i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
tran 0.5n 2.3u 0 5n
wrdata settling_8ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)

alterparam range_sel = 0
reset
tran 0.5n 2.3u 0 5n
wrdata settling_2ma.txt i(vmeas) v(xdac.sum) v(xdac.dmp) v(xdac.vbn)
.endc

.end
