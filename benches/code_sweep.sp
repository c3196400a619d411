code_sweep
* =============================================================================
* code_sweep.sp   Operating points over the codes of both ranges
* =============================================================================

.param range_sel = 1
.param code      = 0
.param ac_main   = 0
.param ac_dump   = 0
.param ac_bias   = 0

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

.control
echo "# range code iout sum dmp vsum_ref sref vds_on i_on vds_lo1 i_lo1 vds_lo2 i_lo2" > code_sweep.txt
foreach range 1 0
  alterparam range_sel = $range
  foreach value 0 1 2 3 4 8 16 32 64 127 128 129 192 240 254 255
    alterparam code = $value
    reset
    op
    echo "$range $value $&i(vmeas) $&v(sum) $&v(dmp) $&v(vsum_ref) $&v(xbias.sref) $&v(xrep_on.common) $&i(erep_on) $&v(xrep_lo1.common) $&i(vrep_lo1) $&v(xrep_lo2.common) $&i(vrep_lo2)" >> code_sweep.txt
  end
end
.endc

.end
