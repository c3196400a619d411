array copy
* =============================================================================
* array_copy.sp   Full-scale copy of the unit array against its reference
* =============================================================================

.param vsum  = 0.375
.param iunit = 31.37u

* reference leg for vbn
* Four copies of the unit source and its on switch at the sizes of
* cells/unit_cell.spice, held at vsum by a bounded loop on vbn, as the bias
* generator's leg is on the 8 mA range. The tanh limit keeps the loop out of
* a false operating point beyond the supply.
vdd     vdd     0   {vdd}
iref    0       sumref  {4 * iunit}
xsource0 common0 vbn 0 0 sg13_lv_nmos w=16.26u l=3.26u ng=1
xsource1 common1 vbn 0 0 sg13_lv_nmos w=16.26u l=3.26u ng=1
xsource2 common2 vbn 0 0 sg13_lv_nmos w=16.26u l=3.26u ng=1
xsource3 common3 vbn 0 0 sg13_lv_nmos w=16.26u l=3.26u ng=1
xswitch0 sumref vdd common0 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
xswitch1 sumref vdd common1 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
xswitch2 sumref vdd common2 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
xswitch3 sumref vdd common3 0 sg13_lv_nmos w=2.45u l=0.26u ng=1
bvbn    vbn     0   v = 0.2 + 0.6 * (1 + tanh(2000 * (v(sumref) - {vsum})))
.nodeset v(sumref)={vsum} v(vbn)=0.45

* array with every segment on sum
vsum    sum     0   {vsum}
vdmp    dmp     0   {vsum}
vsw     swon    0   {vdd}
xarray sum dmp vbn
+ swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon swon
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 unit_array

.control
op
let copy_error_pct = 100 * (-i(vsum) / (255 * 31.37u) - 1)
let array_error_pct = abs(copy_error_pct)
echo "array_copy_error_pct = $&array_error_pct"
echo "array_vbn_v = $&v(vbn)"
.endc

.end
