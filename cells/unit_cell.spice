* =============================================================================
* unit_cell.spice   Unit current source and switch pair
* =============================================================================
* Sizes are sample 61 of tools/size_unit_cell.py (tools/size_unit_cell_samples.csv).

.subckt unit_cell sum dmp sw swb vbn vss

* current source
* L 6.46u holds the copy error within 1 % for sum at 0.35 V to 0.40 V (2 mA range)
* W/L 5.8 keeps VDSAT at 0.19 V on the 8 mA range, WL 240 um2 gives sigma 0.42 % at 2 mA
xsource      common vbn vss    vss sg13_lv_nmos w=37.19u l=6.46u ng=8

* switch pair, tied sizes
* W/L 9.6 gives 32 mV on at the slow corner, ng 2 puts a shared drain on sum for 2.4 fF off
xswitch_sum  sum    sw  common vss sg13_lv_nmos w=3.56u  l=0.37u ng=2
xswitch_dump dmp    swb common vss sg13_lv_nmos w=3.56u  l=0.37u ng=2

.ends unit_cell
