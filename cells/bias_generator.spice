* =============================================================================
* bias_generator.spice   Source bias, summing reference, floors, flags
* =============================================================================

.subckt bias_generator vbn vbn_leg vsum_ref vfl pd ibias_main ibias_dump iref range vdd vddo vss

* -----------------------------------------------------------------------------
* Reference input and core mirrors
* -----------------------------------------------------------------------------

xmn_ref    iref  iref  vss   vss  sg13_lv_nmos w=8u  l=2u  ng=4  ; 50 uA, L 2u for a flat copy
xmn_copy   pgate iref  vss   vss  sg13_lv_nmos w=8u  l=2u  ng=4  ; 1:1, drain near the diode's VGS

* PMOS mirror, 2 um fingers at 5 uA each, L 2u against VDS differences
xmp_diode  pgate pgate vdd   vdd  sg13_lv_pmos w=20u l=2u  ng=10 ; 50 uA, wide for a low VSG
xmp_leg    sref  pgate vdd   vdd  sg13_lv_pmos w=50u l=2u  ng=25 ; 125 uA, 4 units of 8 mA
xmp_tail   tail  pgate vdd   vdd  sg13_lv_pmos w=2u  l=2u  ng=1  ; 5 uA vbn amplifier tail
xmp_cas    vcas  pgate vdd   vdd  sg13_lv_pmos w=4u  l=2u  ng=2  ; 10 uA vsum_ref diode
xmp_hv     nbias pgate vdd   vdd  sg13_lv_pmos w=4u  l=2u  ng=2  ; 10 uA into the vddo domain
xmp_good   good  pgate vdd   vdd  sg13_lv_pmos w=2u  l=2u  ng=1  ; 5 uA bias-good sense

* -----------------------------------------------------------------------------
* Reference leg and range selection
* -----------------------------------------------------------------------------

* Sixteen unit cells with their switches on take the 125 uA at sref. An
* amplifier sets vbn so that sref equals vsum_ref, so the leg sees the same
* drain voltage as the array. The top level ties vbn_leg to vbn, and a
* testbench can open the loop there. vbn sits below vsum_ref on the 2 mA range, which
* rules out a cascoded diode.
xref0  sref sref vdd     vss vbn_leg vss unit_cell
xref1  sref sref vdd     vss vbn_leg vss unit_cell
xref2  sref sref vdd     vss vbn_leg vss unit_cell
xref3  sref sref vdd     vss vbn_leg vss unit_cell
xref4  sref sref range_n vss vbn_leg vss unit_cell
xref5  sref sref range_n vss vbn_leg vss unit_cell
xref6  sref sref range_n vss vbn_leg vss unit_cell
xref7  sref sref range_n vss vbn_leg vss unit_cell
xref8  sref sref range_n vss vbn_leg vss unit_cell
xref9  sref sref range_n vss vbn_leg vss unit_cell
xref10 sref sref range_n vss vbn_leg vss unit_cell
xref11 sref sref range_n vss vbn_leg vss unit_cell
xref12 sref sref range_n vss vbn_leg vss unit_cell
xref13 sref sref range_n vss vbn_leg vss unit_cell
xref14 sref sref range_n vss vbn_leg vss unit_cell
xref15 sref sref range_n vss vbn_leg vss unit_cell

xmp_rng    range_n range vdd vdd  sg13_lv_pmos w=1u  l=0.13u
xmn_rng    range_n range vss vss  sg13_lv_nmos w=0.5u l=0.13u

* vbn amplifier, compensated by the array's gate capacitance on vbn. Its tail
* is kept at 5 uA, because a step of the array starves the leg for a few ns
* through the shared vbn and the amplifier then pushes its whole tail into
* vbn, which vbn sheds only slowly.
xmp_in_ref mirror sref     tail vdd sg13_lv_pmos w=4u l=1u        ; pair, low offset
xmp_in_sum vbn    vsum_ref tail vdd sg13_lv_pmos w=4u l=1u
xmn_load_d mirror mirror   vss  vss sg13_lv_nmos w=2u l=2u
xmn_load   vbn    mirror   vss  vss sg13_lv_nmos w=2u l=2u

* Start-up charge for vbn. The amplifier's 5 uA would take about 40 us to
* charge the array's 0.5 nF of gate, so a follower from sref, which sits
* near vdd while the leg is starved, pulls vbn up until the leg conducts. Its
* gate sees sref through a 100 ns low-pass, so the few-ns starving in a code
* step does not turn it on. In regulation its VGS is below 0.13 V.
xr_slow    sref  sref_slow vss rhigh w=0.5u l=40u                  ; about 120 kohm
xc_slow    sref_slow vss cap_cmim w=26u l=26u                      ; about 1 pF
xmn_kick   vdd   sref_slow vbn vss sg13_lv_nmos w=2u l=0.5u

xc_vbn     vbn   vss   cap_cmim w=30u l=30u                      ; holds vbn against switching kick
xw_vbn     vbn   vss   cparasitic c=50f
xw_sref    sref  vss   cparasitic c=30f

* -----------------------------------------------------------------------------
* Summing-node reference
* -----------------------------------------------------------------------------

* vsum_ref is the overdrive difference of a narrow diode and a wide follower,
* so it follows mobility and the sources' VDSAT rather than the threshold.
xmn_vcas   vcas  vcas  vss      vss sg13_lv_nmos w=1u  l=3.4u        ; 10 uA, large overdrive
xmn_follow vdd   vcas  vsum_ref vss sg13_lv_nmos w=20u l=0.5u ng=4  ; 25 uA, small overdrive
xmn_sink   vsum_ref iref vss    vss sg13_lv_nmos w=2u  l=2u         ; 25 uA follower load
xw_ref     vsum_ref vss cparasitic c=30f

* -----------------------------------------------------------------------------
* Output-supply bias
* -----------------------------------------------------------------------------

xmh_diode  nbias nbias vss   vss  sg13_hv_nmos w=10u l=2u ng=2     ; 10 uA, wide to leave the PMOS in saturation
xmh_main   ibias_main nbias vss vss sg13_hv_nmos w=10u l=2u ng=2       ; 10 uA to the sum amplifier
xmh_dump   ibias_dump nbias vss vss sg13_hv_nmos w=10u l=2u ng=2       ; 10 uA to the dump amplifier
xmh_floor  pfloor nbias vss  vss  sg13_hv_nmos w=5u  l=2u         ; 5 uA for the floor mirror

xmhp_diode pfloor pfloor vddo vddo sg13_hv_pmos w=10u l=2u ng=10  ; 5 uA
xmhp_floor vfl   pfloor vddo vddo sg13_hv_pmos w=1u  l=2u         ; 0.5 uA down the floor stack

* -----------------------------------------------------------------------------
* Bias-good flag and power-down line
* -----------------------------------------------------------------------------

xmn_good   good   vdd    vss vss sg13_lv_nmos w=0.5u l=40u        ; about 1 uA, loses to 5 uA
xmp_inv1   good_n good   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_inv1   good_n good   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_inv2   bias_good good_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_inv2   bias_good good_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* pd stays high while vdd is absent, because only its pull-down needs bias.
xmhp_pd    pd     vss    vddo vddo sg13_hv_pmos w=0.5u l=20u      ; weak pull-up, a few uA
xmh_pd     pd     bias_good vss vss sg13_hv_nmos w=2u l=0.45u

.ends bias_generator
