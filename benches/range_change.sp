range_change
* =============================================================================
* range_change.sp   Range change in both directions, code 255 after it
* =============================================================================

.param range_sel    = 1
.param range_after  = {1 - range_sel}
.param change       = 100n
.param write        = {change + 1u}
.param clock_period = 200n
.param clock_pulses = 15

* KLU, as in fixture.inc
.options klu

.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdd_supply  vdd   0 {vdd}
vddo_supply vddo  0 {vddo}
vidump      vddo  idump 0
iref_source vdd   iref 50u

* -----------------------------------------------------------------------------
* Controls
* -----------------------------------------------------------------------------

* range_sel is the range before the change, at the operating point. The
* laser supply is set for the range after it, where code 255 is written, by
* the replica current in the runs below. Code 0 is held from the operating
* point, and code 255 is written 1 us after the change. The clock runs from
* then for clock_pulses cycles of 200 ns, long enough for the hold to end and
* the code to be launched, and then stops. The hold ends at a rising edge and
* the code goes out at the next one, so a 10 ns clock would launch it at most
* 380 ns sooner, but its 300 edges took the run past 30 minutes, since every
* edge costs about as much as a step.
vrange_src  range_src 0 pwl(0 {range_sel * vdd} {change} {range_sel * vdd} {change + 100p} {range_after * vdd})
rrange      range_src range 1k
vreset_src  reset_src 0 pwl(0 0 5n 0 5.1n {vdd})
rreset      reset_src rst_n 100
vclk_src    clk_src 0 pulse(0 {vdd} {write + 5n} 50p 50p 4.95n {clock_period} {clock_pulses})
rclk        clk_src clk 50

vcode code_src 0 pwl(0 0 {write} 0 {write + 100p} {vdd})
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
rcode4 code_src code4 100
rcode5 code_src code5 100
rcode6 code_src code6 100
rcode7 code_src code7 100

* -----------------------------------------------------------------------------
* Device under test
* -----------------------------------------------------------------------------

xdac iout idump iref code0 code1 code2 code3 code4 code5 code6 code7
+ range clk rst_n vdd vddo 0 bias_dac

.include nodeset_dac.inc

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

* The step is held to 2 ns: with 10 ns the 2 mA to 8 mA run stopped at the
* slow corner with a too small timestep at the launch (failure note 72).
.control
save i(vmeas) v(xdac.vbn) v(xdac.clear_n)

* 8 mA to 2 mA
alter irep_source dc = 2m
tran 2n 5.2u 0 2n
wrdata range_down.txt i(vmeas) v(xdac.vbn) v(xdac.clear_n)

* 2 mA to 8 mA
alterparam range_sel = 0
reset
alter irep_source dc = 8m
tran 2n 5.2u 0 2n
wrdata range_up.txt i(vmeas) v(xdac.vbn) v(xdac.clear_n)
.endc

.end
