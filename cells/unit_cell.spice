* =============================================================================
* unit_cell.spice   Unit current source and switch pair
* =============================================================================
* Sizes are sample 79 of tools/size_unit_cell.py (tools/size_unit_cell_samples.csv).

.subckt unit_cell sum dmp sw swb vbn vss

* current source
* L 3.26u holds the copy error within 0.5 % at 3 sigma of the amplifiers' offsets
* W/L 5.0 keeps VDSAT at 0.20 V on the 8 mA range, WL 53 um2 gives sigma 0.87 % at 2 mA
xsource      common vbn vss    vss sg13_lv_nmos w=16.26u l=3.26u ng=1

* switch pair, tied sizes
* W/L 9.4 gives 47 mV on at the slow corner with sum at 0.42 V
xswitch_sum  sum    sw  common vss sg13_lv_nmos w=2.45u l=0.26u ng=1
xswitch_dump dmp    swb common vss sg13_lv_nmos w=2.45u l=0.26u ng=1

.ends unit_cell
