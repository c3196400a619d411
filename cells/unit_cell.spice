* =============================================================================
* unit_cell.spice   Unit current source and switch pair
* =============================================================================
* Sizes are sample 63 of tools/size_unit_cell.py (tools/size_unit_cell_samples.csv).

.subckt unit_cell sum dmp sw swb vbn vss

* current source
* L 3.42u holds the copy error within 0.5 % at 3 sigma of the amplifiers' offsets
* W/L 5.0 keeps VDSAT at 0.20 V on the 8 mA range, WL 58.7 um2 gives sigma 0.81 % at 2 mA
xsource      common vbn vss    vss sg13_lv_nmos w=17.17u l=3.42u ng=4

* switch pair, tied sizes
* W/L 14 gives 38 mV on at the slow corner with sum at 0.42 V
xswitch_sum  sum    sw  common vss sg13_lv_nmos w=3.37u  l=0.24u ng=2
xswitch_dump dmp    swb common vss sg13_lv_nmos w=3.37u  l=0.24u ng=2

.ends unit_cell
