* =============================================================================
* nodeset_mismatch.inc   Start values of every node, generated
* =============================================================================

* Written by tools/nodeset.py from the initial solution of the mismatch testbenches at the typical corner, sample 1.
* Do not edit. Regenerate with `make nodesets` after a change of the cells.
.nodeset v(vdd)=1.2 v(vddo)=3.3 v(idump)=3.3 v(iref)=0.4334
+ v(laser_pin)=1.5 v(iout)=1.5 v(range)={range_sel < 0.5 ? 0 : 1.2} v(xbias.nref)=0.12
+ v(xbias.ncopy)=0.1226 v(xbias.pgate)=0.6375 v(xbias.pdio)=1.08 v(xbias.pleg)=1.08
+ v(xbias.sref)={range_sel < 0.5 ? 0.3657 : 0.3681} v(xbias.rep_dl)=1.08 v(xbias.rep_gate)=0.4003 v(xbias.rep_l)=1.08
+ v(vsum_ref)=0.3653 v(xbias.tail)={range_sel < 0.5 ? 0.9402 : 0.9414} v(xbias.aid)=1.2 v(xbias.nbias)=0.8167
+ v(xbias.good)=1.165 v(xbias.win_lo)={range_sel < 0.5 ? 0.04347 : 0.06933} v(xbias.win_hi)={range_sel < 0.5 ? 1.08 : 1.1} v(xbias.aid_det)=1.187
+ v(xbias.rep_edge)=0.1209 v(xbias.rep_top)=0.1335 v(xbias.xr_margin.dt)=0 v(xbias.xc_ref.1)=0.3653
+ v(xbias.xref0.common)={range_sel < 0.5 ? 0.3599 : 0.3454} v(vbn_leg)={range_sel < 0.5 ? 0.2532 : 0.3651} v(xbias.xref1.common)={range_sel < 0.5 ? 0.3598 : 0.345} v(xbias.xref2.common)={range_sel < 0.5 ? 0.3598 : 0.3451}
+ v(xbias.xref3.common)={range_sel < 0.5 ? 0.3596 : 0.3443} v(xbias.xref4.common)={range_sel < 0.5 ? 0.3597 : 1.464e-06} v(xbias.range_n)={range_sel < 0.5 ? 1.2 : 9.263e-08} v(xbias.xref5.common)={range_sel < 0.5 ? 0.36 : 1.392e-06}
+ v(xbias.xref6.common)={range_sel < 0.5 ? 0.36 : 1.298e-06} v(xbias.xref7.common)={range_sel < 0.5 ? 0.3599 : 1.616e-06} v(xbias.xref8.common)={range_sel < 0.5 ? 0.3599 : 1.22e-06} v(xbias.xref9.common)={range_sel < 0.5 ? 0.3599 : 1.271e-06}
+ v(xbias.xref10.common)={range_sel < 0.5 ? 0.3598 : 1.183e-06} v(xbias.xref11.common)={range_sel < 0.5 ? 0.3599 : 1.356e-06} v(xbias.xref12.common)={range_sel < 0.5 ? 0.3599 : 1.451e-06} v(xbias.xref13.common)={range_sel < 0.5 ? 0.3598 : 1.281e-06}
+ v(xbias.xref14.common)={range_sel < 0.5 ? 0.3598 : 1.257e-06} v(xbias.xref15.common)={range_sel < 0.5 ? 0.3598 : 1.083e-06} v(xbias.mirror)={range_sel < 0.5 ? 0.2899 : 0.3995} v(xbias.mirror_extra)={range_sel < 0.5 ? 0.2899 : 1.328e-06}
+ v(xbias.xc_vbn.1)={range_sel < 0.5 ? 0.2532 : 0.3651} v(vbn)={range_sel < 0.5 ? 0.2532 : 0.3651} v(track)=1.2 v(xbias.track_n)=8.676e-08
+ v(xbias.sref_low_n)=9.955e-08 v(xbias.sref_low)=1.2 v(xbias.started)=1.2 v(xbias.good_n)=1.985e-07
+ v(xbias.started_n)=1.937e-08 v(xbias.xnor_st1.net1)=1.2 v(xbias.xnor_st2.net1)=0.0543 v(xbias.far_below)=8.08e-07
+ v(xbias.regulated)=1.2 v(xbias.xnor_reg.net1)=1.2 v(xbias.range_b)={range_sel < 0.5 ? 1.2 : 7.547e-08} v(xbias.range_rc)={range_sel < 0.5 ? 1.199 : 3.058e-06}
+ v(xbias.xr_delay.dt)=0 v(xbias.xc_delay.1)={range_sel < 0.5 ? 1.199 : 3.058e-06} v(xbias.range_d)={range_sel < 0.5 ? 8.391e-08 : 1.2} v(xbias.xxor_edge.net1)={range_sel < 0.5 ? 1.2 : 9.053e-09}
+ v(xbias.edge)=1.091e-07 v(xbias.xxor_edge.net3)=6.287e-08 v(xbias.xxor_edge.net6)={range_sel < 0.5 ? 1.2 : 0.04635} v(xbias.xxor_edge.net5)={range_sel < 0.5 ? 1.2 : 0.08717}
+ v(xbias.regulated_rc)=1.199 v(xbias.xr_settle.dt)=0 v(xbias.xc_settle.1)=1.199 v(xbias.lost)=5.952e-08
+ v(xbias.regulated_n)=7.059e-08 v(xbias.release)=1.2 v(xbias.xnor_rel.net1)=1.2 v(xbias.hold)=1.97e-08
+ v(clear_n)=1.2 v(xbias.xnor_h1.net1)=0.04795 v(xbias.xnor_h2.net2)=1.2 v(xbias.xnor_h2.net3)=1.2
+ v(xbias.xc_release.1)=1.2 v(xbias.xc_hold.1)=1.97e-08 v(xbias.xc_hold_n.1)=1.2 v(ibias_main)=1.974
+ v(ibias_dump)=1.979 v(xbias.pfloor)=2.369 v(vfl)=1.683 v(xbias.xc_good.1)=1.165
+ v(xbias.bias_good)=1.2 v(pd)=0.005021 v(xota_main.vbn)=0.9577 v(xota_main.vcn)=1.38
+ v(xota_main.vcl)=1.346 v(xota_main.xr3.dt)=0 v(xota_main.vcp)=1.324 v(xota_main.tail)=1.662
+ v(xota_main.sa)=1.446 v(xota_main.xr1.dt)=0 v(xota_main.sb)=1.444 v(xota_main.xr2.dt)=0
+ v(xota_main.fa)={range_sel < 0.5 ? 0.404 : 0.4062} v(sum)=0.3689 v(xota_main.fb)=0.4089 v(gate_main)={range_sel < 0.5 ? 1.32 : 1.586}
+ v(xota_main.db)=1.978 v(xota_main.pb)=2.69 v(xota_main.pa)=2.693 v(xota_main.tailx)=1.085
+ v(xota_main.ax)=0.6766 v(xota_main.bx)=3.148 v(xota_dump.vbn)=0.9547 v(xota_dump.vcn)=1.371
+ v(xota_dump.vcl)=1.337 v(xota_dump.xr3.dt)=0 v(xota_dump.vcp)=1.318 v(xota_dump.tail)={range_sel < 0.5 ? 1.667 : 1.66}
+ v(xota_dump.sa)={range_sel < 0.5 ? 1.459 : 1.449} v(xota_dump.xr1.dt)=0 v(xota_dump.sb)={range_sel < 0.5 ? 1.447 : 1.444} v(xota_dump.xr2.dt)=0
+ v(xota_dump.fa)={range_sel < 0.5 ? 0.3926 : 0.3945} v(dmp)={range_sel < 0.5 ? 0.392 : 0.379} v(xota_dump.fb)={range_sel < 0.5 ? 0.4086 : 0.4073} v(gate_dump)={range_sel < 0.5 ? 0.847 : 0.8879}
+ v(xota_dump.db)={range_sel < 0.5 ? 1.993 : 1.989} v(xota_dump.pb)={range_sel < 0.5 ? 2.682 : 2.684} v(xota_dump.pa)={range_sel < 0.5 ? 2.681 : 2.683} v(xota_dump.tailx)={range_sel < 0.5 ? 1.089 : 1.087}
+ v(xota_dump.ax)={range_sel < 0.5 ? 0.6566 : 0.6647} v(xota_dump.bx)={range_sel < 0.5 ? 3.155 : 3.135} v(xcascode.floor_mid)=0.9802 v(xcascode.clk_n)=1.2
+ v(xcascode.delay_in)=1.8e-07 v(xcascode.delay_rc)=3.445e-06 v(xcascode.xr_delay.dt)=0 v(xcascode.xc_delay.1)=3.445e-06
+ v(xcascode.clk_late_n)=1.2 v(xcascode.clk_late)=1.089e-07 v(xcascode.window_up_n)=1.2 v(xcascode.nand_up_a)=0.01646
+ v(xcascode.nand_up_b)=0.01646 v(xcascode.window_up)=7.773e-08 v(xcascode.window_down_n)=1.2 v(xcascode.nand_dn_a)=0.01461
+ v(xcascode.nand_dn_b)=0.01461 v(xcascode.window_down)=6.957e-08 v(xcascode.track_dir)=1.2 v(xcascode.track_a)=0.9206
+ v(xcascode.track_b)=0.02149 v(xcascode.hold_sum)=3.216e-06 v(xcascode.xr_sum_hold.dt)=0 v(xcascode.xc_sum_hold.1)=3.216e-06
+ v(xcascode.hold_sum_n)=1.2 v(xcascode.release_sum)=6.089e-08 v(xcascode.sink_sum)=0.3162 v(xcascode.hold_dmp)=4.695e-06
+ v(xcascode.xr_dmp_hold.dt)=0 v(xcascode.xc_dmp_hold.1)=4.695e-06 v(xcascode.hold_dmp_n)=1.2 v(xcascode.release_dmp)=6.608e-08
+ v(xcascode.sink_dmp)={range_sel < 0.5 ? 0.3328 : 0.3217} v(xcascode.drop_main)={range_sel < 0.5 ? 0.1004 : 0.1037} v(xcascode.drop_dump)={range_sel < 0.5 ? 0.1089 : 0.1012} v(xcascode.pv_leg)={range_sel < 0.5 ? 0.852 : 0.7569}
+ v(xcascode.pv_mirror)={range_sel < 0.5 ? 2.241 : 1.822} v(xcascode.vpv)={range_sel < 0.5 ? 1.994 : 2.272} v(xcascode.pv_gate)={range_sel < 0.5 ? 1.226 : 1.426} v(xcascode.pv_foot)=0.3633
+ v(xcascode.xc_vpv.1)={range_sel < 0.5 ? 1.994 : 2.272} v(xcascode.ota_bias)={range_sel < 0.5 ? 0.7976 : 0.682} v(xcascode.ota_tail)={range_sel < 0.5 ? 0.8009 : 0.8796} v(xcascode.ota_mirror)={range_sel < 0.5 ? 0.2484 : 0.3229}
+ v(xcascode.ota_out)={range_sel < 0.5 ? 0.2515 : 0.3281} v(xcascode.xc_ota.1)={range_sel < 0.5 ? 0.2515 : 0.3281} v(xcascode.shift_main_n)=3.3 v(xcascode.shift_main)=7.369e-11
+ v(xcascode.shift_dump_n)=3.3 v(xcascode.shift_dump)=7.305e-11 v(xcascode.on_main)=6.747e-10 v(xcascode.on_dump)=6.732e-10
+ v(xcascode.lift_main)=0.001254 v(xcascode.pass_main)=0.001254 v(xcascode.lift_dump)=0.001269 v(xcascode.pass_dump)=0.001269
+ v(xcascode.xc_comp_main.1)={range_sel < 0.5 ? 1.32 : 1.586} v(xcascode.comp_main)=-3.115e-80 v(xcascode.xr_comp_main.dt)=0 v(xcascode.xc_comp_dump.1)={range_sel < 0.5 ? 0.847 : 0.8879}
+ v(xcascode.comp_dump)=-1.111e-80 v(xcascode.xr_comp_dump.dt)=0 v(xarray.net_52_77_238_58)={range_sel < 0.5 ? 0.3633 : 0.3461} v(swb14)=0
+ v(xarray.net_52_77_20_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(sw9)=1.2 v(xarray.net_122_37_66_98)={range_sel < 0.5 ? 0.3634 : 0.3466} v(xarray.net_157_17_98_18)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(sw11)=1.2 v(xarray.net_104_97_238_58)={range_sel < 0.5 ? 0.3633 : 0.3461} v(swb6)=0 v(xarray.net_191_97_66_98)={range_sel < 0.5 ? 0.3631 : 0.3455}
+ v(xarray.net_226_77_129_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(swb12)=0 v(xarray.net_35_37_51_38)={range_sel < 0.5 ? 0.3634 : 0.3464} v(swb10)=0
+ v(xarray.net_70_17_254_18)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_52_77_207_38)={range_sel < 0.5 ? 0.3633 : 0.3462} v(sw16)=1.2 v(xarray.net_157_17_20_18)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_139_77_129_38)={range_sel < 0.5 ? 0.3633 : 0.3463} v(swb13)=0 v(xarray.net_17_97_66_98)={range_sel < 0.5 ? 0.3631 : 0.3456} v(xarray.net_122_37_144_98)={range_sel < 0.5 ? 0.3632 : 0.3461}
+ v(swb15)=0 v(xarray.net_139_77_222_98)={range_sel < 0.5 ? 0.3631 : 0.3457} v(xarray.net_226_77_144_98)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_261_57_66_98)={range_sel < 0.5 ? 0.3631 : 0.3457}
+ v(swb18)=0 v(xarray.net_278_97_113_78)={range_sel < 0.5 ? 0.3632 : 0.3458} v(sw4)=1.2 v(xarray.net_209_37_207_38)={range_sel < 0.5 ? 0.3631 : 0.3455}
+ v(xarray.net_174_57_66_98)={range_sel < 0.5 ? 0.3634 : 0.3467} v(xarray.net_52_77_35_78)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_52_77_66_98)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_17_97_98_18)={range_sel < 0.5 ? 0.3632 : 0.3459}
+ v(xarray.net_278_97_144_98)={range_sel < 0.5 ? 0.3632 : 0.346} v(sw12)=1.2 v(xarray.net_122_37_51_38)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_157_17_82_58)={range_sel < 0.5 ? 0.3631 : 0.3455}
+ v(sw8)=1.2 v(xarray.net_104_97_222_98)={range_sel < 0.5 ? 0.3631 : 0.3454} v(swb8)=0 v(xarray.net_191_97_51_38)={range_sel < 0.5 ? 0.3634 : 0.3464}
+ v(xarray.net_226_77_113_78)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_244_17_113_78)={range_sel < 0.5 ? 0.3632 : 0.3459} v(swb11)=0 v(xarray.net_191_97_35_78)={range_sel < 0.5 ? 0.3631 : 0.3456}
+ v(xarray.net_174_57_35_78)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_139_77_113_78)={range_sel < 0.5 ? 0.3632 : 0.3462} v(xarray.net_52_77_98_18)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_17_97_51_38)={range_sel < 0.5 ? 0.3631 : 0.3457}
+ v(xarray.net_122_37_129_38)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_139_77_207_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_278_97_191_78)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_209_37_144_98)={range_sel < 0.5 ? 0.3632 : 0.3461}
+ v(xarray.net_278_97_254_18)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_52_77_51_38)={range_sel < 0.5 ? 0.3633 : 0.3464} v(sw5)=1.2 v(xarray.net_209_37_98_18)={range_sel < 0.5 ? 0.3632 : 0.3457}
+ v(swb3)=0 v(xarray.net_278_97_129_38)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_17_97_82_58)={range_sel < 0.5 ? 0.3633 : 0.3463} v(swb2)=0
+ v(xarray.net_174_57_113_78)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_157_17_66_98)={range_sel < 0.5 ? 0.3634 : 0.3464} v(swb7)=0 v(xarray.net_87_57_113_78)={range_sel < 0.5 ? 0.3634 : 0.3464}
+ v(sw6)=1.2 v(xarray.net_104_97_207_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(sw17)=1.2 v(xarray.net_261_57_144_98)={range_sel < 0.5 ? 0.3634 : 0.3464}
+ v(xarray.net_191_97_20_18)={range_sel < 0.5 ? 0.3634 : 0.3466} v(sw3)=1.2 v(xarray.net_174_57_144_98)={range_sel < 0.5 ? 0.3634 : 0.3467} v(swb17)=0
+ v(xarray.net_174_57_20_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_278_97_20_18)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_52_77_82_58)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_244_17_51_38)={range_sel < 0.5 ? 0.3631 : 0.3458}
+ v(sw7)=1.2 v(xarray.net_122_37_113_78)={range_sel < 0.5 ? 0.3633 : 0.346} v(xarray.net_139_77_98_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(sw14)=1.2
+ v(xarray.net_191_97_254_18)={range_sel < 0.5 ? 0.3632 : 0.3461} v(swb16)=0 v(xarray.net_261_57_254_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_209_37_129_38)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_209_37_82_58)={range_sel < 0.5 ? 0.3632 : 0.346} v(sw18)=1.2 v(xarray.net_35_37_238_58)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_104_97_144_98)={range_sel < 0.5 ? 0.3634 : 0.3465}
+ v(xarray.net_104_97_98_18)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_261_57_129_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_174_57_129_38)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_70_17_113_78)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_244_17_35_78)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_35_37_35_78)={range_sel < 0.5 ? 0.3633 : 0.3459} v(xarray.net_104_97_20_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(sw1)=1.2
+ v(xarray.net_157_17_144_98)={range_sel < 0.5 ? 0.3633 : 0.3465} v(sw10)=1.2 v(xarray.net_70_17_144_98)={range_sel < 0.5 ? 0.3634 : 0.3466} v(xarray.net_139_77_82_58)={range_sel < 0.5 ? 0.3632 : 0.3457}
+ v(xarray.net_87_57_144_98)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_209_37_66_98)={range_sel < 0.5 ? 0.3634 : 0.3467} v(xarray.net_87_57_254_18)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_244_17_254_18)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_157_17_254_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_35_37_222_98)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_104_97_129_38)={range_sel < 0.5 ? 0.3631 : 0.3459} v(xarray.net_104_97_82_58)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_17_97_238_58)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_139_77_66_98)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_35_37_144_98)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_70_17_129_38)={range_sel < 0.5 ? 0.3632 : 0.3461}
+ v(xarray.net_209_37_51_38)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_87_57_129_38)={range_sel < 0.5 ? 0.3633 : 0.3464} v(xarray.net_52_77_144_98)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_35_37_207_38)={range_sel < 0.5 ? 0.3632 : 0.3458}
+ v(xarray.net_244_17_191_78)={range_sel < 0.5 ? 0.363 : 0.3451} v(xarray.net_104_97_66_98)={range_sel < 0.5 ? 0.3634 : 0.3465} v(sw15)=1.2 v(xarray.net_17_97_222_98)={range_sel < 0.5 ? 0.3633 : 0.3464}
+ v(xarray.net_139_77_51_38)={range_sel < 0.5 ? 0.3631 : 0.3455} v(xarray.net_35_37_129_38)={range_sel < 0.5 ? 0.3634 : 0.3463} v(xarray.net_191_97_113_78)={range_sel < 0.5 ? 0.3632 : 0.3457} v(xarray.net_261_57_113_78)={range_sel < 0.5 ? 0.3633 : 0.3464}
+ v(xarray.net_52_77_129_38)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_226_77_254_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_35_37_98_18)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_104_97_51_38)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(sw13)=1.2 v(xarray.net_17_97_207_38)={range_sel < 0.5 ? 0.3633 : 0.3464} v(xarray.net_226_77_191_78)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_209_37_113_78)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_139_77_191_78)={range_sel < 0.5 ? 0.3633 : 0.3465} v(xarray.net_139_77_254_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_35_37_113_78)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_191_97_144_98)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_35_37_82_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_157_17_113_78)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_191_97_176_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_209_37_254_18)={range_sel < 0.5 ? 0.3631 : 0.3457}
+ v(xarray.net_17_97_144_98)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_122_37_254_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_244_17_20_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_122_37_191_78)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_104_97_113_78)={range_sel < 0.5 ? 0.3633 : 0.346} v(xarray.net_174_57_254_18)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_139_77_35_78)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_191_97_129_38)={range_sel < 0.5 ? 0.3631 : 0.3458}
+ v(xarray.net_35_37_66_98)={range_sel < 0.5 ? 0.3631 : 0.3456} v(xarray.net_226_77_35_78)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_191_97_160_58)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_17_97_129_38)={range_sel < 0.5 ? 0.3634 : 0.3465}
+ v(xarray.net_278_97_176_18)={range_sel < 0.5 ? 0.3631 : 0.3458} v(xarray.net_104_97_254_18)={range_sel < 0.5 ? 0.3631 : 0.3457} v(swb9)=0 v(xarray.net_174_57_191_78)={range_sel < 0.5 ? 0.3633 : 0.3461}
+ v(xarray.net_139_77_20_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(swb4)=0 v(xarray.net_87_57_191_78)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_226_77_20_18)={range_sel < 0.5 ? 0.3631 : 0.3457}
+ v(xarray.net_244_17_176_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_278_97_160_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_122_37_35_78)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_174_57_176_18)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(swb5)=0 v(xarray.net_87_57_176_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_244_17_160_58)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_261_57_35_78)={range_sel < 0.5 ? 0.3632 : 0.3462}
+ v(xarray.net_70_17_191_78)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_226_77_176_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_52_77_254_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_139_77_176_18)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_122_37_20_18)={range_sel < 0.5 ? 0.3631 : 0.3458} v(xarray.net_174_57_160_58)={range_sel < 0.5 ? 0.3634 : 0.3466} v(sw2)=1.2 v(xarray.net_87_57_160_58)={range_sel < 0.5 ? 0.363 : 0.3454}
+ v(xarray.net_261_57_20_18)={range_sel < 0.5 ? 0.3633 : 0.3465} v(xarray.net_70_17_176_18)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_226_77_160_58)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_139_77_160_58)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_209_37_191_78)={range_sel < 0.5 ? 0.3633 : 0.3463} v(swb0)=0 v(xarray.xcell_r08_c08_common)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_70_17_35_78)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_35_37_254_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_35_37_191_78)={range_sel < 0.5 ? 0.3634 : 0.3466} v(xarray.net_17_97_113_78)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_70_17_160_58)={range_sel < 0.5 ? 0.3632 : 0.3458}
+ v(xarray.net_52_77_113_78)={range_sel < 0.5 ? 0.3634 : 0.3464} v(swb1)=0 v(xarray.net_70_17_20_18)={range_sel < 0.5 ? 0.3633 : 0.3465} v(xarray.net_191_97_191_78)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_261_57_191_78)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_17_97_254_18)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_104_97_191_78)={range_sel < 0.5 ? 0.3634 : 0.3467} v(xarray.net_35_37_20_18)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_261_57_176_18)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_157_17_191_78)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_261_57_51_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_191_97_222_98)={range_sel < 0.5 ? 0.3634 : 0.3467}
+ v(xarray.net_261_57_160_58)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_278_97_238_58)={range_sel < 0.5 ? 0.3633 : 0.346} v(xarray.net_157_17_176_18)={range_sel < 0.5 ? 0.3635 : 0.3469} v(xarray.net_191_97_238_58)={range_sel < 0.5 ? 0.3632 : 0.3459}
+ v(xarray.net_244_17_238_58)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_87_57_35_78)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_191_97_207_38)={range_sel < 0.5 ? 0.3631 : 0.3455} v(xarray.net_70_17_51_38)={range_sel < 0.5 ? 0.3631 : 0.3456}
+ v(xarray.net_278_97_222_98)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_174_57_238_58)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_157_17_160_58)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_87_57_238_58)={range_sel < 0.5 ? 0.3633 : 0.3465}
+ v(xarray.net_244_17_222_98)={range_sel < 0.5 ? 0.3633 : 0.3464} v(xarray.net_87_57_20_18)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_226_77_238_58)={range_sel < 0.5 ? 0.3634 : 0.3466} v(xarray.net_191_97_98_18)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_139_77_238_58)={range_sel < 0.5 ? 0.3629 : 0.345} v(xarray.net_278_97_207_38)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_209_37_35_78)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_122_37_176_18)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_174_57_222_98)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_17_97_191_78)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_87_57_222_98)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_244_17_207_38)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_70_17_238_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_52_77_191_78)={range_sel < 0.5 ? 0.3631 : 0.3455} v(xarray.net_226_77_222_98)={range_sel < 0.5 ? 0.3633 : 0.3464} v(xarray.net_191_97_82_58)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_209_37_20_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_278_97_98_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_122_37_160_58)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_174_57_207_38)={range_sel < 0.5 ? 0.3635 : 0.347}
+ v(xarray.net_87_57_207_38)={range_sel < 0.5 ? 0.3633 : 0.3461} v(xarray.net_209_37_176_18)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_244_17_98_18)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_70_17_222_98)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_226_77_207_38)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_278_97_82_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_174_57_98_18)={range_sel < 0.5 ? 0.3631 : 0.3457} v(xarray.net_87_57_51_38)={range_sel < 0.5 ? 0.3632 : 0.3459}
+ v(xarray.net_87_57_98_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_209_37_160_58)={range_sel < 0.5 ? 0.3631 : 0.3457} v(xarray.net_244_17_82_58)={range_sel < 0.5 ? 0.363 : 0.3453} v(xarray.net_70_17_207_38)={range_sel < 0.5 ? 0.3632 : 0.3459}
+ v(xarray.net_226_77_98_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_104_97_176_18)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_278_97_66_98)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_261_57_238_58)={range_sel < 0.5 ? 0.3632 : 0.3459}
+ v(xarray.net_174_57_82_58)={range_sel < 0.5 ? 0.3631 : 0.3456} v(xarray.net_87_57_82_58)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_244_17_66_98)={range_sel < 0.5 ? 0.3631 : 0.3455} v(xarray.net_157_17_35_78)={range_sel < 0.5 ? 0.3633 : 0.3464}
+ v(xarray.net_70_17_98_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_226_77_82_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_104_97_160_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_17_97_35_78)={range_sel < 0.5 ? 0.3632 : 0.346}
+ v(xarray.net_278_97_51_38)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_261_57_222_98)={range_sel < 0.5 ? 0.3634 : 0.3465} v(xarray.net_157_17_238_58)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_35_37_176_18)={range_sel < 0.5 ? 0.3633 : 0.3461}
+ v(xarray.net_87_57_66_98)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_52_77_176_18)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_70_17_82_58)={range_sel < 0.5 ? 0.363 : 0.3454} v(xarray.net_226_77_66_98)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_17_97_20_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_261_57_207_38)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_174_57_51_38)={range_sel < 0.5 ? 0.3634 : 0.3464} v(xarray.net_157_17_222_98)={range_sel < 0.5 ? 0.3633 : 0.3461}
+ v(xarray.net_35_37_160_58)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_52_77_160_58)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_70_17_66_98)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_226_77_51_38)={range_sel < 0.5 ? 0.3633 : 0.3462}
+ v(xarray.net_261_57_98_18)={range_sel < 0.5 ? 0.3633 : 0.3464} v(xarray.net_157_17_207_38)={range_sel < 0.5 ? 0.3631 : 0.3454} v(xarray.net_17_97_176_18)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_261_57_82_58)={range_sel < 0.5 ? 0.3634 : 0.3466}
+ v(xarray.net_122_37_222_98)={range_sel < 0.5 ? 0.3633 : 0.3463} v(xarray.net_157_17_51_38)={range_sel < 0.5 ? 0.3633 : 0.3462} v(xarray.net_209_37_238_58)={range_sel < 0.5 ? 0.3632 : 0.3458} v(xarray.net_122_37_238_58)={range_sel < 0.5 ? 0.3632 : 0.3461}
+ v(xarray.net_17_97_160_58)={range_sel < 0.5 ? 0.3633 : 0.346} v(xarray.net_122_37_207_38)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_209_37_222_98)={range_sel < 0.5 ? 0.3634 : 0.3463} v(xarray.net_278_97_35_78)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_122_37_98_18)={range_sel < 0.5 ? 0.3632 : 0.346} v(xarray.net_104_97_35_78)={range_sel < 0.5 ? 0.3631 : 0.3454} v(xarray.net_244_17_144_98)={range_sel < 0.5 ? 0.3632 : 0.3461} v(xarray.net_122_37_82_58)={range_sel < 0.5 ? 0.3633 : 0.3463}
+ v(xarray.net_244_17_129_38)={range_sel < 0.5 ? 0.3632 : 0.3459} v(xarray.net_52_77_222_98)={range_sel < 0.5 ? 0.3632 : 0.3458} v(sw0)=1.2 v(state)=0
