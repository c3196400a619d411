* =============================================================================
* bias_generator.spice   Source bias, summing reference, floors, flags
* =============================================================================

.subckt bias_generator vbn vbn_out vbn_leg vsum_ref vfl pd ibias_main ibias_dump hold_n track rest
+ iref range rst_n vdd vddo vss

* -----------------------------------------------------------------------------
* Reference mirrors
* -----------------------------------------------------------------------------

* 8.00 mA / 255 x 4 = 125.49 uA = 50 uA x 128/51, taken as 16/17 in the NMOS
* pair and 8/3 in the PMOS pair, so every ratio is a whole number of fingers.
*
* Random error, 3 sigma of the leg current, from the kit's coefficients
* (sigma = sqrt((A_VT gm/I)^2 + A_beta^2) / sqrt(W L) a device):
*   NMOS 17 : 16 fingers of 25.6 um2, gm/I at most 11 /V (slow)
*     sqrt((3.9 x 11)^2 + 0.5^2) % um = 4.32 % um
*     4.32 x sqrt(1/17 + 1/16) / sqrt(25.6) = 0.30 %
*   PMOS 6 : 16 fingers of 20 um2, gm/I at most 7.8 /V (slow)
*     sqrt((2.2 x 7.8)^2 + 0.33^2) % um = 1.75 % um
*     1.75 x sqrt(1/6 + 1/16) / sqrt(20) = 0.19 %
*   reference leg, 4 unit cells of 53 um2 at 8 mA (16 at 2 mA), gm/I 8 /V
*     sqrt(3.12^2 + 0.5^2) % um / sqrt(53) / sqrt(4) = 0.22 %
*   together 0.42 %, so 1.25 % at 3 sigma against a budget of 1.5 %
* The cascode halves add little, since they only move the drains.

* NMOS input and copy, each a self-cascode: the lower device carries the
* match and the wide upper one holds its drain, so both lower drains sit
* alike at every corner with iref only one VGS above vss.
xmn_ref    nref   iref   vss    vss sg13_lv_nmos w=54.4u l=8u ng=17  ; 50 uA, 2.94 uA a finger
xmn_refc   iref   iref   nref   vss sg13_lv_nmos w=136u  l=8u ng=17  ; long against DIBL, the drains differ
xmn_copy   ncopy  iref   vss    vss sg13_lv_nmos w=51.2u l=8u ng=16  ; 47.06 uA
xmn_copyc  pgate  iref   ncopy  vss sg13_lv_nmos w=128u  l=8u ng=16

* PMOS diode and leg, each finger under a self-cascode of eight fingers.
* The lower half carries the match, the upper half takes the drain swing.
xmp_diode  pdio   pgate  vdd    vdd sg13_lv_pmos w=60u   l=2u ng=6   ; 47.06 uA, 7.84 uA a finger
xmp_diodec pgate  pgate  pdio   vdd sg13_lv_pmos w=480u  l=4u ng=48
* The leg's fingers are 9.88 um, not 10 um: with whole fingers the full scale
* came out 1.3 % to 1.5 % high on both ranges at the typical corner, so the leg
* carries 125.49 uA less 1.2 % (failure note 44).
xmp_leg    pleg   pgate  vdd    vdd sg13_lv_pmos w=158.08u  l=2u ng=16  ; 124.0 uA
xmp_legc   sref   pgate  pleg   vdd sg13_lv_pmos w=1264.64u l=4u ng=128

* replica feeds, self-cascoded like the diode so their currents are exact
xmp_rep_d  rep_dl    pgate vdd    vdd sg13_lv_pmos w=10u   l=2u        ; 7.84 uA, one unit at 8 mA
xmp_rep_dc rep_gate  pgate rep_dl vdd sg13_lv_pmos w=80u   l=4u ng=8
xmp_rep    rep_l     pgate vdd    vdd sg13_lv_pmos w=7.36u l=2u        ; 5.77 uA, 0.8 unit less the floor's 0.5 uA
xmp_repc   vsum_ref  pgate rep_l  vdd sg13_lv_pmos w=58.9u l=4u ng=8

* plain copies, about 9.8 uA for every 10 um
xmp_tail   tail      pgate vdd vdd sg13_lv_pmos w=10u   l=2u        ; amplifier tail
xmp_aid    aid       pgate vdd vdd sg13_lv_pmos w=20u   l=2u ng=2   ; 15.7 uA start-up charge
xmp_hv     nbias     pgate vdd vdd sg13_lv_pmos w=12.75u l=2u       ; 10 uA into the vddo domain
xmp_good   good      pgate vdd vdd sg13_lv_pmos w=6.4u  l=2u        ; 5 uA bias-good sense
xmp_win_lo win_lo    pgate vdd vdd sg13_lv_pmos w=2.5u  l=2u        ; a quarter of the tail
xmp_win_hi win_hi    pgate vdd vdd sg13_lv_pmos w=7.5u  l=2u        ; three quarters of the tail
xmn_aid_ld aid_det   iref  vss vss sg13_lv_nmos w=3.2u  l=8u        ; about 3 uA detector load

* -----------------------------------------------------------------------------
* Summing-node reference
* -----------------------------------------------------------------------------

* One finger of the unit source at the 8 mA density (7.84 uA) sets the gate
* of a second finger that is fed 10 % less, so that finger sits at the edge of
* saturation. A quarter of the unit switch and a fixed 0.23 V across rppd
* are added above it. The floor stack's 0.5 uA joins the replica's 5.77 uA.
xmn_rep_d  rep_gate rep_gate vss      vss sg13_lv_nmos w=4.065u l=3.26u    ; unit source / 4
xmn_rep    rep_edge rep_gate vss      vss sg13_lv_nmos w=4.065u l=3.26u
xmn_rep_sw rep_top  vdd      rep_edge vss sg13_lv_nmos w=0.6125u l=0.26u   ; unit switch / 4
xr_margin  vsum_ref rep_top  vss      rppd w=0.5u l=69u                    ; 36 kohm, 0.23 V at 6.27 uA
xc_ref     vsum_ref vss      cap_cmim w=30u l=30u                          ; holds the high-impedance node
xw_ref     vsum_ref vss      cparasitic c=30f

* -----------------------------------------------------------------------------
* Reference leg and range selection
* -----------------------------------------------------------------------------

* Sixteen unit cells with their switches on take the 125.49 uA at sref. An
* amplifier sets vbn so that sref equals vsum_ref, so the leg sees the same
* drain voltage as the array. The top level ties vbn_leg to the amplifier's
* output vbn_out, and a testbench can open the loop there.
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

* -----------------------------------------------------------------------------
* vbn amplifier
* -----------------------------------------------------------------------------

* Compensated at its own output by 40 pF behind 1 kohm, whose zero holds the
* phase near crossover, and by the gate capacitance of the array and the leg,
* which the switches below join at rest. Without the 40 pF the loop leaned on
* the array's 100 pF, which the switches' 2.3 kohm hides near crossover at the
* slow corner (31 degrees on the 8 mA range), and the leg's loop alone, while
* the switches are open, had almost no margin (failure note 73). The offset
* grows with the drain difference of the two loads, so the load diode is kept
* at the density of a unit source and its drain follows vbn. On the 2 mA range
* three more fingers join each load and each window device.
xmp_in_ref       mirror sref         tail vdd sg13_lv_pmos w=40u l=2u        ; long, drains differ by up to 0.2 V
xmp_in_sum       vbn_out vsum_ref    tail vdd sg13_lv_pmos w=40u l=2u
xmn_load_d       mirror mirror       vss  vss sg13_lv_nmos w=3u  l=4u        ; unit-source density at 8 mA
xmn_load         vbn_out mirror      vss  vss sg13_lv_nmos w=3u  l=4u        ; matches the diode
xmn_load_d_extra mirror mirror_extra vss  vss sg13_lv_nmos w=9u  l=4u ng=3   ; quarter density at 2 mA
xmn_load_extra   vbn_out mirror_extra vss  vss sg13_lv_nmos w=9u  l=4u ng=3

* range_n passes the diode's gate to the extra fingers, range grounds them.
* The loads are 4 um long, not 8 um, because the extra fingers put four times
* the gate area on mirror and its pole limited the vbn loop on the 2 mA range.
xmn_extra_on     mirror_extra range_n mirror vss sg13_lv_nmos w=1u l=1u      ; long, leaks little from the diode hot
xmn_extra_off    mirror_extra range   vss    vss sg13_lv_nmos w=1u l=1u      ; only discharges gates

xc_vbn     vbn_out vss cap_cmim w=30u l=30u                      ; holds the leg while the array is held
xr_comp    vbn_out vcomp vss rppd w=1u l=3.6u                    ; 1.0 kohm, zero at 4 MHz
xc_comp    vcomp   vss  cap_cmim w=163u l=163u                   ; 40 pF, 58 to 67 degrees with the switches open
xw_vbn     vbn     vss cparasitic c=50f
xw_sref    sref    vss cparasitic c=30f

* -----------------------------------------------------------------------------
* Array line
* -----------------------------------------------------------------------------

* A full-scale step pulls sum or dmp low for a few ns, the sources enter
* triode and kick the array's gates down by about 4 mV (2 mA range) to 25 mV
* (8 mA range). The kick returns by itself once the drains recover, some 15 ns
* after the step on the 2 mA range, but a leg on the same line starves and
* the loop it drives lifts vbn, which then takes some 200 ns to come back.
* Two switches in series therefore cut the array's line from the amplifier's
* side, so the line rides out the kick on its own 100 pF while the leg and
* the amplifier hold theirs. The track switch opens for the window of every
* step, from the edge that switches it to the next rising edge. The rest
* switch opens with the window of a step of 32 LSB or more and stays open
* until the output cascode's rest line rises, some 9 ns after the last such
* window ends, so that a run of large steps at every clock, whose line never
* returns within a period, does not reach the leg either (failure note 72).
* Each dummy sits on the side that is joined to the leg when its switch moves.
xmn_rest        vbn_out rest    vbn_mid vss sg13_lv_nmos w=8u   l=0.13u  ; half the track switch's resistance
xmn_rest_dummy  vbn_out rest_n  vbn_out vss sg13_lv_nmos w=4u   l=0.13u  ; takes back the leg side's half of the channel
xmn_track       vbn_mid track   vbn     vss sg13_lv_nmos w=4u   l=0.13u  ; a few hundred ohm in series with the array's 100 pF
xmn_track_dummy vbn_mid track_n vbn_mid vss sg13_lv_nmos w=2u   l=0.13u  ; takes back the middle node's half of the channel
xmp_track_n     track_n track   vdd     vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_track_n     track_n track   vss     vss sg13_lv_nmos w=0.3u l=0.13u
xmp_rest_n      rest_n  rest    vdd     vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_rest_n      rest_n  rest    vss     vss sg13_lv_nmos w=0.3u l=0.13u

* -----------------------------------------------------------------------------
* Start-up aid
* -----------------------------------------------------------------------------

* At power-up vbn is low, the leg is starved and sref sits at vdd. The aid
* adds 15.7 uA into vbn_out until sref falls below about vdd - 0.5 V, well above
* vsum_ref, then its latch turns it off until the next power-up. The detector
* is referred to vdd, so it cannot trip while vdd is still ramping and sref
* follows it.
xmp_aid_det aid_det sref    vdd vdd sg13_lv_pmos w=4u l=0.5u        ; on once sref leaves vdd
xinv_det    sref_low_n aid_det vdd vss sg13g2_inv_1
xinv_det2   sref_low   sref_low_n vdd vss sg13g2_inv_1

* started is cleared while the bias is absent and set by sref_low
xnor_st1    started   good_n    started_n vdd vss sg13g2_nor2_1
xnor_st2    started_n sref_low  started   vdd vss sg13g2_nor2_1

xmp_aid_sw  vbn_out started aid vdd sg13_lv_pmos w=1u l=1u          ; long, leaks under 1 nA at 125 C

* -----------------------------------------------------------------------------
* Range-change hold
* -----------------------------------------------------------------------------

* Window on the amplifier's input pair: the in_ref half of the tail is copied
* from the load diode and compared with a quarter and three quarters of the
* tail. Both flags read regulated within about 30 mV of balance.
xmn_win_lo       win_lo mirror       vss vss sg13_lv_nmos w=3u l=4u       ; low once sref is not far above
xmn_win_hi       win_hi mirror       vss vss sg13_lv_nmos w=3u l=4u       ; low once sref is far below
xmn_win_lo_extra win_lo mirror_extra vss vss sg13_lv_nmos w=9u l=4u ng=3  ; follow the load on the 2 mA range
xmn_win_hi_extra win_hi mirror_extra vss vss sg13_lv_nmos w=9u l=4u ng=3
xinv_hi     far_below win_hi   vdd vss sg13g2_inv_1
xnor_reg    regulated far_below win_lo vdd vss sg13g2_nor2_1

* Each edge of range gives a pulse of about 150 ns, which sets the hold and
* masks the window until the leg has left regulation.
xinv_rd1    range_b   range     vdd vss sg13g2_inv_1
xr_delay    range_b   range_rc  vss rhigh w=0.5u l=50u               ; about 150 kohm
xc_delay    range_rc  vss       cap_cmim w=26u l=26u                 ; about 1 pF
xinv_rd2    range_d   range_rc  vdd vss sg13g2_inv_1
xxor_edge   edge      range     range_d vdd vss sg13g2_xor2_1

* The release waits about 0.4 us after the window first reads regulated.
* sref lags vbn, so vbn is still some 20 mV past its target when the window
* closes, and a code launched then overshoots by a third.
* Losing regulation empties the capacitor at once.
xr_settle   regulated regulated_rc vss rhigh w=0.5u l=50u           ; about 150 kohm
xc_settle   regulated_rc vss      cap_cmim w=52u l=52u              ; about 4 pF
xinv_lost   lost      regulated   vdd vss sg13g2_inv_1
xmn_lost    regulated_rc lost     vss vss sg13_lv_nmos w=1u l=0.13u
xinv_reg    regulated_n regulated_rc vdd vss sg13g2_inv_1
xnor_rel    release   edge      regulated_n vdd vss sg13g2_nor2_1
* good_n sets the hold at power-up as well, so a reset released before the
* reference loop regulates cannot launch a code onto an unsettled vbn.
xnor_h1     hold      release   hold_n  vdd vss sg13g2_nor2_1
xnor_h2     hold_n    edge      good_n  hold vdd vss sg13g2_nor3_1

* About 1 pF on the release and latch nodes makes the latch flip over some
* 20 ns, and hold_n leaves the cell with no gate behind it to sharpen the
* edge. A faster edge between clock edges stopped ngspice, whose retries start
* from the failed iterate (failure note 62). The rst_n pin is unused here,
* since rst_n joins the hold behind the clock latch at the top level.
xc_release  release   vss       cap_cmim w=18u l=18u                ; about 0.5 pF
xc_hold     hold      vss       cap_cmim w=26u l=26u                ; about 1 pF
xc_hold_n   hold_n    vss       cap_cmim w=26u l=26u                ; about 1 pF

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

* The capacitor holds good low for about 100 ns after the mirror starts.
xmn_good   good   vdd    vss vss sg13_lv_nmos w=0.5u l=40u        ; about 1 uA, loses to 5 uA
xc_good    good   vss    cap_cmim w=20u l=20u
xmp_inv1   good_n good   vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmn_inv1   good_n good   vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_inv2   bias_good good_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn_inv2   bias_good good_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* pd stays high while vdd is absent, because only its pull-down needs bias.
xmhp_pd    pd     vss    vddo vddo sg13_hv_pmos w=0.5u l=20u      ; weak pull-up, a few uA
xmh_pd     pd     bias_good vss vss sg13_hv_nmos w=2u l=0.45u

.ends bias_generator
