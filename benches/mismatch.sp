mismatch
* =============================================================================
* mismatch.sp   Segment currents of one mismatch sample
* =============================================================================

.param range_sel = 1

* reltol is tightened because segment currents are read as differences of
* sweep points. The KLU solver is not used: with it, most samples found no
* operating point on the present cells.
.options reltol=1e-6

.include laser.inc

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------

vdd_supply  vdd   0 {vdd}
vddo_supply vddo  0 {vddo}
vidump      vddo  idump 0
iref_source vdd   iref 50u
vrange      range 0 {range_sel * vdd}

* -----------------------------------------------------------------------------
* Analog blocks, loops closed
* -----------------------------------------------------------------------------

xbias     vbn vbn vsum_ref vfl pd ibias_main ibias_dump clear_n iref range vdd vdd vddo 0
+ bias_generator
xota_main gate_main vsum_ref sum ibias_main vddo 0 boost_ota
xota_dump gate_dump vsum_ref dmp ibias_dump vddo 0 boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn 0 0 0 vdd vddo 0
+ output_cascode
xarray sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ 0 unit_array

* -----------------------------------------------------------------------------
* Static switch lines, one step a point
* -----------------------------------------------------------------------------

* Step 0 turns every segment on, step k + 1 moves segment k to the dump side
* and step 20 turns every segment off. The steps are points of one DC sweep
* because each point then starts from the last solution, which is several
* times faster than a separate operating point each.
vstep step 0 0
bsw0   sw0   0 v = {vdd} * (abs(v(step) -  1) > 0.5) * (v(step) < 19.5)
bsw1   sw1   0 v = {vdd} * (abs(v(step) -  2) > 0.5) * (v(step) < 19.5)
bsw2   sw2   0 v = {vdd} * (abs(v(step) -  3) > 0.5) * (v(step) < 19.5)
bsw3   sw3   0 v = {vdd} * (abs(v(step) -  4) > 0.5) * (v(step) < 19.5)
bsw4   sw4   0 v = {vdd} * (abs(v(step) -  5) > 0.5) * (v(step) < 19.5)
bsw5   sw5   0 v = {vdd} * (abs(v(step) -  6) > 0.5) * (v(step) < 19.5)
bsw6   sw6   0 v = {vdd} * (abs(v(step) -  7) > 0.5) * (v(step) < 19.5)
bsw7   sw7   0 v = {vdd} * (abs(v(step) -  8) > 0.5) * (v(step) < 19.5)
bsw8   sw8   0 v = {vdd} * (abs(v(step) -  9) > 0.5) * (v(step) < 19.5)
bsw9   sw9   0 v = {vdd} * (abs(v(step) - 10) > 0.5) * (v(step) < 19.5)
bsw10  sw10  0 v = {vdd} * (abs(v(step) - 11) > 0.5) * (v(step) < 19.5)
bsw11  sw11  0 v = {vdd} * (abs(v(step) - 12) > 0.5) * (v(step) < 19.5)
bsw12  sw12  0 v = {vdd} * (abs(v(step) - 13) > 0.5) * (v(step) < 19.5)
bsw13  sw13  0 v = {vdd} * (abs(v(step) - 14) > 0.5) * (v(step) < 19.5)
bsw14  sw14  0 v = {vdd} * (abs(v(step) - 15) > 0.5) * (v(step) < 19.5)
bsw15  sw15  0 v = {vdd} * (abs(v(step) - 16) > 0.5) * (v(step) < 19.5)
bsw16  sw16  0 v = {vdd} * (abs(v(step) - 17) > 0.5) * (v(step) < 19.5)
bsw17  sw17  0 v = {vdd} * (abs(v(step) - 18) > 0.5) * (v(step) < 19.5)
bsw18  sw18  0 v = {vdd} * (abs(v(step) - 19) > 0.5) * (v(step) < 19.5)
bswb0  swb0  0 v = {vdd} - v(sw0)
bswb1  swb1  0 v = {vdd} - v(sw1)
bswb2  swb2  0 v = {vdd} - v(sw2)
bswb3  swb3  0 v = {vdd} - v(sw3)
bswb4  swb4  0 v = {vdd} - v(sw4)
bswb5  swb5  0 v = {vdd} - v(sw5)
bswb6  swb6  0 v = {vdd} - v(sw6)
bswb7  swb7  0 v = {vdd} - v(sw7)
bswb8  swb8  0 v = {vdd} - v(sw8)
bswb9  swb9  0 v = {vdd} - v(sw9)
bswb10 swb10 0 v = {vdd} - v(sw10)
bswb11 swb11 0 v = {vdd} - v(sw11)
bswb12 swb12 0 v = {vdd} - v(sw12)
bswb13 swb13 0 v = {vdd} - v(sw13)
bswb14 swb14 0 v = {vdd} - v(sw14)
bswb15 swb15 0 v = {vdd} - v(sw15)
bswb16 swb16 0 v = {vdd} - v(sw16)
bswb17 swb17 0 v = {vdd} - v(sw17)
bswb18 swb18 0 v = {vdd} - v(sw18)

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.include nodeset_static.inc

.control
save i(vmeas)
dc vstep 0 20 1
wrdata mismatch_8ma.txt i(vmeas)

* the range flag and the laser replica are altered, not re-parsed, to save the reset
alter vrange dc=0
alter irep_source dc=2m
dc vstep 0 20 1
wrdata mismatch_2ma.txt i(vmeas)
.endc

.end
