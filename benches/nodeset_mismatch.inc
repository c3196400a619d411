* =============================================================================
* nodeset_mismatch.inc   Start values of every node, generated
* =============================================================================

* Written by tools/nodeset.py from the initial solution of the mismatch testbench at the typical corner, sample 1.
* Do not edit. Regenerate with `make nodesets` after a change of the cells.
.nodeset v(vdd)=1.2 v(vddo)=3.3 v(idump)=3.3 v(iref)=0.4334
+ v(laser_pin)=1.5 v(iout)=1.5 v(range)=1.2 v(xbias.nref)=0.12
+ v(xbias.ncopy)=0.1226 v(xbias.pgate)=0.6375 v(xbias.pdio)=1.08 v(xbias.pleg)=1.08
+ v(xbias.sref)=0.3659 v(xbias.rep_dl)=1.08 v(xbias.rep_gate)=0.4003 v(xbias.rep_l)=1.08
+ v(vsum_ref)=0.3637 v(xbias.tail)=0.9399 v(xbias.aid)=1.2 v(xbias.nbias)=0.8204
+ v(xbias.good)=1.164 v(xbias.win_lo)=0.06752 v(xbias.win_hi)=1.104 v(xbias.aid_det)=1.187
+ v(xbias.rep_edge)=0.1201 v(xbias.rep_top)=0.1326 v(xbias.xr_margin.dt)=0 v(xbias.xc_ref.1)=0.3637
+ v(xbias.xref0.common)=0.3434 v(vbn)=0.3652 v(xbias.xref1.common)=0.343 v(xbias.xref2.common)=0.3431
+ v(xbias.xref3.common)=0.3423 v(xbias.xref4.common)=1.459e-06 v(xbias.range_n)=9.257e-08 v(xbias.xref5.common)=1.388e-06
+ v(xbias.xref6.common)=1.294e-06 v(xbias.xref7.common)=1.61e-06 v(xbias.xref8.common)=1.217e-06 v(xbias.xref9.common)=1.267e-06
+ v(xbias.xref10.common)=1.179e-06 v(xbias.xref11.common)=1.352e-06 v(xbias.xref12.common)=1.447e-06 v(xbias.xref13.common)=1.277e-06
+ v(xbias.xref14.common)=1.253e-06 v(xbias.xref15.common)=1.08e-06 v(xbias.mirror)=0.3736 v(xbias.xc_vbn.1)=0.3652
+ v(xbias.sref_low_n)=1.053e-07 v(xbias.sref_low)=1.2 v(xbias.started)=1.2 v(xbias.good_n)=2.246e-07
+ v(xbias.started_n)=1.933e-08 v(xbias.xnor_st1.net1)=1.2 v(xbias.xnor_st2.net1)=0.04825 v(xbias.far_below)=8.363e-07
+ v(xbias.regulated)=1.2 v(xbias.xnor_reg.net1)=1.2 v(xbias.range_b)=6.904e-08 v(xbias.range_rc)=3.214e-06
+ v(xbias.xr_delay.dt)=0 v(xbias.xc_delay.1)=3.214e-06 v(xbias.range_d)=1.2 v(xbias.xxor_edge.net1)=1.045e-08
+ v(xbias.edge)=1.151e-07 v(xbias.xxor_edge.net3)=6.684e-08 v(xbias.xxor_edge.net6)=0.04092 v(xbias.xxor_edge.net5)=0.09512
+ v(xbias.regulated_rc)=1.199 v(xbias.xr_settle.dt)=0 v(xbias.xc_settle.1)=1.199 v(xbias.lost)=5.916e-08
+ v(xbias.regulated_n)=8.16e-08 v(xbias.release)=1.2 v(xbias.xnor_rel.net1)=1.2 v(xbias.hold)=1.925e-08
+ v(xbias.hold_n)=1.2 v(xbias.xnor_h1.net1)=0.04929 v(xbias.xnor_h2.net2)=1.2 v(xbias.xnor_h2.net3)=1.2
+ v(xbias.xand_clr.net4)=2.803e-07 v(xbias.xand_clr.net2)=1.469e-07 v(xbias.clear_raw)=1.2 v(xbias.xbuf_clr.net1)=9.881e-08
+ v(clear_n)=1.2 v(ibias_main)=1.967 v(ibias_dump)=1.969 v(xbias.pfloor)=2.367
+ v(vfl)=1.672 v(xbias.xc_good.1)=1.164 v(xbias.bias_good)=1.2 v(pd)=0.004925
+ v(xota_main.vbn)=0.9668 v(xota_main.vcn)=1.748 v(xota_main.vcl)=1.13 v(xota_main.xr3.dt)=0
+ v(xota_main.vcp)=1.282 v(xota_main.tail)=2.03 v(xota_main.sa)=1.662 v(xota_main.xr1.dt)=0
+ v(xota_main.sb)=1.667 v(xota_main.xr2.dt)=0 v(xota_main.fa)=0.6197 v(sum)=0.365
+ v(xota_main.fb)=0.6219 v(gate_main)=1.585 v(xota_main.db)=1.974 v(xota_main.pb)=2.819
+ v(xota_main.pa)=2.82 v(xota_main.tailx)=1.086 v(xota_main.ax)=0.686 v(xota_main.bx)=3.03
+ v(xota_dump.vbn)=0.9672 v(xota_dump.vcn)=1.743 v(xota_dump.vcl)=1.133 v(xota_dump.xr3.dt)=0
+ v(xota_dump.vcp)=1.266 v(xota_dump.tail)=2.057 v(xota_dump.sa)=1.697 v(xota_dump.xr1.dt)=0
+ v(xota_dump.sb)=1.672 v(xota_dump.xr2.dt)=0 v(xota_dump.fa)=0.6036 v(dmp)=0.3996
+ v(xota_dump.fb)=0.6188 v(gate_dump)=0.9126 v(xota_dump.db)=1.972 v(xota_dump.pb)=2.811
+ v(xota_dump.pa)=2.811 v(xota_dump.tailx)=1.088 v(xota_dump.ax)=0.6686 v(xota_dump.bx)=3.089
+ v(xcascode.floor_mid)=0.9723 v(xcascode.clk_n)=1.2 v(xcascode.release_sum_n)=1.2 v(xcascode.nand_sum)=2.038e-08
+ v(xcascode.release_sum)=1.05e-07 v(xcascode.release_dmp_n)=1.2 v(xcascode.nand_dmp)=3.622e-08 v(xcascode.release_dmp)=5.959e-08
+ v(xcascode.sink_sum)=0.07938 v(xcascode.sink_dmp)=0.1044 v(xcascode.pv_leg)=0.7554 v(xcascode.pv_mirror)=1.827
+ v(xcascode.vpv)=2.48 v(xcascode.pv_gate)=1.611 v(xcascode.pv_foot)=0.3722 v(xcascode.xc_vpv.1)=2.48
+ v(xcascode.ota_bias)=0.686 v(xcascode.ota_tail)=0.8816 v(xcascode.ota_mirror)=0.3181 v(xcascode.ota_out)=0.3255
+ v(xcascode.xc_ota.1)=0.3255 v(xcascode.preview_main_n)=1.2 v(xcascode.preview_dump_n)=1.2 v(xcascode.shift_main_n)=3.3
+ v(xcascode.shift_main)=2.906e-10 v(xcascode.shift_dump_n)=3.3 v(xcascode.shift_dump)=3.046e-10 v(xcascode.lift_main)=0.001169
+ v(xcascode.pass_main)=0.001169 v(xcascode.lift_dump)=0.001173 v(xcascode.pass_dump)=0.001173 v(xcascode.xc_comp_main.1)=1.585
+ v(xcascode.comp_main)=1.158e-30 v(xcascode.xr_comp_main.dt)=0 v(xcascode.xc_comp_dump.1)=0.9126 v(xcascode.comp_dump)=5.096e-31
+ v(xcascode.xr_comp_dump.dt)=0 v(xarray.net_52_77_238_58)=0.3422 v(swb14)=0 v(xarray.net_52_77_20_18)=0.3419
+ v(sw9)=1.2 v(xarray.net_122_37_66_98)=0.3421 v(xarray.net_157_17_98_18)=0.3421 v(sw11)=1.2
+ v(xarray.net_104_97_238_58)=0.3425 v(swb6)=0 v(xarray.net_191_97_66_98)=0.3427 v(xarray.net_226_77_129_38)=0.342
+ v(swb12)=0 v(xarray.net_35_37_51_38)=0.3423 v(swb10)=0 v(xarray.net_70_17_254_18)=0.3426
+ v(xarray.net_52_77_207_38)=0.3425 v(sw16)=1.2 v(xarray.net_157_17_20_18)=0.3421 v(xarray.net_139_77_129_38)=0.3426
+ v(swb13)=0 v(xarray.net_17_97_66_98)=0.3424 v(xarray.net_122_37_144_98)=0.3424 v(swb15)=0
+ v(xarray.net_139_77_222_98)=0.342 v(xarray.net_226_77_144_98)=0.3423 v(xarray.net_261_57_66_98)=0.3425 v(swb18)=0
+ v(xarray.net_278_97_113_78)=0.3421 v(sw4)=1.2 v(xarray.net_209_37_207_38)=0.3421 v(xarray.net_174_57_66_98)=0.3418
+ v(xarray.net_52_77_35_78)=0.3422 v(xarray.net_52_77_66_98)=0.3426 v(xarray.net_17_97_98_18)=0.3425 v(xarray.net_278_97_144_98)=0.3419
+ v(sw12)=1.2 v(xarray.net_122_37_51_38)=0.3427 v(xarray.net_157_17_82_58)=0.3428 v(sw8)=1.2
+ v(xarray.net_104_97_222_98)=0.3423 v(swb8)=0 v(xarray.net_191_97_51_38)=0.3419 v(xarray.net_226_77_113_78)=0.3429
+ v(xarray.net_244_17_113_78)=0.3426 v(swb11)=0 v(xarray.net_191_97_35_78)=0.3428 v(xarray.net_174_57_35_78)=0.3425
+ v(xarray.net_139_77_113_78)=0.3426 v(xarray.net_52_77_98_18)=0.3425 v(xarray.net_17_97_51_38)=0.3425 v(xarray.net_122_37_129_38)=0.3424
+ v(xarray.net_139_77_207_38)=0.3422 v(xarray.net_278_97_191_78)=0.3423 v(xarray.net_209_37_144_98)=0.3422 v(xarray.net_278_97_254_18)=0.3422
+ v(xarray.net_52_77_51_38)=0.3426 v(sw5)=1.2 v(xarray.net_209_37_98_18)=0.3424 v(swb3)=0
+ v(xarray.net_278_97_129_38)=0.3425 v(xarray.net_17_97_82_58)=0.3427 v(swb2)=0 v(xarray.net_174_57_113_78)=0.3427
+ v(xarray.net_157_17_66_98)=0.3424 v(swb7)=0 v(xarray.net_87_57_113_78)=0.3428 v(sw6)=1.2
+ v(xarray.net_104_97_207_38)=0.3419 v(sw17)=1.2 v(xarray.net_261_57_144_98)=0.3423 v(xarray.net_191_97_20_18)=0.3419
+ v(sw3)=1.2 v(xarray.net_174_57_144_98)=0.3426 v(swb17)=0 v(xarray.net_174_57_20_18)=0.3422
+ v(xarray.net_278_97_20_18)=0.3423 v(xarray.net_52_77_82_58)=0.3429 v(xarray.net_244_17_51_38)=0.342 v(sw7)=1.2
+ v(xarray.net_122_37_113_78)=0.3425 v(xarray.net_139_77_98_18)=0.3431 v(sw14)=1.2 v(xarray.net_191_97_254_18)=0.342
+ v(swb16)=0 v(xarray.net_261_57_254_18)=0.3426 v(xarray.net_209_37_129_38)=0.3419 v(xarray.net_209_37_82_58)=0.3426
+ v(sw18)=1.2 v(xarray.net_35_37_238_58)=0.3429 v(xarray.net_104_97_144_98)=0.3427 v(xarray.net_104_97_98_18)=0.3423
+ v(xarray.net_261_57_129_38)=0.3424 v(xarray.net_174_57_129_38)=0.3423 v(xarray.net_70_17_113_78)=0.3416 v(xarray.net_244_17_35_78)=0.343
+ v(xarray.net_35_37_35_78)=0.342 v(xarray.net_104_97_20_18)=0.3427 v(sw1)=1.2 v(xarray.net_157_17_144_98)=0.3422
+ v(sw10)=1.2 v(xarray.net_70_17_144_98)=0.3426 v(xarray.net_139_77_82_58)=0.3425 v(xarray.net_87_57_144_98)=0.3422
+ v(xarray.net_209_37_66_98)=0.3426 v(xarray.net_87_57_254_18)=0.3426 v(xarray.net_244_17_254_18)=0.3422 v(xarray.net_157_17_254_18)=0.3426
+ v(xarray.net_35_37_222_98)=0.342 v(xarray.net_104_97_129_38)=0.3423 v(xarray.net_104_97_82_58)=0.3425 v(xarray.net_17_97_238_58)=0.3423
+ v(xarray.net_139_77_66_98)=0.3419 v(xarray.net_35_37_144_98)=0.3423 v(xarray.net_70_17_129_38)=0.3423 v(xarray.net_209_37_51_38)=0.3421
+ v(xarray.net_87_57_129_38)=0.3422 v(xarray.net_52_77_144_98)=0.3427 v(xarray.net_35_37_207_38)=0.3429 v(xarray.net_244_17_191_78)=0.3428
+ v(xarray.net_104_97_66_98)=0.3425 v(sw15)=1.2 v(xarray.net_17_97_222_98)=0.342 v(xarray.net_139_77_51_38)=0.3422
+ v(xarray.net_35_37_129_38)=0.3418 v(xarray.net_191_97_113_78)=0.3426 v(xarray.net_261_57_113_78)=0.3422 v(xarray.net_52_77_129_38)=0.342
+ v(xarray.net_226_77_254_18)=0.3423 v(xarray.net_35_37_98_18)=0.3422 v(xarray.net_104_97_51_38)=0.3422 v(sw13)=1.2
+ v(xarray.net_17_97_207_38)=0.3423 v(xarray.net_226_77_191_78)=0.342 v(xarray.net_209_37_113_78)=0.342 v(xarray.net_139_77_191_78)=0.3421
+ v(xarray.net_139_77_254_18)=0.3422 v(xarray.net_35_37_113_78)=0.3423 v(xarray.net_191_97_144_98)=0.3425 v(xarray.net_35_37_82_58)=0.3431
+ v(xarray.net_157_17_113_78)=0.3422 v(xarray.net_191_97_176_18)=0.3423 v(xarray.net_209_37_254_18)=0.3424 v(xarray.net_17_97_144_98)=0.3425
+ v(xarray.net_122_37_254_18)=0.3421 v(xarray.net_244_17_20_18)=0.3419 v(xarray.net_122_37_191_78)=0.3424 v(xarray.net_104_97_113_78)=0.3426
+ v(xarray.net_174_57_254_18)=0.3421 v(xarray.net_139_77_35_78)=0.3426 v(xarray.net_191_97_129_38)=0.3421 v(xarray.net_35_37_66_98)=0.342
+ v(xarray.net_226_77_35_78)=0.3419 v(xarray.net_191_97_160_58)=0.3423 v(xarray.net_17_97_129_38)=0.3424 v(xarray.net_278_97_176_18)=0.3423
+ v(xarray.net_104_97_254_18)=0.3429 v(swb9)=0 v(xarray.net_174_57_191_78)=0.3423 v(xarray.net_139_77_20_18)=0.3423
+ v(swb4)=0 v(xarray.net_87_57_191_78)=0.3427 v(xarray.net_226_77_20_18)=0.3423 v(xarray.net_244_17_176_18)=0.3431
+ v(xarray.net_278_97_160_58)=0.3419 v(xarray.net_122_37_35_78)=0.342 v(xarray.net_174_57_176_18)=0.3428 v(swb5)=0
+ v(xarray.net_87_57_176_18)=0.3426 v(xarray.net_244_17_160_58)=0.3425 v(xarray.net_261_57_35_78)=0.3423 v(xarray.net_70_17_191_78)=0.3424
+ v(xarray.net_226_77_176_18)=0.3419 v(xarray.net_52_77_254_18)=0.3428 v(xarray.net_139_77_176_18)=0.3429 v(xarray.net_122_37_20_18)=0.3426
+ v(xarray.net_174_57_160_58)=0.3424 v(sw2)=1.2 v(xarray.net_87_57_160_58)=0.3422 v(xarray.net_261_57_20_18)=0.3417
+ v(xarray.net_70_17_176_18)=0.3421 v(xarray.net_226_77_160_58)=0.3422 v(xarray.net_139_77_160_58)=0.3425 v(xarray.net_209_37_191_78)=0.3429
+ v(swb0)=0 v(xarray.xcell_r08_c08_common)=0.3424 v(xarray.net_70_17_35_78)=0.3426 v(xarray.net_35_37_254_18)=0.3425
+ v(xarray.net_35_37_191_78)=0.3421 v(xarray.net_17_97_113_78)=0.3422 v(xarray.net_70_17_160_58)=0.3422 v(xarray.net_52_77_113_78)=0.3419
+ v(swb1)=0 v(xarray.net_70_17_20_18)=0.3419 v(xarray.net_191_97_191_78)=0.3421 v(xarray.net_261_57_191_78)=0.3418
+ v(xarray.net_17_97_254_18)=0.3422 v(xarray.net_104_97_191_78)=0.3418 v(xarray.net_35_37_20_18)=0.3425 v(xarray.net_261_57_176_18)=0.3423
+ v(xarray.net_157_17_191_78)=0.3424 v(xarray.net_261_57_51_38)=0.3421 v(xarray.net_191_97_222_98)=0.3425 v(xarray.net_261_57_160_58)=0.3421
+ v(xarray.net_278_97_238_58)=0.3423 v(xarray.net_157_17_176_18)=0.3421 v(xarray.net_191_97_238_58)=0.3429 v(xarray.net_244_17_238_58)=0.3426
+ v(xarray.net_87_57_35_78)=0.342 v(xarray.net_191_97_207_38)=0.3425 v(xarray.net_70_17_51_38)=0.3425 v(xarray.net_278_97_222_98)=0.3423
+ v(xarray.net_174_57_238_58)=0.3423 v(xarray.net_157_17_160_58)=0.3419 v(xarray.net_87_57_238_58)=0.3425 v(xarray.net_244_17_222_98)=0.342
+ v(xarray.net_87_57_20_18)=0.3421 v(xarray.net_226_77_238_58)=0.3421 v(xarray.net_191_97_98_18)=0.3422 v(xarray.net_139_77_238_58)=0.3419
+ v(xarray.net_278_97_207_38)=0.3426 v(xarray.net_209_37_35_78)=0.3426 v(xarray.net_122_37_176_18)=0.3423 v(xarray.net_174_57_222_98)=0.343
+ v(xarray.net_17_97_191_78)=0.3424 v(xarray.net_87_57_222_98)=0.3421 v(xarray.net_244_17_207_38)=0.3419 v(xarray.net_70_17_238_58)=0.3418
+ v(xarray.net_52_77_191_78)=0.3424 v(xarray.net_226_77_222_98)=0.3423 v(xarray.net_191_97_82_58)=0.342 v(xarray.net_209_37_20_18)=0.3419
+ v(xarray.net_278_97_98_18)=0.3422 v(xarray.net_122_37_160_58)=0.3431 v(xarray.net_174_57_207_38)=0.342 v(xarray.net_87_57_207_38)=0.3424
+ v(xarray.net_209_37_176_18)=0.3428 v(xarray.net_244_17_98_18)=0.3428 v(xarray.net_70_17_222_98)=0.3422 v(xarray.net_226_77_207_38)=0.3426
+ v(xarray.net_278_97_82_58)=0.3427 v(xarray.net_174_57_98_18)=0.3423 v(xarray.net_87_57_51_38)=0.342 v(xarray.net_87_57_98_18)=0.3425
+ v(xarray.net_209_37_160_58)=0.3427 v(xarray.net_244_17_82_58)=0.3422 v(xarray.net_70_17_207_38)=0.3427 v(xarray.net_226_77_98_18)=0.3424
+ v(xarray.net_104_97_176_18)=0.3427 v(xarray.net_278_97_66_98)=0.3425 v(xarray.net_261_57_238_58)=0.3423 v(xarray.net_174_57_82_58)=0.3425
+ v(xarray.net_87_57_82_58)=0.3429 v(xarray.net_244_17_66_98)=0.3425 v(xarray.net_157_17_35_78)=0.3425 v(xarray.net_70_17_98_18)=0.3424
+ v(xarray.net_226_77_82_58)=0.3426 v(xarray.net_104_97_160_58)=0.3426 v(xarray.net_17_97_35_78)=0.3426 v(xarray.net_278_97_51_38)=0.3424
+ v(xarray.net_261_57_222_98)=0.3429 v(xarray.net_157_17_238_58)=0.3422 v(xarray.net_35_37_176_18)=0.3419 v(xarray.net_87_57_66_98)=0.3421
+ v(xarray.net_52_77_176_18)=0.3424 v(xarray.net_70_17_82_58)=0.3426 v(xarray.net_226_77_66_98)=0.3428 v(xarray.net_17_97_20_18)=0.3429
+ v(xarray.net_261_57_207_38)=0.342 v(xarray.net_174_57_51_38)=0.3424 v(xarray.net_157_17_222_98)=0.3416 v(xarray.net_35_37_160_58)=0.3421
+ v(xarray.net_52_77_160_58)=0.3424 v(xarray.net_70_17_66_98)=0.3424 v(xarray.net_226_77_51_38)=0.3423 v(xarray.net_261_57_98_18)=0.3424
+ v(xarray.net_157_17_207_38)=0.3425 v(xarray.net_17_97_176_18)=0.3423 v(xarray.net_261_57_82_58)=0.3422 v(xarray.net_122_37_222_98)=0.3428
+ v(xarray.net_157_17_51_38)=0.3424 v(xarray.net_209_37_238_58)=0.3423 v(xarray.net_122_37_238_58)=0.3428 v(xarray.net_17_97_160_58)=0.3426
+ v(xarray.net_122_37_207_38)=0.3423 v(xarray.net_209_37_222_98)=0.3423 v(xarray.net_278_97_35_78)=0.3424 v(xarray.net_122_37_98_18)=0.3426
+ v(xarray.net_104_97_35_78)=0.3423 v(xarray.net_244_17_144_98)=0.3418 v(xarray.net_122_37_82_58)=0.3429 v(xarray.net_244_17_129_38)=0.3421
+ v(xarray.net_52_77_222_98)=0.3418 v(sw0)=1.2 v(state)=0
