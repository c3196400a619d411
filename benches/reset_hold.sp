reset_hold
* =============================================================================
* reset_hold.sp   Reset with the clock held high, every driver on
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

* code 255 from 5 ns
vcode0 code_src0 0 pwl(0 0 5n 0 5.1n {vdd})
vcode1 code_src1 0 pwl(0 0 5n 0 5.1n {vdd})
vcode2 code_src2 0 pwl(0 0 5n 0 5.1n {vdd})
vcode3 code_src3 0 pwl(0 0 5n 0 5.1n {vdd})
vcode4 code_src4 0 pwl(0 0 5n 0 5.1n {vdd})
vcode5 code_src5 0 pwl(0 0 5n 0 5.1n {vdd})
vcode6 code_src6 0 pwl(0 0 5n 0 5.1n {vdd})
vcode7 code_src7 0 pwl(0 0 5n 0 5.1n {vdd})

* Code 255 is loaded at 20 ns, the first rising edge after clear_n rises,
* and switched on at 25 ns. A switch to vdd then holds clk high from 30 ns, and
* a switch to vss asserts rst_n at 40 ns, so only the reset can clear the
* drivers. The operating point has reset asserted and code 0 in the array,
* as in the other testbenches. Presetting the drivers on by .ic against the
* asserted reset gave an operating point that failed every fallback.
vclk_stop  clk_stop  0 pwl(0 0 30n 0 30.1n 1)
sclk_stop  clk       vdd clk_stop  0 control_switch
vrst_fall  rst_fall  0 pwl(0 0 40n 0 40.1n 1)
srst_fall  rst_n     0   rst_fall  0 control_switch
.model control_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.control
save i(vmeas)
tran 1n 250n
wrdata reset_hold.txt i(vmeas)
.endc

.end
