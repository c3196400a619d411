* =============================================================================
* output_cascode.spice   Output and dump cascodes with floors
* =============================================================================

.subckt output_cascode iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn
+ up down clk vdd vddo vss

* -----------------------------------------------------------------------------
* Cascodes
* -----------------------------------------------------------------------------

xmh_out   iout  gate_main sum vss sg13_hv_nmos w=200u l=0.45u ng=20 ; VDSAT 0.28 V at 8 mA
xmh_dump  idump gate_dump dmp vss sg13_hv_nmos w=200u l=0.45u ng=20 ; same device, same sum and dmp

* -----------------------------------------------------------------------------
* Gate floors
* -----------------------------------------------------------------------------

* The 0.5 uA on vfl runs through a follower replica and a cascode replica
* whose source sits on vsum_ref, so vfl tracks the idle gate voltage of the
* 2 mA range plus one follower VGS. A follower then sources about 0.4 uA at
* the idle gate and 1.5 uA some 50 mV below it, which stops an amplifier
* that drives its gate down without taking the loop's gain at any code.
xmh_floor_rep  vfl       vfl       floor_mid vss sg13_hv_nmos w=40u  l=0.45u ng=4  ; follower replica
xmh_cas_rep    floor_mid floor_mid vsum_ref  vss sg13_hv_nmos w=20u  l=0.45u ng=2  ; 10 x idle density
xmh_floor_main vddo      vfl       gate_main vss sg13_hv_nmos w=0.5u l=0.45u       ; 1/80 of the replica
xmh_floor_dump vddo      vfl       gate_dump vss sg13_hv_nmos w=0.5u l=0.45u
xw_vfl         vfl       vss       cparasitic c=20f

* -----------------------------------------------------------------------------
* Keep-alive sinks
* -----------------------------------------------------------------------------

* A sixteenth of a unit source on each side keeps both loops regulating when
* no cell is steered there. It adds 1/16 LSB at code 0, which the line
* through codes 0 and 255 removes.
xmn_alive_sum sum vbn vss vss sg13_lv_nmos w=1.02u l=3.26u        ; unit source width / 16
xmn_alive_dmp dmp vbn vss vss sg13_lv_nmos w=1.02u l=3.26u

* -----------------------------------------------------------------------------
* Release sinks
* -----------------------------------------------------------------------------

* The side that loses cells is lifted by its cascode for a moment, and the
* few cells left would need tens of ns to pull it back. For the 5 ns after
* the drivers switch (clk low while up or down is held) an hv diode pulls the
* node down to about one hv threshold. At rest the enable is low, so nothing
* but the cascode and the array conducts from sum or dmp.

* enables, clk low and the step's direction held
xmp_clk_n      clk_n         clk           vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_clk_n      clk_n         clk           vss      vss sg13_lv_nmos w=0.3u l=0.13u

xmp_sum_down   release_sum_n down          vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_sum_clk    release_sum_n clk_n         vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_sum_down   release_sum_n down          nand_sum vss sg13_lv_nmos w=0.6u l=0.13u
xmn_sum_clk    nand_sum      clk_n         vss      vss sg13_lv_nmos w=0.6u l=0.13u
xmp_sum_en     release_sum   release_sum_n vdd      vdd sg13_lv_pmos w=1u   l=0.13u
xmn_sum_en     release_sum   release_sum_n vss      vss sg13_lv_nmos w=0.5u l=0.13u

xmp_dmp_up     release_dmp_n up            vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_dmp_clk    release_dmp_n clk_n         vdd      vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_dmp_up     release_dmp_n up            nand_dmp vss sg13_lv_nmos w=0.6u l=0.13u
xmn_dmp_clk    nand_dmp      clk_n         vss      vss sg13_lv_nmos w=0.6u l=0.13u
xmp_dmp_en     release_dmp   release_dmp_n vdd      vdd sg13_lv_pmos w=1u   l=0.13u
xmn_dmp_en     release_dmp   release_dmp_n vss      vss sg13_lv_nmos w=0.5u l=0.13u

* sinks
xmh_release_sum  sum   sum         sink_sum vss sg13_hv_nmos w=20u l=0.45u ng=2 ; hv threshold, weak at vsum_ref
xmn_switch_sum   sink_sum release_sum vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xmh_release_dmp  dmp   dmp         sink_dmp vss sg13_hv_nmos w=20u l=0.45u ng=2
xmn_switch_dmp   sink_dmp release_dmp vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* -----------------------------------------------------------------------------
* Gate preview
* -----------------------------------------------------------------------------

* The register raises up or down half a clock before the drivers switch the
* code and holds it for half a clock after. For that whole clock a follower
* raises the gate of the side that gains current, so its cascode carries the
* new current as the cells switch and sum or dmp does not collapse. The
* follower only sources current, and its gate vpv sits one follower VGS above
* a cascode replica at full-scale density, so it stops short of the
* full-scale gate voltage of the selected range and never pulls a gate down.
* The losing side's gate is left to its amplifier, which lowers it after the
* switch.

* replica current
xmn_pv_source  pv_leg    vbn       vss      vss  sg13_lv_nmos w=10.16u l=3.26u  ; 5/8 unit, follows the range
xmh_pv_shield  pv_mirror vfl       pv_leg   vss  sg13_hv_nmos w=4u    l=0.45u   ; keeps the source out of triode at 3.0 V
xmq_pv_diode   pv_mirror pv_mirror vddo     vddo sg13_hv_pmos w=4u    l=2u
xmq_pv_out     vpv       pv_mirror vddo     vddo sg13_hv_pmos w=4u    l=2u

* replica stack
xmh_pv_follow  vpv       vpv       pv_gate  vss  sg13_hv_nmos w=100u  l=0.45u ng=10 ; 10 x preview follower, its density near the end of the window
xmh_pv_cas     pv_gate   pv_gate   pv_foot  vss  sg13_hv_nmos w=0.39u l=0.45u   ; cascode / 510
xc_vpv         vpv       vss       cap_cmim w=26u l=26u                   ; holds vpv as the followers turn on

* replica foot held at vsum_ref
* The stack's current returns through its own sink, which a small amplifier
* sets so that pv_foot equals vsum_ref. vsum_ref only sees a gate, so the
* replica stays out of the loop that sets vbn. The loop's zero comes from the
* stack's diodes against the vpv capacitor, and the output capacitor puts the
* crossing near 50 MHz, above that zero.
xmn_ota_bias   ota_bias   vbn        vss      vss sg13_lv_nmos w=2.04u l=3.26u ; unit / 8, follows the range
xmp_ota_diode  ota_bias   ota_bias   vdd      vdd sg13_lv_pmos w=2u    l=1u
xmp_ota_tail   ota_tail   ota_bias   vdd      vdd sg13_lv_pmos w=4u    l=1u ng=2 ; 2 x bias
xmp_ota_foot   ota_mirror pv_foot    ota_tail vdd sg13_lv_pmos w=4u    l=1u
xmp_ota_ref    ota_out    vsum_ref   ota_tail vdd sg13_lv_pmos w=4u    l=1u
xmn_ota_diode  ota_mirror ota_mirror vss      vss sg13_lv_nmos w=2u    l=1u
xmn_ota_load   ota_out    ota_mirror vss      vss sg13_lv_nmos w=2u    l=1u
xmn_pv_return  pv_foot    ota_out    vss      vss sg13_lv_nmos w=10u   l=1u ng=2 ; 5 x diode, as 5/8 unit to 1/8
xc_ota         ota_out    vss        cap_cmim w=23u l=23u

* enables, the step's direction held
xmp_main_inv   preview_main_n up             vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_main_inv   preview_main_n up             vss       vss  sg13_lv_nmos w=0.5u l=0.13u
xmp_dump_inv   preview_dump_n down           vdd       vdd  sg13_lv_pmos w=1u   l=0.13u
xmn_dump_inv   preview_dump_n down           vss       vss  sg13_lv_nmos w=0.5u l=0.13u

* level shifters to vddo
xmh_ls_main_a  shift_main_n   up             vss       vss  sg13_hv_nmos w=4u   l=0.45u ; wins over the pmos at 1.08 V
xmh_ls_main_b  shift_main     preview_main_n vss       vss  sg13_hv_nmos w=4u   l=0.45u
xmq_ls_main_a  shift_main_n   shift_main     vddo      vddo sg13_hv_pmos w=1u   l=0.45u
xmq_ls_main_b  shift_main     shift_main_n   vddo      vddo sg13_hv_pmos w=1u   l=0.45u

xmh_ls_dump_a  shift_dump_n   down           vss       vss  sg13_hv_nmos w=4u   l=0.45u
xmh_ls_dump_b  shift_dump     preview_dump_n vss       vss  sg13_hv_nmos w=4u   l=0.45u
xmq_ls_dump_a  shift_dump_n   shift_dump     vddo      vddo sg13_hv_pmos w=1u   l=0.45u
xmq_ls_dump_b  shift_dump     shift_dump_n   vddo      vddo sg13_hv_pmos w=1u   l=0.45u

* followers
* The pass switch cuts the follower off the gate at the end of the window.
* Without it the follower goes on charging the gate from the charge left on
* lift_main, and the gate drifts some 20 mV above its level after the window.
xmq_pv_main    lift_main      shift_main_n   vddo      vddo sg13_hv_pmos w=10u  l=0.45u ; supply switch
xmh_pv_main    lift_main      vpv            pass_main vss  sg13_hv_nmos w=10u  l=0.45u ng=1 ; slow enough to stop at vpv
xmh_pass_main  pass_main      shift_main     gate_main vss  sg13_hv_nmos w=2u   l=0.45u ; small, little charge at turn-off
xmq_pv_dump    lift_dump      shift_dump_n   vddo      vddo sg13_hv_pmos w=10u  l=0.45u
xmh_pv_dump    lift_dump      vpv            pass_dump vss  sg13_hv_nmos w=10u  l=0.45u ng=1
xmh_pass_dump  pass_dump      shift_dump     gate_dump vss  sg13_hv_nmos w=2u   l=0.45u

* -----------------------------------------------------------------------------
* Amplifier compensation
* -----------------------------------------------------------------------------

* The zero of Cc and Rz sits near the pole of an idle cascode at sum, which
* holds the phase margin at code 0 without more keep-alive current. While a
* follower lifts the gate, a switch grounds the middle node so that Cc takes
* the step's charge from the follower. Left to Rz, that charge would be drawn
* off the gate for some 30 ns after the window, and sum would sag below
* vsum_ref by 30 mV at the slow corner.
xc_comp_main   gate_main comp_main  cap_cmim w=10u l=10u
xr_comp_main   comp_main vss        vss      rhigh w=0.5u l=20u              ; about 55 kohm
xmh_hold_main  comp_main shift_main vss      vss   sg13_hv_nmos w=1u l=0.45u ; small, little charge at turn-off
xc_comp_dump   gate_dump comp_dump  cap_cmim w=10u l=10u
xr_comp_dump   comp_dump vss        vss      rhigh w=0.5u l=20u
xmh_hold_dump  comp_dump shift_dump vss      vss   sg13_hv_nmos w=1u l=0.45u

* -----------------------------------------------------------------------------
* Power-up pull-downs
* -----------------------------------------------------------------------------

xmh_pd_main gate_main pd vss vss sg13_hv_nmos w=2u l=0.45u       ; beats the amplifier's 60 uA
xmh_pd_dump gate_dump pd vss vss sg13_hv_nmos w=2u l=0.45u
xmh_pd_vfl  vfl       pd vss vss sg13_hv_nmos w=1u l=0.45u
xmh_pd_vpv  vpv       pd vss vss sg13_hv_nmos w=1u l=0.45u

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

xw_sum   sum       vss cparasitic c=150f
xw_dmp   dmp       vss cparasitic c=150f
xw_gm    gate_main vss cparasitic c=20f
xw_gd    gate_dump vss cparasitic c=20f
xw_iout  iout      vss cparasitic c=100f

.ends output_cascode
