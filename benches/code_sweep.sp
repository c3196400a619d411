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

.control
echo "# range code iout sum dmp vsum_ref" > code_sweep.txt
foreach range 1 0
  alterparam range_sel = $range
  foreach value 0 1 2 3 4 8 16 32 64 127 128 129 192 240 254 255
    alterparam code = $value
    reset
    op
    echo "$range $value $&i(vmeas) $&v(sum) $&v(dmp) $&v(vsum_ref)" >> code_sweep.txt
  end
end
.endc

.end
