reset_hold
* =============================================================================
* reset_hold.sp   Reset with the clock held high, drivers preset on
* =============================================================================

.param range_sel     = 1
.param reset_release = 1
.param clock_start   = 1
.param clock_period  = 10n
.param clock_pulses  = 0
.param clock_high    = 1
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include laser.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

* code 255 at the inputs
vcode0 code_src0 vdd 0
vcode1 code_src1 vdd 0
vcode2 code_src2 vdd 0
vcode3 code_src3 vdd 0
vcode4 code_src4 vdd 0
vcode5 code_src5 vdd 0
vcode6 code_src6 vdd 0
vcode7 code_src7 vdd 0

* Start values from this testbench's own operating point, since the array
* conducts here and the shared start values hold code 0.
.include nodeset_reset.inc

* Every driver starts with its master and slave set to one, so the
* operating point conducts and only rst_n can clear it.
.ic v(xdac.xdriver0.xcore.master)={vdd} v(xdac.xdriver0.xcore.master_b)=0 v(xdac.xdriver0.xcore.slave)={vdd} v(xdac.xdriver0.xcore.slave_b)=0
.ic v(xdac.xdriver1.xcore.master)={vdd} v(xdac.xdriver1.xcore.master_b)=0 v(xdac.xdriver1.xcore.slave)={vdd} v(xdac.xdriver1.xcore.slave_b)=0
.ic v(xdac.xdriver2.xcore.master)={vdd} v(xdac.xdriver2.xcore.master_b)=0 v(xdac.xdriver2.xcore.slave)={vdd} v(xdac.xdriver2.xcore.slave_b)=0
.ic v(xdac.xdriver3.xcore.master)={vdd} v(xdac.xdriver3.xcore.master_b)=0 v(xdac.xdriver3.xcore.slave)={vdd} v(xdac.xdriver3.xcore.slave_b)=0
.ic v(xdac.xdriver4.xcore.master)={vdd} v(xdac.xdriver4.xcore.master_b)=0 v(xdac.xdriver4.xcore.slave)={vdd} v(xdac.xdriver4.xcore.slave_b)=0
.ic v(xdac.xdriver5.xcore.master)={vdd} v(xdac.xdriver5.xcore.master_b)=0 v(xdac.xdriver5.xcore.slave)={vdd} v(xdac.xdriver5.xcore.slave_b)=0
.ic v(xdac.xdriver6.xcore.master)={vdd} v(xdac.xdriver6.xcore.master_b)=0 v(xdac.xdriver6.xcore.slave)={vdd} v(xdac.xdriver6.xcore.slave_b)=0
.ic v(xdac.xdriver7.xcore.master)={vdd} v(xdac.xdriver7.xcore.master_b)=0 v(xdac.xdriver7.xcore.slave)={vdd} v(xdac.xdriver7.xcore.slave_b)=0
.ic v(xdac.xdriver8.xcore.master)={vdd} v(xdac.xdriver8.xcore.master_b)=0 v(xdac.xdriver8.xcore.slave)={vdd} v(xdac.xdriver8.xcore.slave_b)=0
.ic v(xdac.xdriver9.xcore.master)={vdd} v(xdac.xdriver9.xcore.master_b)=0 v(xdac.xdriver9.xcore.slave)={vdd} v(xdac.xdriver9.xcore.slave_b)=0
.ic v(xdac.xdriver10.xcore.master)={vdd} v(xdac.xdriver10.xcore.master_b)=0 v(xdac.xdriver10.xcore.slave)={vdd} v(xdac.xdriver10.xcore.slave_b)=0
.ic v(xdac.xdriver11.xcore.master)={vdd} v(xdac.xdriver11.xcore.master_b)=0 v(xdac.xdriver11.xcore.slave)={vdd} v(xdac.xdriver11.xcore.slave_b)=0
.ic v(xdac.xdriver12.xcore.master)={vdd} v(xdac.xdriver12.xcore.master_b)=0 v(xdac.xdriver12.xcore.slave)={vdd} v(xdac.xdriver12.xcore.slave_b)=0
.ic v(xdac.xdriver13.xcore.master)={vdd} v(xdac.xdriver13.xcore.master_b)=0 v(xdac.xdriver13.xcore.slave)={vdd} v(xdac.xdriver13.xcore.slave_b)=0
.ic v(xdac.xdriver14.xcore.master)={vdd} v(xdac.xdriver14.xcore.master_b)=0 v(xdac.xdriver14.xcore.slave)={vdd} v(xdac.xdriver14.xcore.slave_b)=0
.ic v(xdac.xdriver15.xcore.master)={vdd} v(xdac.xdriver15.xcore.master_b)=0 v(xdac.xdriver15.xcore.slave)={vdd} v(xdac.xdriver15.xcore.slave_b)=0
.ic v(xdac.xdriver16.xcore.master)={vdd} v(xdac.xdriver16.xcore.master_b)=0 v(xdac.xdriver16.xcore.slave)={vdd} v(xdac.xdriver16.xcore.slave_b)=0
.ic v(xdac.xdriver17.xcore.master)={vdd} v(xdac.xdriver17.xcore.master_b)=0 v(xdac.xdriver17.xcore.slave)={vdd} v(xdac.xdriver17.xcore.slave_b)=0
.ic v(xdac.xdriver18.xcore.master)={vdd} v(xdac.xdriver18.xcore.master_b)=0 v(xdac.xdriver18.xcore.slave)={vdd} v(xdac.xdriver18.xcore.slave_b)=0

.control
save i(vmeas)
tran 1n 200n
wrdata reset_hold.txt i(vmeas)
.endc

.end
