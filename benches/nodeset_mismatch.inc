* =============================================================================
* nodeset_mismatch.inc   Start values of every node, generated
* =============================================================================

* Written by tools/nodeset.py from the initial solution of the mismatch testbenches at the typical corner, sample 1.
* Do not edit. Regenerate with `make nodesets` after a change of the cells.
.nodeset v(vdd)=1.2 v(vddo)=3.3 v(idump)=3.3 v(iref)=0.4334
+ v(laser_pin)=1.5 v(iout)=1.5 v(range)={range_sel < 0.5 ? 0 : 1.2} v(xbias.nref)=0.12
+ v(xbias.ncopy)=0.1226 v(xbias.pgate)=0.6375 v(xbias.pdio)=1.08 v(xbias.pleg)=1.08
+ v(xbias.sref)={range_sel < 0.5 ? 0.3657 : 0.3681} v(xbias.rep_dl)=1.08 v(xbias.rep_gate)=0.4003 v(xbias.rep_l)=1.08
+ v(vsum_ref)=0.3653 v(xbias.tail)={range_sel < 0.5 ? 0.9402 : 0.9414} v(xbias.aid)=1.2 v(xbias.nbias)=0.8188
+ v(xbias.good)=1.165 v(xbias.win_lo)={range_sel < 0.5 ? 0.04324 : 0.06815} v(xbias.win_hi)={range_sel < 0.5 ? 1.078 : 1.099} v(xbias.aid_det)=1.187
+ v(xbias.rep_edge)=0.1209 v(xbias.rep_top)=0.1335 v(xbias.xr_margin.dt)=0 v(xbias.xc_ref.1)=0.3653
+ v(xbias.xref0.common)={range_sel < 0.5 ? 0.3599 : 0.3454} v(vbn_leg)={range_sel < 0.5 ? 0.2532 : 0.3651} v(xbias.xref1.common)={range_sel < 0.5 ? 0.3598 : 0.345} v(xbias.xref2.common)={range_sel < 0.5 ? 0.3599 : 0.3451}
+ v(xbias.xref3.common)={range_sel < 0.5 ? 0.3596 : 0.3443} v(xbias.xref4.common)={range_sel < 0.5 ? 0.3598 : 1.464e-06} v(xbias.range_n)={range_sel < 0.5 ? 1.2 : 9.263e-08} v(xbias.xref5.common)={range_sel < 0.5 ? 0.36 : 1.392e-06}
+ v(xbias.xref6.common)={range_sel < 0.5 ? 0.36 : 1.298e-06} v(xbias.xref7.common)={range_sel < 0.5 ? 0.3599 : 1.616e-06} v(xbias.xref8.common)={range_sel < 0.5 ? 0.3599 : 1.22e-06} v(xbias.xref9.common)={range_sel < 0.5 ? 0.3599 : 1.271e-06}
+ v(xbias.xref10.common)={range_sel < 0.5 ? 0.3598 : 1.183e-06} v(xbias.xref11.common)={range_sel < 0.5 ? 0.3599 : 1.356e-06} v(xbias.xref12.common)={range_sel < 0.5 ? 0.3599 : 1.451e-06} v(xbias.xref13.common)={range_sel < 0.5 ? 0.3598 : 1.281e-06}
+ v(xbias.xref14.common)={range_sel < 0.5 ? 0.3598 : 1.257e-06} v(xbias.xref15.common)={range_sel < 0.5 ? 0.3598 : 1.083e-06} v(xbias.mirror)={range_sel < 0.5 ? 0.2899 : 0.3995} v(xbias.mirror_extra)={range_sel < 0.5 ? 0.2899 : 1.328e-06}
+ v(xbias.xc_vbn.1)={range_sel < 0.5 ? 0.2532 : 0.3651} v(vbn)={range_sel < 0.5 ? 0.2532 : 0.3651} v(rest)=1.2 v(xbias.vbn_mid)={range_sel < 0.5 ? 0.2532 : 0.3651}
+ v(xbias.rest_n)=6.611e-08 v(track)=1.2 v(xbias.track_n)=7.656e-08 v(xbias.sref_low_n)=1.052e-07
+ v(xbias.sref_low)=1.2 v(xbias.started)=1.2 v(xbias.good_n)=1.551e-07 v(xbias.started_n)=1.901e-08
+ v(xbias.xnor_st1.net1)=1.2 v(xbias.xnor_st2.net1)={range_sel < 0.5 ? 0.04136 : 0.04434} v(xbias.far_below)=7.47e-07 v(xbias.regulated)=1.2
+ v(xbias.xnor_reg.net1)=1.2 v(xbias.range_b)={range_sel < 0.5 ? 1.2 : 8.033e-08} v(xbias.range_rc)={range_sel < 0.5 ? 1.199 : 3.127e-06} v(xbias.xr_delay.dt)=0
+ v(xbias.xc_delay.1)={range_sel < 0.5 ? 1.199 : 3.127e-06} v(xbias.range_d)={range_sel < 0.5 ? 9.704e-08 : 1.2} v(xbias.xxor_edge.net1)={range_sel < 0.5 ? 1.2 : 8.956e-09} v(xbias.edge)=1.221e-07
+ v(xbias.xxor_edge.net3)=7.427e-08 v(xbias.xxor_edge.net6)={range_sel < 0.5 ? 1.2 : 0.03771} v(xbias.xxor_edge.net5)={range_sel < 0.5 ? 1.2 : 0.08859} v(xbias.regulated_rc)=1.199
+ v(xbias.xr_settle.dt)=0 v(xbias.xc_settle.1)=1.199 v(xbias.lost)=5.607e-08 v(xbias.regulated_n)=8.685e-08
+ v(xbias.release)=1.2 v(xbias.xnor_rel.net1)=1.2 v(xbias.hold)=1.987e-08 v(clear_n)=1.2
+ v(xbias.xnor_h1.net1)={range_sel < 0.5 ? 0.06823 : 0.0731} v(xbias.xnor_h2.net2)=1.2 v(xbias.xnor_h2.net3)=1.2 v(xbias.xc_release.1)=1.2
+ v(xbias.xc_hold.1)=1.987e-08 v(xbias.xc_hold_n.1)=1.2 v(ibias_main)=1.972 v(ibias_dump)=1.972
+ v(xbias.pfloor)=2.365 v(vfl)=1.681 v(xbias.xc_good.1)=1.165 v(xbias.bias_good)=1.2
+ v(pd)=0.005135 v(xota_main.vbn)=0.9585 v(xota_main.vcn)=1.38 v(xota_main.vcl)=1.345
+ v(xota_main.xr3.dt)=0 v(xota_main.vcp)=1.31 v(xota_main.tail)=1.663 v(xota_main.sa)=1.444
+ v(xota_main.xr1.dt)=0 v(xota_main.sb)=1.444 v(xota_main.xr2.dt)=0 v(xota_main.fa)={range_sel < 0.5 ? 0.4063 : 0.4085}
+ v(sum)=0.3647 v(xota_main.fb)=0.4126 v(gate_main)={range_sel < 0.5 ? 1.319 : 1.587} v(xota_main.db)=1.975
+ v(xota_main.pb)=2.683 v(xota_main.pa)=2.683 v(xota_main.tailx)=1.085 v(xota_main.ax)=0.6746
+ v(xota_main.bx)=3.148 v(xota_dump.vbn)=0.9612 v(xota_dump.vcn)=1.385 v(xota_dump.vcl)=1.35
+ v(xota_dump.xr3.dt)=0 v(xota_dump.vcp)=1.298 v(xota_dump.tail)={range_sel < 0.5 ? 1.677 : 1.669} v(xota_dump.sa)={range_sel < 0.5 ? 1.47 : 1.458}
+ v(xota_dump.xr1.dt)=0 v(xota_dump.sb)={range_sel < 0.5 ? 1.453 : 1.449} v(xota_dump.xr2.dt)=0 v(xota_dump.fa)={range_sel < 0.5 ? 0.399 : 0.4012}
+ v(dmp)={range_sel < 0.5 ? 0.4024 : 0.3859} v(xota_dump.fb)={range_sel < 0.5 ? 0.4174 : 0.4158} v(gate_dump)={range_sel < 0.5 ? 0.8543 : 0.8914} v(xota_dump.db)={range_sel < 0.5 ? 1.98 : 1.975}
+ v(xota_dump.pb)={range_sel < 0.5 ? 2.675 : 2.678} v(xota_dump.pa)={range_sel < 0.5 ? 2.673 : 2.675} v(xota_dump.tailx)={range_sel < 0.5 ? 1.09 : 1.088} v(xota_dump.ax)={range_sel < 0.5 ? 0.6586 : 0.669}
+ v(xota_dump.bx)={range_sel < 0.5 ? 3.109 : 3.074} v(xcascode.floor_mid)=0.9781 v(xcascode.clk_n)=1.2 v(xcascode.delay_in)=1.812e-07
+ v(xcascode.delay_rc)=4.496e-06 v(xcascode.xr_delay.dt)=0 v(xcascode.xc_delay.1)=4.496e-06 v(xcascode.clk_late_n)=1.2
+ v(xcascode.clk_late)=1.204e-07 v(xcascode.window_up_n)=1.2 v(xcascode.nand_up_a)=0.01735 v(xcascode.nand_up_b)=0.01735
+ v(xcascode.window_up)=7.946e-08 v(xcascode.window_down_n)=1.2 v(xcascode.nand_dn_a)=0.01635 v(xcascode.nand_dn_b)=0.01635
+ v(xcascode.window_down)=6.746e-08 v(xcascode.track_dir)=1.2 v(xcascode.track_a)=0.9137 v(xcascode.track_b)=0.02072
+ v(xcascode.xset_rest.net14)=1.2 v(xcascode.rest_set_n)=1.2 v(xcascode.xset_rest.net1)=0.01144 v(xcascode.rest_hold)=1.97e-05
+ v(xcascode.xr_rest.dt)=0 v(xcascode.xc_rest.1)=1.97e-05 v(xcascode.hold_sum)=3.597e-06 v(xcascode.xr_sum_hold.dt)=0
+ v(xcascode.xc_sum_hold.1)=3.597e-06 v(xcascode.hold_sum_n)=1.2 v(xcascode.release_sum)=6.864e-08 v(xcascode.sink_sum)=0.3114
+ v(xcascode.hold_dmp)=3.156e-06 v(xcascode.xr_dmp_hold.dt)=0 v(xcascode.xc_dmp_hold.1)=3.156e-06 v(xcascode.hold_dmp_n)=1.2
+ v(xcascode.release_dmp)=8.489e-08 v(xcascode.sink_dmp)={range_sel < 0.5 ? 0.3419 : 0.3278} v(xcascode.drop_main)={range_sel < 0.5 ? 0.09718 : 0.1002} v(xcascode.drop_dump)={range_sel < 0.5 ? 0.1119 : 0.1018}
+ v(xcascode.pv_leg)={range_sel < 0.5 ? 0.8559 : 0.7616} v(xcascode.pv_mirror)={range_sel < 0.5 ? 2.245 : 1.827} v(xcascode.vpv)={range_sel < 0.5 ? 1.992 : 2.269} v(xcascode.pv_gate)={range_sel < 0.5 ? 1.222 : 1.422}
+ v(xcascode.pv_foot)=0.3754 v(xcascode.xc_vpv.1)={range_sel < 0.5 ? 1.992 : 2.269} v(xcascode.ota_bias)={range_sel < 0.5 ? 0.7983 : 0.6823} v(xcascode.ota_tail)={range_sel < 0.5 ? 0.8051 : 0.8844}
+ v(xcascode.ota_mirror)={range_sel < 0.5 ? 0.2461 : 0.3207} v(xcascode.ota_out)={range_sel < 0.5 ? 0.2501 : 0.3266} v(xcascode.xc_ota.1)={range_sel < 0.5 ? 0.2501 : 0.3266} v(xcascode.shift_main_n)=3.3
+ v(xcascode.shift_main)=7.237e-11 v(xcascode.shift_dump_n)=3.3 v(xcascode.shift_dump)=7.306e-11 v(xcascode.on_main)=-1.192e-07
+ v(xcascode.on_dump)=-1.078e-07 v(xcascode.lift_main)={range_sel < 0.5 ? 0.8729 : 1.108} v(xcascode.pass_main)={range_sel < 0.5 ? 0.8729 : 1.108} v(xcascode.lift_dump)={range_sel < 0.5 ? 0.8756 : 1.061}
+ v(xcascode.pass_dump)={range_sel < 0.5 ? 0.8756 : 1.061} v(xcascode.xc_comp_main.1)={range_sel < 0.5 ? 1.319 : 1.587} v(xcascode.comp_main)=-1.448e-10 v(xcascode.xr_comp_main.dt)=0
+ v(xcascode.xc_comp_dump.1)={range_sel < 0.5 ? 0.8543 : 0.8914} v(xcascode.comp_dump)=-1.424e-10 v(xcascode.xr_comp_dump.dt)=0 v(xarray.net_52_77_238_58)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(swb14)=1.2e-12 v(xarray.net_52_77_20_18)={range_sel < 0.5 ? 0.359 : 0.342} v(sw9)=1.2 v(xarray.net_122_37_66_98)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_157_17_98_18)={range_sel < 0.5 ? 0.3589 : 0.3417} v(sw11)=1.2 v(xarray.net_104_97_238_58)={range_sel < 0.5 ? 0.359 : 0.3419} v(swb6)=1.2e-12
+ v(xarray.net_191_97_66_98)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_226_77_129_38)={range_sel < 0.5 ? 0.3591 : 0.342} v(swb12)=1.2e-12 v(xarray.net_35_37_51_38)={range_sel < 0.5 ? 0.3592 : 0.3424}
+ v(swb10)=1.2e-12 v(xarray.net_70_17_254_18)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_52_77_207_38)={range_sel < 0.5 ? 0.3589 : 0.3417} v(sw16)=1.2
+ v(xarray.net_157_17_20_18)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_139_77_129_38)={range_sel < 0.5 ? 0.3593 : 0.3429} v(swb13)=1.2e-12 v(xarray.net_17_97_66_98)={range_sel < 0.5 ? 0.359 : 0.3418}
+ v(xarray.net_122_37_144_98)={range_sel < 0.5 ? 0.3589 : 0.3417} v(swb15)=1.2e-12 v(xarray.net_139_77_222_98)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_226_77_144_98)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_261_57_66_98)={range_sel < 0.5 ? 0.359 : 0.3418} v(swb18)=1.2e-12 v(xarray.net_278_97_113_78)={range_sel < 0.5 ? 0.359 : 0.3419} v(sw4)=1.2
+ v(xarray.net_209_37_207_38)={range_sel < 0.5 ? 0.3592 : 0.3426} v(xarray.net_174_57_66_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_52_77_35_78)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_52_77_66_98)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(xarray.net_17_97_98_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_278_97_144_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(sw12)=1.2 v(xarray.net_122_37_51_38)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_157_17_82_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(sw8)=1.2 v(xarray.net_104_97_222_98)={range_sel < 0.5 ? 0.3589 : 0.3418} v(swb8)=1.2e-12
+ v(xarray.net_191_97_51_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_226_77_113_78)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_244_17_113_78)={range_sel < 0.5 ? 0.3593 : 0.3429} v(swb11)=1.2e-12
+ v(xarray.net_191_97_35_78)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_174_57_35_78)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_139_77_113_78)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_52_77_98_18)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_17_97_51_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_122_37_129_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_139_77_207_38)={range_sel < 0.5 ? 0.3591 : 0.342} v(xarray.net_278_97_191_78)={range_sel < 0.5 ? 0.3591 : 0.3424}
+ v(xarray.net_209_37_144_98)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_278_97_254_18)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_52_77_51_38)={range_sel < 0.5 ? 0.359 : 0.3419} v(sw5)=1.2
+ v(xarray.net_209_37_98_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(swb3)=1.2e-12 v(xarray.net_278_97_129_38)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_17_97_82_58)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(swb2)=1.2e-12 v(xarray.net_174_57_113_78)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_157_17_66_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(swb7)=1.2e-12
+ v(xarray.net_87_57_113_78)={range_sel < 0.5 ? 0.359 : 0.3421} v(sw6)=1.2 v(xarray.net_104_97_207_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(sw17)=1.2
+ v(xarray.net_261_57_144_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_191_97_20_18)={range_sel < 0.5 ? 0.359 : 0.342} v(sw3)=1.2 v(xarray.net_174_57_144_98)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(swb17)=1.2e-12 v(xarray.net_174_57_20_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_278_97_20_18)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_52_77_82_58)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_244_17_51_38)={range_sel < 0.5 ? 0.3591 : 0.3421} v(sw7)=1.2 v(xarray.net_122_37_113_78)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_139_77_98_18)={range_sel < 0.5 ? 0.3589 : 0.3416}
+ v(sw14)=1.2 v(xarray.net_191_97_254_18)={range_sel < 0.5 ? 0.3592 : 0.3425} v(swb16)=1.2e-12 v(xarray.net_261_57_254_18)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_209_37_129_38)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_209_37_82_58)={range_sel < 0.5 ? 0.359 : 0.342} v(sw18)=1.2 v(xarray.net_35_37_238_58)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(xarray.net_104_97_144_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_104_97_98_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_261_57_129_38)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_174_57_129_38)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_70_17_113_78)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_244_17_35_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_35_37_35_78)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_104_97_20_18)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(sw1)=1.2 v(xarray.net_157_17_144_98)={range_sel < 0.5 ? 0.359 : 0.3418} v(sw10)=1.2 v(xarray.net_70_17_144_98)={range_sel < 0.5 ? 0.359 : 0.3418}
+ v(xarray.net_139_77_82_58)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_87_57_144_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_209_37_66_98)={range_sel < 0.5 ? 0.3588 : 0.3412} v(xarray.net_87_57_254_18)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_244_17_254_18)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_157_17_254_18)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_35_37_222_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_104_97_129_38)={range_sel < 0.5 ? 0.3592 : 0.3425}
+ v(xarray.net_104_97_82_58)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_17_97_238_58)={range_sel < 0.5 ? 0.3589 : 0.3418} v(xarray.net_139_77_66_98)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_35_37_144_98)={range_sel < 0.5 ? 0.3593 : 0.3428}
+ v(xarray.net_70_17_129_38)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_209_37_51_38)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_87_57_129_38)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_52_77_144_98)={range_sel < 0.5 ? 0.3593 : 0.3428}
+ v(xarray.net_35_37_207_38)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_244_17_191_78)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_104_97_66_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(sw15)=1.2
+ v(xarray.net_17_97_222_98)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_139_77_51_38)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_35_37_129_38)={range_sel < 0.5 ? 0.3591 : 0.3424} v(xarray.net_191_97_113_78)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_261_57_113_78)={range_sel < 0.5 ? 0.3589 : 0.3416} v(xarray.net_52_77_129_38)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_226_77_254_18)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_35_37_98_18)={range_sel < 0.5 ? 0.3592 : 0.3425}
+ v(xarray.net_104_97_51_38)={range_sel < 0.5 ? 0.3591 : 0.342} v(sw13)=1.2 v(xarray.net_17_97_207_38)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_226_77_191_78)={range_sel < 0.5 ? 0.3589 : 0.3416}
+ v(xarray.net_209_37_113_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_139_77_191_78)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_139_77_254_18)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_35_37_113_78)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_191_97_144_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_35_37_82_58)={range_sel < 0.5 ? 0.3592 : 0.3424} v(xarray.net_157_17_113_78)={range_sel < 0.5 ? 0.3592 : 0.3423} v(xarray.net_191_97_176_18)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_209_37_254_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_17_97_144_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_122_37_254_18)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_244_17_20_18)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_122_37_191_78)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_104_97_113_78)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_174_57_254_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_139_77_35_78)={range_sel < 0.5 ? 0.359 : 0.3418}
+ v(xarray.net_191_97_129_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_35_37_66_98)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_226_77_35_78)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_191_97_160_58)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_17_97_129_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_278_97_176_18)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_104_97_254_18)={range_sel < 0.5 ? 0.359 : 0.3421} v(swb9)=1.2e-12
+ v(xarray.net_174_57_191_78)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_139_77_20_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(swb4)=1.2e-12 v(xarray.net_87_57_191_78)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_226_77_20_18)={range_sel < 0.5 ? 0.3592 : 0.3424} v(xarray.net_244_17_176_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_278_97_160_58)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_122_37_35_78)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_174_57_176_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(swb5)=1.2e-12 v(xarray.net_87_57_176_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_244_17_160_58)={range_sel < 0.5 ? 0.3588 : 0.3413}
+ v(xarray.net_261_57_35_78)={range_sel < 0.5 ? 0.3592 : 0.3427} v(xarray.net_70_17_191_78)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_226_77_176_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_52_77_254_18)={range_sel < 0.5 ? 0.359 : 0.3417}
+ v(xarray.net_139_77_176_18)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_122_37_20_18)={range_sel < 0.5 ? 0.3592 : 0.3424} v(xarray.net_174_57_160_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(sw2)=1.2
+ v(xarray.net_87_57_160_58)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_261_57_20_18)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_70_17_176_18)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_226_77_160_58)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_139_77_160_58)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_209_37_191_78)={range_sel < 0.5 ? 0.3591 : 0.3421} v(swb0)=1.2e-12 v(xarray.xcell_r08_c08_common)={range_sel < 0.5 ? 0.3592 : 0.3425}
+ v(xarray.net_70_17_35_78)={range_sel < 0.5 ? 0.3588 : 0.3413} v(xarray.net_35_37_254_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_35_37_191_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_17_97_113_78)={range_sel < 0.5 ? 0.3589 : 0.3416}
+ v(xarray.net_70_17_160_58)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_52_77_113_78)={range_sel < 0.5 ? 0.359 : 0.342} v(swb1)=1.2e-12 v(xarray.net_70_17_20_18)={range_sel < 0.5 ? 0.3591 : 0.3422}
+ v(xarray.net_191_97_191_78)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_261_57_191_78)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_17_97_254_18)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_104_97_191_78)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_35_37_20_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_261_57_176_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_157_17_191_78)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_261_57_51_38)={range_sel < 0.5 ? 0.3591 : 0.342}
+ v(xarray.net_191_97_222_98)={range_sel < 0.5 ? 0.3593 : 0.3428} v(xarray.net_261_57_160_58)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_278_97_238_58)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_157_17_176_18)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_191_97_238_58)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_244_17_238_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_87_57_35_78)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_191_97_207_38)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(xarray.net_70_17_51_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_278_97_222_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_174_57_238_58)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_157_17_160_58)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_87_57_238_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_244_17_222_98)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_87_57_20_18)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_226_77_238_58)={range_sel < 0.5 ? 0.3591 : 0.342}
+ v(xarray.net_191_97_98_18)={range_sel < 0.5 ? 0.3591 : 0.3424} v(xarray.net_139_77_238_58)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_278_97_207_38)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_209_37_35_78)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_122_37_176_18)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_174_57_222_98)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_17_97_191_78)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_87_57_222_98)={range_sel < 0.5 ? 0.3589 : 0.3417}
+ v(xarray.net_244_17_207_38)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_70_17_238_58)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_52_77_191_78)={range_sel < 0.5 ? 0.3589 : 0.3413} v(xarray.net_226_77_222_98)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(xarray.net_191_97_82_58)={range_sel < 0.5 ? 0.3589 : 0.3415} v(xarray.net_209_37_20_18)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_278_97_98_18)={range_sel < 0.5 ? 0.3589 : 0.3415} v(xarray.net_122_37_160_58)={range_sel < 0.5 ? 0.3589 : 0.3416}
+ v(xarray.net_174_57_207_38)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_87_57_207_38)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_209_37_176_18)={range_sel < 0.5 ? 0.3592 : 0.3426} v(xarray.net_244_17_98_18)={range_sel < 0.5 ? 0.3592 : 0.3425}
+ v(xarray.net_70_17_222_98)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_226_77_207_38)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_278_97_82_58)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_174_57_98_18)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_87_57_51_38)={range_sel < 0.5 ? 0.3593 : 0.3429} v(xarray.net_87_57_98_18)={range_sel < 0.5 ? 0.3593 : 0.3428} v(xarray.net_209_37_160_58)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_244_17_82_58)={range_sel < 0.5 ? 0.3591 : 0.3423}
+ v(xarray.net_70_17_207_38)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_226_77_98_18)={range_sel < 0.5 ? 0.3593 : 0.3428} v(xarray.net_104_97_176_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_278_97_66_98)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_261_57_238_58)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_174_57_82_58)={range_sel < 0.5 ? 0.3591 : 0.3424} v(xarray.net_87_57_82_58)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_244_17_66_98)={range_sel < 0.5 ? 0.3591 : 0.3421}
+ v(xarray.net_157_17_35_78)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_70_17_98_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_226_77_82_58)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_104_97_160_58)={range_sel < 0.5 ? 0.359 : 0.3419}
+ v(xarray.net_17_97_35_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_278_97_51_38)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_261_57_222_98)={range_sel < 0.5 ? 0.3592 : 0.3424} v(xarray.net_157_17_238_58)={range_sel < 0.5 ? 0.359 : 0.3418}
+ v(xarray.net_35_37_176_18)={range_sel < 0.5 ? 0.359 : 0.3417} v(xarray.net_87_57_66_98)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_52_77_176_18)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_70_17_82_58)={range_sel < 0.5 ? 0.359 : 0.3417}
+ v(xarray.net_226_77_66_98)={range_sel < 0.5 ? 0.3592 : 0.3424} v(xarray.net_17_97_20_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_261_57_207_38)={range_sel < 0.5 ? 0.3592 : 0.3426} v(xarray.net_174_57_51_38)={range_sel < 0.5 ? 0.3589 : 0.3416}
+ v(xarray.net_157_17_222_98)={range_sel < 0.5 ? 0.359 : 0.3421} v(xarray.net_35_37_160_58)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_52_77_160_58)={range_sel < 0.5 ? 0.3592 : 0.3425} v(xarray.net_70_17_66_98)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_226_77_51_38)={range_sel < 0.5 ? 0.3589 : 0.3417} v(xarray.net_261_57_98_18)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_157_17_207_38)={range_sel < 0.5 ? 0.3593 : 0.3429} v(xarray.net_17_97_176_18)={range_sel < 0.5 ? 0.3592 : 0.3424}
+ v(xarray.net_261_57_82_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_122_37_222_98)={range_sel < 0.5 ? 0.359 : 0.342} v(xarray.net_157_17_51_38)={range_sel < 0.5 ? 0.3591 : 0.3423} v(xarray.net_209_37_238_58)={range_sel < 0.5 ? 0.359 : 0.342}
+ v(xarray.net_122_37_238_58)={range_sel < 0.5 ? 0.3591 : 0.3421} v(xarray.net_17_97_160_58)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_122_37_207_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_209_37_222_98)={range_sel < 0.5 ? 0.359 : 0.3421}
+ v(xarray.net_278_97_35_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_122_37_98_18)={range_sel < 0.5 ? 0.359 : 0.3419} v(xarray.net_104_97_35_78)={range_sel < 0.5 ? 0.359 : 0.3418} v(xarray.net_244_17_144_98)={range_sel < 0.5 ? 0.3592 : 0.3425}
+ v(xarray.net_122_37_82_58)={range_sel < 0.5 ? 0.3593 : 0.3428} v(xarray.net_244_17_129_38)={range_sel < 0.5 ? 0.3591 : 0.3422} v(xarray.net_52_77_222_98)={range_sel < 0.5 ? 0.3591 : 0.3423} v(sw0)=1.2
+ v(state)=0
