code_sweep
* =============================================================================
* code_sweep.sp   Operating points over the codes of both ranges
* =============================================================================

.param range_sel = 1
.param code      = 0
.param ac_main   = 0
.param ac_dump   = 0
.param ac_bias   = 0
.param ac_bias_i = 0

.include laser.inc
.include static_dac.inc

* -----------------------------------------------------------------------------
* Replica sources for the saturation edge
* -----------------------------------------------------------------------------

* The saturation voltage of a source is taken from the triode slope of a bench
* replica at the array's vbn, since a normal run cannot read the device's
* own vdss. Two replicas sit with their drains at 10 mV and 20 mV, and a
* parabola through both gives the slope g0 at zero VDS. A third copies sum
* through an ideal buffer and carries exactly a unit's current at the on
* source's VDS, so VDSAT = 2 I / g0, the square-law overdrive. These cells
* load neither sum nor vbn at DC.
vrep_drive rep_drive 0 {vdd}
erep_on    rep_on    0 sum 0 1
vrep_lo1   rep_lo1   0 10m
vrep_lo2   rep_lo2   0 20m
xrep_on    rep_on  rep_on  rep_drive 0 vbn 0 unit_cell
xrep_lo1   rep_lo1 rep_lo1 rep_drive 0 vbn 0 unit_cell
xrep_lo2   rep_lo2 rep_lo2 rep_drive 0 vbn 0 unit_cell

.include nodeset_static.inc

* A point of the sweep starts from the one before. With ngspice's default
* limit of 50 Newton iterations a point (itl2), and with 200, points where one
* side's amplifier leaves its idle level fell back to gmin stepping, source
* stepping and the transient operating point, at minutes each. With 1000 and
* the sweep from code 255 down, no point fell back at the three corners.
* KLU, as in fixture.inc: the sweep of the planted dump-cascode fault at the
* slow corner, whose points need gmin stepping, took 711 s with it and 898 s
* with the default solver (failure note 71).
.options itl2=1000 klu

.control

echo "# range code iout sum dmp vsum_ref" > code_sweep.txt
echo "# range code vsum_ref sref vds_on i_on vds_lo1 i_lo1 vds_lo2 i_lo2" > code_sweep_bias.txt
foreach range 1 0
  * each range starts from its own start values at code 255
  alterparam range_sel = $range
  alterparam code = 255
  reset

  * one code a step down; from code 0 up, points fell back at the typical
  * corner even with itl2 = 1000
  dc vcode 255 0 -1
  let code    = v(code_level)
  let iout    = i(vmeas)
  let summed  = v(sum)
  let dump    = v(dmp)
  let refv    = v(vsum_ref)
  let sref    = v(xbias.sref)
  let vds_on  = v(xrep_on.common)
  let i_on    = i(erep_on)
  let vds_lo1 = v(xrep_lo1.common)
  let i_lo1   = i(vrep_lo1)
  let vds_lo2 = v(xrep_lo2.common)
  let i_lo2   = i(vrep_lo2)
  let index = 0
  while index < length(code)
    let point = code[index]
    let a = iout[index]
    let b = summed[index]
    let c = dump[index]
    let d = refv[index]
    let e = sref[index]
    let f = vds_on[index]
    let g = i_on[index]
    let h = vds_lo1[index]
    let j = i_lo1[index]
    let k = vds_lo2[index]
    let l = i_lo2[index]
    echo "$range $&point $&a $&b $&c $&d" >> code_sweep.txt
    echo "$range $&point $&d $&e $&f $&g $&h $&j $&k $&l" >> code_sweep_bias.txt
    let index = index + 1
  end
end
.endc

.end
