unit cell switching transient, 8 mA range
* =============================================================================
* unit_cell.sp   Unit cell steering transient on the 8 mA range
* =============================================================================

.include ../cells/unit_cell.spice

.param vsum = 0.40
.param iunit = 31.37u
.param skew = 50p

* supply and held nodes
vdd    vdd    0   {vdd}
vsum   sum    0   {vsum}
vdmp   dmp    0   {vsum}

* reference copy for vbn
* Four cells with switches on are held at 0.375 V by a bounded loop on vbn, as the
* bias generator's reference leg is. The tanh limit keeps the loop out of a false
* operating point with vbn far above the supply, and 1 nF on sumref makes it the
* dominant pole. A loop gain above about 100 oscillates at the slow corner with
* nothing switching, so the reference leg sits about 4 mV below 0.375 V.
iref    0       sumref  {4*iunit}
cref    sumref  0       1n
vdmpref dmpref  0       0.375
xref0   sumref dmpref vdd 0 vbn 0 unit_cell
xref1   sumref dmpref vdd 0 vbn 0 unit_cell
xref2   sumref dmpref vdd 0 vbn 0 unit_cell
xref3   sumref dmpref vdd 0 vbn 0 unit_cell
bvbn    vbn     0       v = 0.25 + 0.5*(1 + tanh(200*(v(sumref) - 0.375)))
.nodeset v(sumref)=0.375 v(vbn)=0.45

* switch drive, to sum at 2 ns and back to dmp at 7 ns
* On each change the rising gate leads the falling one by 50 ps of a 100 ps edge,
* so the pair crosses at 0.75 vdd and one switch always conducts.
vsw     sw_drive  0  pwl(0 0     {2n} 0           {2n+100p} {vdd}
+                        {7n+skew} {vdd} {7n+skew+100p} 0)
vswb    swb_drive 0  pwl(0 {vdd} {2n+skew} {vdd}  {2n+skew+100p} 0
+                        {7n} 0      {7n+100p} {vdd})
xrsw    sw_drive  sw  0 rppd w=1u l=2u
xrswb   swb_drive swb 0 rppd w=1u l=2u

* device under test
xdut    sum dmp sw swb vbn 0 unit_cell

.options method=gear reltol=1e-4
.control
* The operating-point figure is printed before tran replaces the current plot, and
* reading a device parameter needs the schematic (signoff sim --schematic).
op
let source_vdsat_v = @n.xdut.xsource.nsg13_lv_nmos[vdss]
echo "source_vdsat_v = $&source_vdsat_v"

tran 5p 12n
meas tran sum_on_v avg v(sum) from=6n to=7n
meas tran common_on_v avg v(xdut.common) from=6n to=7n
meas tran common_min_v min v(xdut.common) from=1n to=12n
let switch_vds_mv = 1000*(sum_on_v - common_on_v)
echo "switch_vds_mv = $&switch_vds_mv"
echo "common_min_v = $&common_min_v"
.endc
.end
