* =============================================================================
* output_cascode.spice   Output and dump cascodes with floors
* =============================================================================

.subckt output_cascode iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn track rest
+ up down big clk vdd vddo vss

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
* Step windows
* -----------------------------------------------------------------------------

* The register raises up or down at the rising edge that loads a new code and
* the drivers switch it at the falling edge half a clock later. The window of
* a step opens at that falling edge, and it closes at the next rising edge or
* about 7.5 ns after the fall (4 ns to 13 ns over the corners), whichever
* comes first.
* Nothing acts before the switch, because the output must hold the old code
* up to the edge. The timed end also closes the window when the clock stops
* low after a code change.

* clk and a delayed copy of it
xmp_clk_n        clk_n         clk           vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_clk_n        clk_n         clk           vss       vss sg13_lv_nmos w=0.3u l=0.13u
xmp_delay_in     delay_in      clk_n         vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_delay_in     delay_in      clk_n         vss       vss sg13_lv_nmos w=0.3u l=0.13u
xr_delay         delay_in      delay_rc      vss       rhigh w=0.5u l=30u              ; about 80 kohm
xc_delay         delay_rc      vss           cap_cmim  w=8u l=8u                       ; about 95 fF
xmp_delay_fast   delay_rc      clk_n         vdd       vdd sg13_lv_pmos w=0.5u l=0.13u ; full charge within a short clk high
xmp_late_n       clk_late_n    delay_rc      vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_late_n       clk_late_n    delay_rc      vss       vss sg13_lv_nmos w=0.3u l=0.13u
xmp_late         clk_late      clk_late_n    vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_late         clk_late      clk_late_n    vss       vss sg13_lv_nmos w=0.3u l=0.13u

* window of a step up, clk low, clk_late high and up held
xmp_up_dir       window_up_n   up            vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_up_clk       window_up_n   clk_n         vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_up_late      window_up_n   clk_late      vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_up_dir       window_up_n   up            nand_up_a vss sg13_lv_nmos w=0.9u l=0.13u
xmn_up_clk       nand_up_a     clk_n         nand_up_b vss sg13_lv_nmos w=0.9u l=0.13u
xmn_up_late      nand_up_b     clk_late      vss       vss sg13_lv_nmos w=0.9u l=0.13u
xmp_up_out       window_up     window_up_n   vdd       vdd sg13_lv_pmos w=2u   l=0.13u
xmn_up_out       window_up     window_up_n   vss       vss sg13_lv_nmos w=1u   l=0.13u

* window of a step down
xmp_down_dir     window_down_n down          vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_down_clk     window_down_n clk_n         vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_down_late    window_down_n clk_late      vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_down_dir     window_down_n down          nand_dn_a vss sg13_lv_nmos w=0.9u l=0.13u
xmn_down_clk     nand_dn_a     clk_n         nand_dn_b vss sg13_lv_nmos w=0.9u l=0.13u
xmn_down_late    nand_dn_b     clk_late      vss       vss sg13_lv_nmos w=0.9u l=0.13u
xmp_down_out     window_down   window_down_n vdd       vdd sg13_lv_pmos w=2u   l=0.13u
xmn_down_out     window_down   window_down_n vss       vss sg13_lv_nmos w=1u   l=0.13u

* vbn track line, low for the window of a step. clk_n sits next to the output
* in the stack, so the line falls within 0.4 ns of the clock edge, before the
* switch lines move.
xmp_track_clk    track         clk_n         vdd        vdd sg13_lv_pmos w=0.5u l=0.13u
xmp_track_up     track_dir     up            vdd        vdd sg13_lv_pmos w=1u   l=0.13u
xmp_track_down   track         down          track_dir  vdd sg13_lv_pmos w=1u   l=0.13u
xmp_track_late   track         clk_late      vdd        vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_track_clk    track         clk_n         track_a    vss sg13_lv_nmos w=0.9u l=0.13u
xmn_track_up     track_a       up            track_b    vss sg13_lv_nmos w=0.9u l=0.13u
xmn_track_down   track_a       down          track_b    vss sg13_lv_nmos w=0.9u l=0.13u
xmn_track_late   track_b       clk_late      vss        vss sg13_lv_nmos w=0.9u l=0.13u

* vbn rest line, low from the window of a step of 32 LSB or more until about
* 9 ns after that window ends (7 ns to 11 ns from the fast to the slow corner,
* rppd against MIM). That outlasts the 5 ns between two windows at 100 MHz,
* so a run of such steps holds the line low throughout, and it lets the
* array's drains and gate line return after the last step before it rises.
xset_rest        rest_set_n    window_up     window_down big vdd vss sg13g2_o21ai_1
xmp_rest_set     rest_hold     rest_set_n    vdd        vdd sg13_lv_pmos w=2u   l=0.13u  ; fills the capacitor early in the window
xr_rest          rest_hold     vss           vss        rppd w=0.5u l=65u                ; about 35 kohm, little spread with temperature
xc_rest          rest_hold     vss           cap_cmim   w=16u l=16u                      ; about 380 fF
xinv_rest        rest          rest_hold     vdd        vss sg13g2_inv_1

* -----------------------------------------------------------------------------
* Release sinks
* -----------------------------------------------------------------------------

* The side that loses cells is lifted by its cascode until its amplifier has
* pulled the gate down, and the few cells left would need tens of ns to pull
* it back. An lv diode pulls the node towards one lv threshold, close to
* vsum_ref. Its enable is the window of the step stretched by about 5 ns
* (3 ns at the fast corner, 10 ns at the slow one), because the cascode goes
* on feeding the node for most of the window. At rest the enable is low, so nothing but the
* cascode and the array conducts from sum or dmp.

* sum after a step down
xmp_sum_set      hold_sum      window_down_n vdd       vdd sg13_lv_pmos w=1u   l=0.13u
xr_sum_hold      hold_sum      vss           vss       rhigh w=0.5u l=20u              ; about 55 kohm
xc_sum_hold      hold_sum      vss           cap_cmim  w=8u l=8u
xmp_sum_hold     hold_sum_n    hold_sum      vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_sum_hold     hold_sum_n    hold_sum      vss       vss sg13_lv_nmos w=0.3u l=0.13u
xmp_sum_en       release_sum   hold_sum_n    vdd       vdd sg13_lv_pmos w=2u   l=0.13u
xmn_sum_en       release_sum   hold_sum_n    vss       vss sg13_lv_nmos w=1u   l=0.13u
xmn_release_sum  sum           sum           sink_sum  vss sg13_lv_nmos w=4u   l=0.5u  ; 0.2 mA at 0.6 V, 80 uA at 0.4 V
xmn_switch_sum   sink_sum      release_sum   vss       vss sg13_lv_nmos w=20u  l=0.13u ng=4

* dmp after a step up
xmp_dmp_set      hold_dmp      window_up_n   vdd       vdd sg13_lv_pmos w=1u   l=0.13u
xr_dmp_hold      hold_dmp      vss           vss       rhigh w=0.5u l=20u
xc_dmp_hold      hold_dmp      vss           cap_cmim  w=8u l=8u
xmp_dmp_hold     hold_dmp_n    hold_dmp      vdd       vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_dmp_hold     hold_dmp_n    hold_dmp      vss       vss sg13_lv_nmos w=0.3u l=0.13u
xmp_dmp_en       release_dmp   hold_dmp_n    vdd       vdd sg13_lv_pmos w=2u   l=0.13u
xmn_dmp_en       release_dmp   hold_dmp_n    vss       vss sg13_lv_nmos w=1u   l=0.13u
xmn_release_dmp  dmp           dmp           sink_dmp  vss sg13_lv_nmos w=4u   l=0.5u
xmn_switch_dmp   sink_dmp      release_dmp   vss       vss sg13_lv_nmos w=20u  l=0.13u ng=4

* losing side's gate
* While a release sink is enabled, an hv nmos whose gate is the lifted node
* pulls that side's cascode gate down, harder the higher the node has risen.
* Left to the amplifier's folding sinks, the gate took some 30 ns, and code 1
* after 255 read 1 LSB low at the fast corner.
xmh_drop_main    gate_main     sum           drop_main vss sg13_hv_nmos w=10u  l=0.45u ; hv, its drain is the cascode gate
xmn_drop_main    drop_main     release_sum   vss       vss sg13_lv_nmos w=4u   l=0.13u ; drain one VT below sum, lv is safe
xmh_drop_dump    gate_dump     dmp           drop_dump vss sg13_hv_nmos w=10u  l=0.45u
xmn_drop_dump    drop_dump     release_dmp   vss       vss sg13_lv_nmos w=4u   l=0.13u

* -----------------------------------------------------------------------------
* Gate preview
* -----------------------------------------------------------------------------

* For the window of a step a follower raises the gate of the side that gains
* current, so its cascode takes the new current within a few ns of the switch
* and sum or dmp is not left low. The follower only sources current, and its
* gate vpv sits one follower VGS above a cascode replica at about 0.6 times
* the full-scale density, so it stops short of the full-scale gate voltage of
* the selected range and never pulls a gate down. The amplifier takes the
* gate from there to the level of the new code. The losing side's gate is
* pulled down beside the release sinks and then left to its amplifier.

* replica current
xmn_pv_source  pv_leg    vbn       vss      vss  sg13_lv_nmos w=10.16u l=3.26u  ; 5/8 unit, follows the range
xmh_pv_shield  pv_mirror vfl       pv_leg   vss  sg13_hv_nmos w=4u    l=0.45u   ; keeps the source out of triode at 3.0 V
xmq_pv_diode   pv_mirror pv_mirror vddo     vddo sg13_hv_pmos w=4u    l=2u
xmq_pv_out     vpv       pv_mirror vddo     vddo sg13_hv_pmos w=4u    l=2u

* replica stack
xmh_pv_follow  vpv       vpv       pv_gate  vss  sg13_hv_nmos w=100u  l=0.45u ng=10 ; 10 x preview follower, its density near the end of the window
xmh_pv_cas     pv_gate   pv_gate   pv_foot  vss  sg13_hv_nmos w=0.8u  l=0.45u   ; cascode / 250, 0.6 x full-scale density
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

* level shifters to vddo
* The hv nmos sees only vdd on its gate. An 8 um nmos against a 2 um pmos
* stalled half way at ss, -40 C and 1.08 V (shift_main_n at 2.2 V), so the
* preview never started at the slow corner. The pair below still flips at
* 1.08 V with vddo at 3.6 V, hot or cold.
xmh_ls_main_a  shift_main_n   window_up      vss       vss  sg13_hv_nmos w=16u  l=0.45u ; 0.35 ns at the slow corner
xmh_ls_main_b  shift_main     window_up_n    vss       vss  sg13_hv_nmos w=16u  l=0.45u
xmq_ls_main_a  shift_main_n   shift_main     vddo      vddo sg13_hv_pmos w=1u   l=0.45u ; weak, so the nmos wins
xmq_ls_main_b  shift_main     shift_main_n   vddo      vddo sg13_hv_pmos w=1u   l=0.45u

xmh_ls_dump_a  shift_dump_n   window_down    vss       vss  sg13_hv_nmos w=16u  l=0.45u
xmh_ls_dump_b  shift_dump     window_down_n  vss       vss  sg13_hv_nmos w=16u  l=0.45u
xmq_ls_dump_a  shift_dump_n   shift_dump     vddo      vddo sg13_hv_pmos w=1u   l=0.45u
xmq_ls_dump_b  shift_dump     shift_dump_n   vddo      vddo sg13_hv_pmos w=1u   l=0.45u

* switch enables
* The pass and hold switches take their gates from the falling side of the
* level shifter through an inverter, which lifts the gate 0.35 ns sooner at
* the slow corner than the weak pmos of the shifter could.
xmq_on_main    on_main        shift_main_n   vddo      vddo sg13_hv_pmos w=4u   l=0.45u ; loads the shifter less than the 8 um pass gate
xmh_on_main    on_main        shift_main_n   vss       vss  sg13_hv_nmos w=2u   l=0.45u ; closing is not urgent
xmq_on_dump    on_dump        shift_dump_n   vddo      vddo sg13_hv_pmos w=4u   l=0.45u
xmh_on_dump    on_dump        shift_dump_n   vss       vss  sg13_hv_nmos w=2u   l=0.45u

* followers
* The pass switch cuts the follower off the gate at the end of the window.
* Without it the follower goes on charging the gate from the charge left on
* lift_main, and the gate drifts some 20 mV above its level after the window.
xmq_pv_main    lift_main      shift_main_n   vddo      vddo sg13_hv_pmos w=10u  l=0.45u ; supply switch
xmh_pv_main    lift_main      vpv            pass_main vss  sg13_hv_nmos w=10u  l=0.45u ng=1 ; slow enough to stop at vpv
xmh_pass_main  pass_main      on_main        gate_main vss  sg13_hv_nmos w=8u   l=0.45u ; 2 um held the gate to 0.26 V/ns
xmq_pv_dump    lift_dump      shift_dump_n   vddo      vddo sg13_hv_pmos w=10u  l=0.45u
xmh_pv_dump    lift_dump      vpv            pass_dump vss  sg13_hv_nmos w=10u  l=0.45u ng=1
xmh_pass_dump  pass_dump      on_dump        gate_dump vss  sg13_hv_nmos w=8u   l=0.45u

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
xmh_hold_main  comp_main on_main    vss      vss   sg13_hv_nmos w=1u l=0.45u ; small, little charge at turn-off
xc_comp_dump   gate_dump comp_dump  cap_cmim w=10u l=10u
xr_comp_dump   comp_dump vss        vss      rhigh w=0.5u l=20u
xmh_hold_dump  comp_dump on_dump    vss      vss   sg13_hv_nmos w=1u l=0.45u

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
