* =============================================================================
* nodeset_mismatch.inc   Start values of every node, generated
* =============================================================================

* Written by tools/nodeset.py from the initial solution of the mismatch testbenches at the typical corner, sample 1.
* Do not edit. Regenerate with `make nodesets` after a change of the cells.
* The values of the hold's clear gates, which moved to the top level (failure
* note 62), were taken out by hand after this file was written.
.nodeset v(vdd)=1.2 v(vddo)=3.3 v(idump)=3.3 v(iref)=0.4334
+ v(laser_pin)=1.5 v(iout)=1.5 v(range)={range_sel < 0.5 ? 0 : 1.2} v(xbias.nref)=0.12
+ v(xbias.ncopy)=0.1226 v(xbias.pgate)=0.6375 v(xbias.pdio)=1.08 v(xbias.pleg)=1.08
+ v(xbias.sref)={range_sel < 0.5 ? 0.3643 : 0.3667} v(xbias.rep_dl)=1.08 v(xbias.rep_gate)=0.4003 v(xbias.rep_l)=1.08
+ v(vsum_ref)=0.3639 v(xbias.tail)={range_sel < 0.5 ? 0.9391 : 0.9403} v(xbias.aid)=1.2 v(xbias.nbias)=0.8164
+ v(xbias.good)=1.164 v(xbias.win_lo)={range_sel < 0.5 ? 0.04332 : 0.06848} v(xbias.win_hi)={range_sel < 0.5 ? 1.074 : 1.099} v(xbias.aid_det)=1.187
+ v(xbias.rep_edge)=0.1202 v(xbias.rep_top)=0.1327 v(xbias.xr_margin.dt)=0 v(xbias.xc_ref.1)=0.3639
+ v(xbias.xref0.common)={range_sel < 0.5 ? 0.3586 : 0.3441} v(vbn)={range_sel < 0.5 ? 0.2533 : 0.3652} v(xbias.xref1.common)={range_sel < 0.5 ? 0.3584 : 0.3437} v(xbias.xref2.common)={range_sel < 0.5 ? 0.3585 : 0.3438}
+ v(xbias.xref3.common)={range_sel < 0.5 ? 0.3582 : 0.343} v(xbias.xref4.common)={range_sel < 0.5 ? 0.3584 : 1.461e-06} v(xbias.range_n)={range_sel < 0.5 ? 1.2 : 9.262e-08} v(xbias.xref5.common)={range_sel < 0.5 ? 0.3587 : 1.389e-06}
+ v(xbias.xref6.common)={range_sel < 0.5 ? 0.3586 : 1.295e-06} v(xbias.xref7.common)={range_sel < 0.5 ? 0.3586 : 1.612e-06} v(xbias.xref8.common)={range_sel < 0.5 ? 0.3585 : 1.218e-06} v(xbias.xref9.common)={range_sel < 0.5 ? 0.3586 : 1.269e-06}
+ v(xbias.xref10.common)={range_sel < 0.5 ? 0.3585 : 1.18e-06} v(xbias.xref11.common)={range_sel < 0.5 ? 0.3585 : 1.354e-06} v(xbias.xref12.common)={range_sel < 0.5 ? 0.3585 : 1.448e-06} v(xbias.xref13.common)={range_sel < 0.5 ? 0.3585 : 1.279e-06}
+ v(xbias.xref14.common)={range_sel < 0.5 ? 0.3585 : 1.254e-06} v(xbias.xref15.common)={range_sel < 0.5 ? 0.3584 : 1.081e-06} v(xbias.mirror)={range_sel < 0.5 ? 0.2899 : 0.3995} v(xbias.mirror_extra)={range_sel < 0.5 ? 0.2899 : 1.328e-06}
+ v(xbias.xc_vbn.1)={range_sel < 0.5 ? 0.2533 : 0.3652} v(xbias.sref_low_n)=9.233e-08 v(xbias.sref_low)=1.2 v(xbias.started)=1.2
+ v(xbias.good_n)=1.859e-07 v(xbias.started_n)=1.946e-08 v(xbias.xnor_st1.net1)=1.2 v(xbias.xnor_st2.net1)=0.04477
+ v(xbias.far_below)=6.424e-07 v(xbias.regulated)=1.2 v(xbias.xnor_reg.net1)=1.2 v(xbias.range_b)={range_sel < 0.5 ? 1.2 : 7.872e-08}
+ v(xbias.range_rc)={range_sel < 0.5 ? 1.199 : 3.082e-06} v(xbias.xr_delay.dt)=0 v(xbias.xc_delay.1)={range_sel < 0.5 ? 1.199 : 3.082e-06} v(xbias.range_d)={range_sel < 0.5 ? 8.487e-08 : 1.2}
+ v(xbias.xxor_edge.net1)={range_sel < 0.5 ? 1.2 : 1.01e-08} v(xbias.edge)=1.11e-07 v(xbias.xxor_edge.net3)=6.497e-08 v(xbias.xxor_edge.net6)={range_sel < 0.5 ? 1.2 : 0.03923}
+ v(xbias.xxor_edge.net5)={range_sel < 0.5 ? 1.2 : 0.09539} v(xbias.regulated_rc)=1.199 v(xbias.xr_settle.dt)=0 v(xbias.xc_settle.1)=1.199
+ v(xbias.lost)=7.018e-08 v(xbias.regulated_n)=6.982e-08 v(xbias.release)=1.2 v(xbias.xnor_rel.net1)=1.2
+ v(xbias.hold)=1.907e-08 v(xbias.xnor_h1.net1)=0.04652 v(xbias.xnor_h2.net2)=1.2
+ v(xbias.xnor_h2.net3)=1.2
+ v(clear_n)=1.2 v(ibias_main)=1.979 v(ibias_dump)=1.988
+ v(xbias.pfloor)=2.368 v(vfl)=1.676 v(xbias.xc_good.1)=1.164 v(xbias.bias_good)=1.2
+ v(pd)=0.004967 v(xota_main.vbn)=0.9542 v(xota_main.vcn)=1.371 v(xota_main.vcl)=1.337
+ v(xota_main.xr3.dt)=0 v(xota_main.vcp)=1.34 v(xota_main.tail)=1.654 v(xota_main.sa)=1.443
+ v(xota_main.xr1.dt)=0 v(xota_main.sb)=1.438 v(xota_main.xr2.dt)=0 v(xota_main.fa)={range_sel < 0.5 ? 0.3969 : 0.3991}
+ v(sum)=0.37 v(xota_main.fb)=0.4068 v(gate_main)={range_sel < 0.5 ? 1.324 : 1.592} v(xota_main.db)=1.986
+ v(xota_main.pb)=2.697 v(xota_main.pa)=2.7 v(xota_main.tailx)=1.083 v(xota_main.ax)=0.6728
+ v(xota_main.bx)=3.106 v(xota_dump.vbn)=0.9532 v(xota_dump.vcn)=1.369 v(xota_dump.vcl)=1.336
+ v(xota_dump.xr3.dt)=0 v(xota_dump.vcp)=1.323 v(xota_dump.tail)={range_sel < 0.5 ? 1.655 : 1.649} v(xota_dump.sa)={range_sel < 0.5 ? 1.452 : 1.443}
+ v(xota_dump.xr1.dt)=0 v(xota_dump.sb)={range_sel < 0.5 ? 1.44 : 1.437} v(xota_dump.xr2.dt)=0 v(xota_dump.fa)={range_sel < 0.5 ? 0.3917 : 0.3936}
+ v(dmp)={range_sel < 0.5 ? 0.3887 : 0.376} v(xota_dump.fb)={range_sel < 0.5 ? 0.4072 : 0.4059} v(gate_dump)={range_sel < 0.5 ? 0.8389 : 0.8804} v(xota_dump.db)={range_sel < 0.5 ? 1.99 : 1.986}
+ v(xota_dump.pb)={range_sel < 0.5 ? 2.685 : 2.687} v(xota_dump.pa)={range_sel < 0.5 ? 2.684 : 2.686} v(xota_dump.tailx)={range_sel < 0.5 ? 1.085 : 1.083} v(xota_dump.ax)={range_sel < 0.5 ? 0.6614 : 0.6693}
+ v(xota_dump.bx)={range_sel < 0.5 ? 3.178 : 3.162} v(xcascode.floor_mid)=0.9769 v(xcascode.clk_n)=1.2 v(xcascode.delay_in)=1.5e-07
+ v(xcascode.delay_rc)=3.379e-06 v(xcascode.xr_delay.dt)=0 v(xcascode.xc_delay.1)=3.379e-06 v(xcascode.clk_late_n)=1.2
+ v(xcascode.clk_late)=9.542e-08 v(xcascode.window_up_n)=1.2 v(xcascode.nand_up_a)=0.01763 v(xcascode.nand_up_b)=0.01763
+ v(xcascode.window_up)=7.222e-08 v(xcascode.window_down_n)=1.2 v(xcascode.nand_dn_a)=0.01821 v(xcascode.nand_dn_b)=0.01821
+ v(xcascode.window_down)=6.475e-08 v(xcascode.hold_sum)=3.289e-06 v(xcascode.xr_sum_hold.dt)=0 v(xcascode.xc_sum_hold.1)=3.289e-06
+ v(xcascode.hold_sum_n)=1.2 v(xcascode.release_sum)=5.895e-08 v(xcascode.sink_sum)=0.3134 v(xcascode.hold_dmp)=3.285e-06
+ v(xcascode.xr_dmp_hold.dt)=0 v(xcascode.xc_dmp_hold.1)=3.285e-06 v(xcascode.hold_dmp_n)=1.2 v(xcascode.release_dmp)=6.362e-08
+ v(xcascode.sink_dmp)={range_sel < 0.5 ? 0.3318 : 0.321} v(xcascode.pv_leg)={range_sel < 0.5 ? 0.8579 : 0.7633} v(xcascode.pv_mirror)={range_sel < 0.5 ? 2.244 : 1.826} v(xcascode.vpv)={range_sel < 0.5 ? 1.992 : 2.266}
+ v(xcascode.pv_gate)={range_sel < 0.5 ? 1.221 : 1.418} v(xcascode.pv_foot)=0.3633 v(xcascode.xc_vpv.1)={range_sel < 0.5 ? 1.992 : 2.266} v(xcascode.ota_bias)={range_sel < 0.5 ? 0.7945 : 0.6785}
+ v(xcascode.ota_tail)={range_sel < 0.5 ? 0.8045 : 0.8832} v(xcascode.ota_mirror)={range_sel < 0.5 ? 0.2481 : 0.3222} v(xcascode.ota_out)={range_sel < 0.5 ? 0.25 : 0.3266} v(xcascode.xc_ota.1)={range_sel < 0.5 ? 0.25 : 0.3266}
+ v(xcascode.shift_main_n)=3.3 v(xcascode.shift_main)=2.615e-10 v(xcascode.shift_dump_n)=3.3 v(xcascode.shift_dump)=2.66e-10
+ v(xcascode.lift_main)=0.001283 v(xcascode.pass_main)=0.001283 v(xcascode.lift_dump)=0.00124 v(xcascode.pass_dump)=0.00124
+ v(xcascode.xc_comp_main.1)={range_sel < 0.5 ? 1.324 : 1.592} v(xcascode.comp_main)=-4.107e-66 v(xcascode.xr_comp_main.dt)=0 v(xcascode.xc_comp_dump.1)={range_sel < 0.5 ? 0.8389 : 0.8804}
+ v(xcascode.comp_dump)=-1.398e-66 v(xcascode.xr_comp_dump.dt)=0 v(xarray.net_52_77_238_58)={range_sel < 0.5 ? 0.3642 : 0.3468} v(swb14)=0
+ v(xarray.net_52_77_20_18)={range_sel < 0.5 ? 0.3645 : 0.3476} v(sw9)=1.2 v(xarray.net_122_37_66_98)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_157_17_98_18)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(sw11)=1.2 v(xarray.net_104_97_238_58)={range_sel < 0.5 ? 0.3644 : 0.3472} v(swb6)=0 v(xarray.net_191_97_66_98)={range_sel < 0.5 ? 0.3644 : 0.3472}
+ v(xarray.net_226_77_129_38)={range_sel < 0.5 ? 0.3643 : 0.3468} v(swb12)=0 v(xarray.net_35_37_51_38)={range_sel < 0.5 ? 0.3642 : 0.3466} v(swb10)=0
+ v(xarray.net_70_17_254_18)={range_sel < 0.5 ? 0.3645 : 0.3475} v(xarray.net_52_77_207_38)={range_sel < 0.5 ? 0.3643 : 0.3471} v(sw16)=1.2 v(xarray.net_157_17_20_18)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_139_77_129_38)={range_sel < 0.5 ? 0.3644 : 0.3473} v(swb13)=0 v(xarray.net_17_97_66_98)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_122_37_144_98)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(swb15)=0 v(xarray.net_139_77_222_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_226_77_144_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_261_57_66_98)={range_sel < 0.5 ? 0.3645 : 0.3477}
+ v(swb18)=0 v(xarray.net_278_97_113_78)={range_sel < 0.5 ? 0.3642 : 0.3467} v(sw4)=1.2 v(xarray.net_209_37_207_38)={range_sel < 0.5 ? 0.3642 : 0.3468}
+ v(xarray.net_174_57_66_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_52_77_35_78)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_52_77_66_98)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_17_97_98_18)={range_sel < 0.5 ? 0.3641 : 0.3462}
+ v(xarray.net_278_97_144_98)={range_sel < 0.5 ? 0.3642 : 0.3467} v(sw12)=1.2 v(xarray.net_122_37_51_38)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_157_17_82_58)={range_sel < 0.5 ? 0.3642 : 0.3467}
+ v(sw8)=1.2 v(xarray.net_104_97_222_98)={range_sel < 0.5 ? 0.3642 : 0.3468} v(swb8)=0 v(xarray.net_191_97_51_38)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_226_77_113_78)={range_sel < 0.5 ? 0.3642 : 0.3465} v(xarray.net_244_17_113_78)={range_sel < 0.5 ? 0.3642 : 0.3467} v(swb11)=0 v(xarray.net_191_97_35_78)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_174_57_35_78)={range_sel < 0.5 ? 0.3642 : 0.3469} v(xarray.net_139_77_113_78)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_52_77_98_18)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_17_97_51_38)={range_sel < 0.5 ? 0.3645 : 0.3476}
+ v(xarray.net_122_37_129_38)={range_sel < 0.5 ? 0.3643 : 0.3472} v(xarray.net_139_77_207_38)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_278_97_191_78)={range_sel < 0.5 ? 0.3641 : 0.3463} v(xarray.net_209_37_144_98)={range_sel < 0.5 ? 0.3643 : 0.3469}
+ v(xarray.net_278_97_254_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_52_77_51_38)={range_sel < 0.5 ? 0.3644 : 0.3472} v(sw5)=1.2 v(xarray.net_209_37_98_18)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(swb3)=0 v(xarray.net_278_97_129_38)={range_sel < 0.5 ? 0.3643 : 0.3468} v(xarray.net_17_97_82_58)={range_sel < 0.5 ? 0.3645 : 0.3476} v(swb2)=0
+ v(xarray.net_174_57_113_78)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_157_17_66_98)={range_sel < 0.5 ? 0.3643 : 0.3469} v(swb7)=0 v(xarray.net_87_57_113_78)={range_sel < 0.5 ? 0.3644 : 0.3472}
+ v(sw6)=1.2 v(xarray.net_104_97_207_38)={range_sel < 0.5 ? 0.3644 : 0.3473} v(sw17)=1.2 v(xarray.net_261_57_144_98)={range_sel < 0.5 ? 0.3644 : 0.3475}
+ v(xarray.net_191_97_20_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(sw3)=1.2 v(xarray.net_174_57_144_98)={range_sel < 0.5 ? 0.3644 : 0.3471} v(swb17)=0
+ v(xarray.net_174_57_20_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_278_97_20_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_52_77_82_58)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_244_17_51_38)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(sw7)=1.2 v(xarray.net_122_37_113_78)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_139_77_98_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(sw14)=1.2
+ v(xarray.net_191_97_254_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(swb16)=0 v(xarray.net_261_57_254_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_209_37_129_38)={range_sel < 0.5 ? 0.3644 : 0.3475}
+ v(xarray.net_209_37_82_58)={range_sel < 0.5 ? 0.3644 : 0.3472} v(sw18)=1.2 v(xarray.net_35_37_238_58)={range_sel < 0.5 ? 0.3644 : 0.3475} v(xarray.net_104_97_144_98)={range_sel < 0.5 ? 0.3644 : 0.3475}
+ v(xarray.net_104_97_98_18)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_261_57_129_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_174_57_129_38)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_70_17_113_78)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_244_17_35_78)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_35_37_35_78)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_104_97_20_18)={range_sel < 0.5 ? 0.3642 : 0.3467} v(sw1)=1.2
+ v(xarray.net_157_17_144_98)={range_sel < 0.5 ? 0.3643 : 0.3469} v(sw10)=1.2 v(xarray.net_70_17_144_98)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_139_77_82_58)={range_sel < 0.5 ? 0.3643 : 0.3468}
+ v(xarray.net_87_57_144_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_209_37_66_98)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_87_57_254_18)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_244_17_254_18)={range_sel < 0.5 ? 0.3643 : 0.3469}
+ v(xarray.net_157_17_254_18)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_35_37_222_98)={range_sel < 0.5 ? 0.3642 : 0.3469} v(xarray.net_104_97_129_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_104_97_82_58)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_17_97_238_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_139_77_66_98)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_35_37_144_98)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_70_17_129_38)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_209_37_51_38)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_87_57_129_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_52_77_144_98)={range_sel < 0.5 ? 0.3641 : 0.3464} v(xarray.net_35_37_207_38)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(xarray.net_244_17_191_78)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_104_97_66_98)={range_sel < 0.5 ? 0.3642 : 0.3467} v(sw15)=1.2 v(xarray.net_17_97_222_98)={range_sel < 0.5 ? 0.3643 : 0.3472}
+ v(xarray.net_139_77_51_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_35_37_129_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_191_97_113_78)={range_sel < 0.5 ? 0.3642 : 0.3464} v(xarray.net_261_57_113_78)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(xarray.net_52_77_129_38)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_226_77_254_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_35_37_98_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_104_97_51_38)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(sw13)=1.2 v(xarray.net_17_97_207_38)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_226_77_191_78)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_209_37_113_78)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(xarray.net_139_77_191_78)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_139_77_254_18)={range_sel < 0.5 ? 0.3644 : 0.3475} v(xarray.net_35_37_113_78)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_191_97_144_98)={range_sel < 0.5 ? 0.3643 : 0.3472}
+ v(xarray.net_35_37_82_58)={range_sel < 0.5 ? 0.3644 : 0.347} v(xarray.net_157_17_113_78)={range_sel < 0.5 ? 0.3643 : 0.3468} v(xarray.net_191_97_176_18)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_209_37_254_18)={range_sel < 0.5 ? 0.3641 : 0.3464}
+ v(xarray.net_17_97_144_98)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_122_37_254_18)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_244_17_20_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_122_37_191_78)={range_sel < 0.5 ? 0.3642 : 0.3467}
+ v(xarray.net_104_97_113_78)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_174_57_254_18)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_139_77_35_78)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_191_97_129_38)={range_sel < 0.5 ? 0.3642 : 0.3467}
+ v(xarray.net_35_37_66_98)={range_sel < 0.5 ? 0.3643 : 0.3472} v(xarray.net_226_77_35_78)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_191_97_160_58)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_17_97_129_38)={range_sel < 0.5 ? 0.3645 : 0.3477}
+ v(xarray.net_278_97_176_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_104_97_254_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(swb9)=0 v(xarray.net_174_57_191_78)={range_sel < 0.5 ? 0.3642 : 0.3467}
+ v(xarray.net_139_77_20_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(swb4)=0 v(xarray.net_87_57_191_78)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_226_77_20_18)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_244_17_176_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_278_97_160_58)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_122_37_35_78)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_174_57_176_18)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(swb5)=0 v(xarray.net_87_57_176_18)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_244_17_160_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_261_57_35_78)={range_sel < 0.5 ? 0.3643 : 0.3472}
+ v(xarray.net_70_17_191_78)={range_sel < 0.5 ? 0.3643 : 0.3472} v(xarray.net_226_77_176_18)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_52_77_254_18)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_139_77_176_18)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(xarray.net_122_37_20_18)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_174_57_160_58)={range_sel < 0.5 ? 0.3642 : 0.3465} v(sw2)=1.2 v(xarray.net_87_57_160_58)={range_sel < 0.5 ? 0.3643 : 0.3469}
+ v(xarray.net_261_57_20_18)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_70_17_176_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_226_77_160_58)={range_sel < 0.5 ? 0.3645 : 0.3478} v(xarray.net_139_77_160_58)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(xarray.net_209_37_191_78)={range_sel < 0.5 ? 0.3643 : 0.347} v(swb0)=0 v(xarray.xcell_r08_c08_common)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_70_17_35_78)={range_sel < 0.5 ? 0.3646 : 0.3479}
+ v(xarray.net_35_37_254_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_35_37_191_78)={range_sel < 0.5 ? 0.3645 : 0.3474} v(xarray.net_17_97_113_78)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_70_17_160_58)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_52_77_113_78)={range_sel < 0.5 ? 0.3644 : 0.3474} v(swb1)=0 v(xarray.net_70_17_20_18)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_191_97_191_78)={range_sel < 0.5 ? 0.3645 : 0.3475}
+ v(xarray.net_261_57_191_78)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_17_97_254_18)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_104_97_191_78)={range_sel < 0.5 ? 0.3643 : 0.3472} v(xarray.net_35_37_20_18)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_261_57_176_18)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_157_17_191_78)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_261_57_51_38)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_191_97_222_98)={range_sel < 0.5 ? 0.3643 : 0.3469}
+ v(xarray.net_261_57_160_58)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_278_97_238_58)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_157_17_176_18)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_191_97_238_58)={range_sel < 0.5 ? 0.3644 : 0.3475}
+ v(xarray.net_244_17_238_58)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_87_57_35_78)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_191_97_207_38)={range_sel < 0.5 ? 0.3641 : 0.3463} v(xarray.net_70_17_51_38)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_278_97_222_98)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_174_57_238_58)={range_sel < 0.5 ? 0.3641 : 0.3465} v(xarray.net_157_17_160_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_87_57_238_58)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(xarray.net_244_17_222_98)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_87_57_20_18)={range_sel < 0.5 ? 0.3643 : 0.3472} v(xarray.net_226_77_238_58)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_191_97_98_18)={range_sel < 0.5 ? 0.3642 : 0.3466}
+ v(xarray.net_139_77_238_58)={range_sel < 0.5 ? 0.3645 : 0.3475} v(xarray.net_278_97_207_38)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_209_37_35_78)={range_sel < 0.5 ? 0.3645 : 0.3476} v(xarray.net_122_37_176_18)={range_sel < 0.5 ? 0.3645 : 0.3476}
+ v(xarray.net_174_57_222_98)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_17_97_191_78)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_87_57_222_98)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_244_17_207_38)={range_sel < 0.5 ? 0.3645 : 0.3476}
+ v(xarray.net_70_17_238_58)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_52_77_191_78)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_226_77_222_98)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_191_97_82_58)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_209_37_20_18)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_278_97_98_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_122_37_160_58)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_174_57_207_38)={range_sel < 0.5 ? 0.3642 : 0.3467}
+ v(xarray.net_87_57_207_38)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_209_37_176_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_244_17_98_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_70_17_222_98)={range_sel < 0.5 ? 0.3644 : 0.3475}
+ v(xarray.net_226_77_207_38)={range_sel < 0.5 ? 0.3641 : 0.3464} v(xarray.net_278_97_82_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_174_57_98_18)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_87_57_51_38)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_87_57_98_18)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_209_37_160_58)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_244_17_82_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_70_17_207_38)={range_sel < 0.5 ? 0.3643 : 0.3469}
+ v(xarray.net_226_77_98_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_104_97_176_18)={range_sel < 0.5 ? 0.3645 : 0.3476} v(xarray.net_278_97_66_98)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_261_57_238_58)={range_sel < 0.5 ? 0.3642 : 0.3468}
+ v(xarray.net_174_57_82_58)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_87_57_82_58)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_244_17_66_98)={range_sel < 0.5 ? 0.3644 : 0.3472} v(xarray.net_157_17_35_78)={range_sel < 0.5 ? 0.3644 : 0.3471}
+ v(xarray.net_70_17_98_18)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_226_77_82_58)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_104_97_160_58)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_17_97_35_78)={range_sel < 0.5 ? 0.3642 : 0.3466}
+ v(xarray.net_278_97_51_38)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_261_57_222_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_157_17_238_58)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_35_37_176_18)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(xarray.net_87_57_66_98)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_52_77_176_18)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_70_17_82_58)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_226_77_66_98)={range_sel < 0.5 ? 0.3644 : 0.3474}
+ v(xarray.net_17_97_20_18)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_261_57_207_38)={range_sel < 0.5 ? 0.3645 : 0.3476} v(xarray.net_174_57_51_38)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_157_17_222_98)={range_sel < 0.5 ? 0.3643 : 0.3471}
+ v(xarray.net_35_37_160_58)={range_sel < 0.5 ? 0.3645 : 0.3476} v(xarray.net_52_77_160_58)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_70_17_66_98)={range_sel < 0.5 ? 0.3642 : 0.3466} v(xarray.net_226_77_51_38)={range_sel < 0.5 ? 0.3644 : 0.3471}
+ v(xarray.net_261_57_98_18)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_157_17_207_38)={range_sel < 0.5 ? 0.3644 : 0.3473} v(xarray.net_17_97_176_18)={range_sel < 0.5 ? 0.3642 : 0.3467} v(xarray.net_261_57_82_58)={range_sel < 0.5 ? 0.3644 : 0.3473}
+ v(xarray.net_122_37_222_98)={range_sel < 0.5 ? 0.3646 : 0.3478} v(xarray.net_157_17_51_38)={range_sel < 0.5 ? 0.3644 : 0.3471} v(xarray.net_209_37_238_58)={range_sel < 0.5 ? 0.3642 : 0.3468} v(xarray.net_122_37_238_58)={range_sel < 0.5 ? 0.3643 : 0.3472}
+ v(xarray.net_17_97_160_58)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_122_37_207_38)={range_sel < 0.5 ? 0.3644 : 0.3474} v(xarray.net_209_37_222_98)={range_sel < 0.5 ? 0.3643 : 0.3471} v(xarray.net_278_97_35_78)={range_sel < 0.5 ? 0.3643 : 0.347}
+ v(xarray.net_122_37_98_18)={range_sel < 0.5 ? 0.3643 : 0.3469} v(xarray.net_104_97_35_78)={range_sel < 0.5 ? 0.3644 : 0.3475} v(xarray.net_244_17_144_98)={range_sel < 0.5 ? 0.3642 : 0.3465} v(xarray.net_122_37_82_58)={range_sel < 0.5 ? 0.3642 : 0.3466}
+ v(xarray.net_244_17_129_38)={range_sel < 0.5 ? 0.3643 : 0.347} v(xarray.net_52_77_222_98)={range_sel < 0.5 ? 0.3642 : 0.3467} v(sw0)=1.2 v(state)=0
