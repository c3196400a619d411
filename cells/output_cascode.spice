* =============================================================================
* output_cascode.spice   Output and dump cascodes with floors
* =============================================================================

.subckt output_cascode iout idump sum dmp gate_main gate_dump vfl pd vbn vddo vss

* -----------------------------------------------------------------------------
* Cascodes
* -----------------------------------------------------------------------------

xmh_out   iout  gate_main sum vss sg13_hv_nmos w=200u l=0.45u ng=20 ; VDSAT 0.28 V at 8 mA
xmh_dump  idump gate_dump dmp vss sg13_hv_nmos w=200u l=0.45u ng=20 ; same device, same sum and dmp

* -----------------------------------------------------------------------------
* Gate floors
* -----------------------------------------------------------------------------

* The followers only conduct once an amplifier pulls its gate below about the
* 4 uA gate voltage, so the loop regulates from the first LSB of the 2 mA range.
xmh_floor_main vddo vfl gate_main vss sg13_hv_nmos w=20u l=0.45u ng=2 ; 40 x replica, 20 uA at the floor
xmh_floor_dump vddo vfl gate_dump vss sg13_hv_nmos w=20u l=0.45u ng=2

* -----------------------------------------------------------------------------
* Keep-alive sinks
* -----------------------------------------------------------------------------

* A sixteenth of a unit source on each side keeps both loops regulating when
* no cell is steered there, so sum and dmp never float up and the first LSB
* does not wait for the amplifier to slew off its floor. It adds 1/16 LSB at
* code 0, which the line through codes 0 and 255 removes.
xmn_alive_sum sum vbn vss vss sg13_lv_nmos w=1.02u l=3.26u        ; unit source width / 16
xmn_alive_dmp dmp vbn vss vss sg13_lv_nmos w=1.02u l=3.26u

* -----------------------------------------------------------------------------
* Release clamps
* -----------------------------------------------------------------------------

* When most cells leave a side, its cascode keeps conducting for a moment and
* charges the node towards 1.1 V, and the few cells left would need tens of ns
* to pull it back. A PMOS with its gate on vss sinks a few hundred uA above
* 0.8 V and about 0.6 uA at vsum_ref, a code-independent offset.
xmp_release_sum vss vss sum sum sg13_lv_pmos w=2u l=0.13u
xmp_release_dmp vss vss dmp dmp sg13_lv_pmos w=2u l=0.13u

* -----------------------------------------------------------------------------
* Power-up pull-downs
* -----------------------------------------------------------------------------

xmh_pd_main gate_main pd vss vss sg13_hv_nmos w=2u l=0.45u       ; beats the amplifier's 60 uA
xmh_pd_dump gate_dump pd vss vss sg13_hv_nmos w=2u l=0.45u
xmh_pd_vfl  vfl       pd vss vss sg13_hv_nmos w=1u l=0.45u

* Wire loads
xw_sum   sum       vss cparasitic c=150f
xw_dmp   dmp       vss cparasitic c=150f
xw_gm    gate_main vss cparasitic c=20f
xw_gd    gate_dump vss cparasitic c=20f
xw_iout  iout      vss cparasitic c=100f

.ends output_cascode
