compliance
* =============================================================================
* compliance.sp   Full-scale change over the output range, 8 mA
* =============================================================================

.param range_sel     = 1
.param reset_release = 5n
.param clock_start   = 10n
.param clock_period  = 10n
.param clock_pulses  = 5
.param clock_high    = 0
.param vdd_on        = 0
.param vddo_on       = 0

.include fixture.inc
.include ../cells/bias_dac.spice
.include ../build/decoder/decoder.spice

.include nodeset_dac.inc

* Pin held at 3.0 V, then at 0.8 V, each for 2 us so vbn settles
vpin   pin 0 pwl(0 3.0 2u 3.0 2.02u 0.8)
vmeas  pin iout 0

* code 255 from 15 ns
vcode0 code_src0 0 pwl(0 0 15n 0 15.1n {vdd})
vcode1 code_src1 0 pwl(0 0 15n 0 15.1n {vdd})
vcode2 code_src2 0 pwl(0 0 15n 0 15.1n {vdd})
vcode3 code_src3 0 pwl(0 0 15n 0 15.1n {vdd})
vcode4 code_src4 0 pwl(0 0 15n 0 15.1n {vdd})
vcode5 code_src5 0 pwl(0 0 15n 0 15.1n {vdd})
vcode6 code_src6 0 pwl(0 0 15n 0 15.1n {vdd})
vcode7 code_src7 0 pwl(0 0 15n 0 15.1n {vdd})

.control
save i(vmeas) v(xdac.sum) v(xdac.vsum_ref) @n.xdac.xcascode.xmh_out.nsg13_hv_nmos[vds] @n.xdac.xcascode.xmh_out.nsg13_hv_nmos[vdss]
tran 10n 4u
wrdata compliance.txt i(vmeas)

* headroom of the output cascode at 0.8 V
meas tran cascode_vds  avg @n.xdac.xcascode.xmh_out.nsg13_hv_nmos[vds]  from=3.8u to=4u
meas tran cascode_vdss avg @n.xdac.xcascode.xmh_out.nsg13_hv_nmos[vdss] from=3.8u to=4u
meas tran vsum_ref_avg avg v(xdac.vsum_ref) from=3.8u to=4u
let margin = cascode_vds - cascode_vdss
echo "cascode_margin_v = $&margin"
echo "vsum_ref_v = $&vsum_ref_avg"
.endc

.end
