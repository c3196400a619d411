* =============================================================================
* nodeset_mismatch.inc   Start values of every node, generated
* =============================================================================

* Written by tools/nodeset.py from the initial solution of the mismatch testbench at the typical corner, sample 1.
* Do not edit. Regenerate with `make nodesets` after a change of the cells.
.nodeset v(vdd)=1.2 v(vddo)=3.3 v(idump)=3.3 v(iref)=0.43342
+ v(laser_pin)=1.5 v(iout)=1.5 v(range)=1.2 v(xbias.nref)=0.119989
+ v(xbias.ncopy)=0.122591 v(xbias.pgate)=0.637512 v(xbias.pdio)=1.08046 v(xbias.pleg)=1.08016
+ v(xbias.sref)=0.36595 v(xbias.rep_dl)=1.0801 v(xbias.rep_gate)=0.400323 v(xbias.rep_l)=1.08009
+ v(vsum_ref)=0.363749 v(xbias.tail)=0.939898 v(xbias.aid)=1.19999 v(xbias.nbias)=0.820437
+ v(xbias.good)=1.16416 v(xbias.win_lo)=0.0675205 v(xbias.win_hi)=1.10414 v(xbias.aid_det)=1.18743
+ v(xbias.rep_edge)=0.120123 v(xbias.rep_top)=0.132631 v(xbias.xr_margin.dt)=0 v(xbias.xc_ref.1)=0.363749
+ v(xbias.xref0.common)=0.343394 v(vbn)=0.365203 v(xbias.xref1.common)=0.343034 v(xbias.xref2.common)=0.343055
+ v(xbias.xref3.common)=0.342266 v(xbias.xref4.common)=1.45919e-06 v(xbias.range_n)=9.25718e-08 v(xbias.xref5.common)=1.38753e-06
+ v(xbias.xref6.common)=1.29371e-06 v(xbias.xref7.common)=1.61042e-06 v(xbias.xref8.common)=1.21658e-06 v(xbias.xref9.common)=1.26731e-06
+ v(xbias.xref10.common)=1.1789e-06 v(xbias.xref11.common)=1.35201e-06 v(xbias.xref12.common)=1.44675e-06 v(xbias.xref13.common)=1.27726e-06
+ v(xbias.xref14.common)=1.25275e-06 v(xbias.xref15.common)=1.07986e-06 v(xbias.mirror)=0.373573 v(xbias.xc_vbn.1)=0.365203
+ v(xbias.sref_low_n)=1.05339e-07 v(xbias.sref_low)=1.19999 v(xbias.started)=1.19998 v(xbias.good_n)=2.24605e-07
+ v(xbias.started_n)=1.93347e-08 v(xbias.xnor_st1.net1)=1.19999 v(xbias.xnor_st2.net1)=0.0482487 v(xbias.far_below)=8.36302e-07
+ v(xbias.regulated)=1.19996 v(xbias.xnor_reg.net1)=1.19998 v(xbias.range_b)=6.90423e-08 v(xbias.range_rc)=3.21429e-06
+ v(xbias.xr_delay.dt)=0 v(xbias.xc_delay.1)=3.21429e-06 v(xbias.range_d)=1.19999 v(xbias.xxor_edge.net1)=1.04482e-08
+ v(xbias.edge)=1.15135e-07 v(xbias.xxor_edge.net3)=6.6838e-08 v(xbias.xxor_edge.net6)=0.0409247 v(xbias.xxor_edge.net5)=0.0951186
+ v(xbias.regulated_rc)=1.19896 v(xbias.xr_settle.dt)=0 v(xbias.xc_settle.1)=1.19896 v(xbias.lost)=5.91615e-08
+ v(xbias.regulated_n)=8.15959e-08 v(xbias.release)=1.19999 v(xbias.xnor_rel.net1)=1.19999 v(xbias.hold)=1.92457e-08
+ v(xbias.hold_n)=1.19996 v(xbias.xnor_h1.net1)=0.0492896 v(xbias.xnor_h2.net2)=1.19997 v(xbias.xnor_h2.net3)=1.19999
+ v(xbias.xand_clr.net4)=2.80331e-07 v(xbias.xand_clr.net2)=1.46924e-07 v(xbias.clear_raw)=1.19999 v(xbias.xbuf_clr.net1)=9.88118e-08
+ v(clear_n)=1.2 v(ibias_main)=1.96745 v(ibias_dump)=1.96884 v(xbias.pfloor)=2.36733
+ v(vfl)=1.67165 v(xbias.xc_good.1)=1.16416 v(xbias.bias_good)=1.2 v(pd)=0.00492525
+ v(xota_main.vbn)=0.966833 v(xota_main.vcn)=1.74783 v(xota_main.vcl)=1.12989 v(xota_main.xr3.dt)=0
+ v(xota_main.vcp)=1.28197 v(xota_main.tail)=2.0304 v(xota_main.sa)=1.66183 v(xota_main.xr1.dt)=0
+ v(xota_main.sb)=1.66714 v(xota_main.xr2.dt)=0 v(xota_main.fa)=0.619676 v(sum)=0.364989
+ v(xota_main.fb)=0.621909 v(gate_main)=1.58529 v(xota_main.db)=1.97384 v(xota_main.pb)=2.81948
+ v(xota_main.pa)=2.82009 v(xota_main.tailx)=1.08622 v(xota_main.ax)=0.685977 v(xota_main.bx)=3.02976
+ v(xota_dump.vbn)=0.967178 v(xota_dump.vcn)=1.74349 v(xota_dump.vcl)=1.13318 v(xota_dump.xr3.dt)=0
+ v(xota_dump.vcp)=1.26595 v(xota_dump.tail)=2.05689 v(xota_dump.sa)=1.69719 v(xota_dump.xr1.dt)=0
+ v(xota_dump.sb)=1.67165 v(xota_dump.xr2.dt)=0 v(xota_dump.fa)=0.603589 v(dmp)=0.39962
+ v(xota_dump.fb)=0.618751 v(gate_dump)=0.912597 v(xota_dump.db)=1.97189 v(xota_dump.pb)=2.81059
+ v(xota_dump.pa)=2.81093 v(xota_dump.tailx)=1.08821 v(xota_dump.ax)=0.668647 v(xota_dump.bx)=3.08938
+ v(xcascode.floor_mid)=0.972342 v(xcascode.clk_n)=1.19998 v(xcascode.release_sum_n)=1.19999 v(xcascode.nand_sum)=2.03825e-08
+ v(xcascode.release_sum)=1.04965e-07 v(xcascode.release_dmp_n)=1.19999 v(xcascode.nand_dmp)=3.62204e-08 v(xcascode.release_dmp)=5.95878e-08
+ v(xcascode.sink_sum)=0.0793799 v(xcascode.sink_dmp)=0.104386 v(xcascode.pv_leg)=0.755402 v(xcascode.pv_mirror)=1.82688
+ v(xcascode.vpv)=2.48019 v(xcascode.pv_gate)=1.61124 v(xcascode.pv_foot)=0.372232 v(xcascode.xc_vpv.1)=2.48019
+ v(xcascode.ota_bias)=0.68601 v(xcascode.ota_tail)=0.881591 v(xcascode.ota_mirror)=0.318085 v(xcascode.ota_out)=0.325484
+ v(xcascode.xc_ota.1)=0.325484 v(xcascode.preview_main_n)=1.2 v(xcascode.preview_dump_n)=1.2 v(xcascode.shift_main_n)=3.29995
+ v(xcascode.shift_main)=2.90611e-10 v(xcascode.shift_dump_n)=3.29995 v(xcascode.shift_dump)=3.04589e-10 v(xcascode.lift_main)=0.00116926
+ v(xcascode.pass_main)=0.00116926 v(xcascode.lift_dump)=0.00117278 v(xcascode.pass_dump)=0.00117278 v(xcascode.xc_comp_main.1)=1.58529
+ v(xcascode.comp_main)=1.15847e-30 v(xcascode.xr_comp_main.dt)=0 v(xcascode.xc_comp_dump.1)=0.912597 v(xcascode.comp_dump)=5.0962e-31
+ v(xcascode.xr_comp_dump.dt)=0 v(xarray.net_52_77_238_58)=0.342186 v(swb14)=0 v(xarray.net_52_77_20_18)=0.341904
+ v(sw9)=1.2 v(xarray.net_122_37_66_98)=0.342128 v(xarray.net_157_17_98_18)=0.342108 v(sw11)=1.2
+ v(xarray.net_104_97_238_58)=0.342503 v(swb6)=0 v(xarray.net_191_97_66_98)=0.342684 v(xarray.net_226_77_129_38)=0.341994
+ v(swb12)=0 v(xarray.net_35_37_51_38)=0.342286 v(swb10)=0 v(xarray.net_70_17_254_18)=0.342599
+ v(xarray.net_52_77_207_38)=0.342526 v(sw16)=1.2 v(xarray.net_157_17_20_18)=0.342095 v(xarray.net_139_77_129_38)=0.34263
+ v(swb13)=0 v(xarray.net_17_97_66_98)=0.342382 v(xarray.net_122_37_144_98)=0.342404 v(swb15)=0
+ v(xarray.net_139_77_222_98)=0.341992 v(xarray.net_226_77_144_98)=0.342301 v(xarray.net_261_57_66_98)=0.342498 v(swb18)=0
+ v(xarray.net_278_97_113_78)=0.342073 v(sw4)=1.2 v(xarray.net_209_37_207_38)=0.342118 v(xarray.net_174_57_66_98)=0.341844
+ v(xarray.net_52_77_35_78)=0.342198 v(xarray.net_52_77_66_98)=0.342553 v(xarray.net_17_97_98_18)=0.342455 v(xarray.net_278_97_144_98)=0.341912
+ v(sw12)=1.2 v(xarray.net_122_37_51_38)=0.342724 v(xarray.net_157_17_82_58)=0.342846 v(sw8)=1.2
+ v(xarray.net_104_97_222_98)=0.342256 v(swb8)=0 v(xarray.net_191_97_51_38)=0.341864 v(xarray.net_226_77_113_78)=0.342887
+ v(xarray.net_244_17_113_78)=0.342553 v(swb11)=0 v(xarray.net_191_97_35_78)=0.342831 v(xarray.net_174_57_35_78)=0.342499
+ v(xarray.net_139_77_113_78)=0.342553 v(xarray.net_52_77_98_18)=0.34246 v(xarray.net_17_97_51_38)=0.342464 v(xarray.net_122_37_129_38)=0.342413
+ v(xarray.net_139_77_207_38)=0.342248 v(xarray.net_278_97_191_78)=0.342289 v(xarray.net_209_37_144_98)=0.342212 v(xarray.net_278_97_254_18)=0.342194
+ v(xarray.net_52_77_51_38)=0.342601 v(sw5)=1.2 v(xarray.net_209_37_98_18)=0.342395 v(swb3)=0
+ v(xarray.net_278_97_129_38)=0.342515 v(xarray.net_17_97_82_58)=0.342739 v(swb2)=0 v(xarray.net_174_57_113_78)=0.342667
+ v(xarray.net_157_17_66_98)=0.342444 v(swb7)=0 v(xarray.net_87_57_113_78)=0.342799 v(sw6)=1.2
+ v(xarray.net_104_97_207_38)=0.34195 v(sw17)=1.2 v(xarray.net_261_57_144_98)=0.342274 v(xarray.net_191_97_20_18)=0.341861
+ v(sw3)=1.2 v(xarray.net_174_57_144_98)=0.342621 v(swb17)=0 v(xarray.net_174_57_20_18)=0.342158
+ v(xarray.net_278_97_20_18)=0.342279 v(xarray.net_52_77_82_58)=0.342904 v(xarray.net_244_17_51_38)=0.341966 v(sw7)=1.2
+ v(xarray.net_122_37_113_78)=0.342541 v(xarray.net_139_77_98_18)=0.343106 v(sw14)=1.2 v(xarray.net_191_97_254_18)=0.342012
+ v(swb16)=0 v(xarray.net_261_57_254_18)=0.342614 v(xarray.net_209_37_129_38)=0.341913 v(xarray.net_209_37_82_58)=0.342616
+ v(sw18)=1.2 v(xarray.net_35_37_238_58)=0.342873 v(xarray.net_104_97_144_98)=0.342688 v(xarray.net_104_97_98_18)=0.342304
+ v(xarray.net_261_57_129_38)=0.342376 v(xarray.net_174_57_129_38)=0.342264 v(xarray.net_70_17_113_78)=0.341592 v(xarray.net_244_17_35_78)=0.342988
+ v(xarray.net_35_37_35_78)=0.342012 v(xarray.net_104_97_20_18)=0.342721 v(sw1)=1.2 v(xarray.net_157_17_144_98)=0.342164
+ v(sw10)=1.2 v(xarray.net_70_17_144_98)=0.342624 v(xarray.net_139_77_82_58)=0.342487 v(xarray.net_87_57_144_98)=0.342215
+ v(xarray.net_209_37_66_98)=0.342613 v(xarray.net_87_57_254_18)=0.342591 v(xarray.net_244_17_254_18)=0.342221 v(xarray.net_157_17_254_18)=0.342553
+ v(xarray.net_35_37_222_98)=0.342037 v(xarray.net_104_97_129_38)=0.34228 v(xarray.net_104_97_82_58)=0.34252 v(xarray.net_17_97_238_58)=0.342278
+ v(xarray.net_139_77_66_98)=0.341871 v(xarray.net_35_37_144_98)=0.342265 v(xarray.net_70_17_129_38)=0.342349 v(xarray.net_209_37_51_38)=0.342113
+ v(xarray.net_87_57_129_38)=0.342225 v(xarray.net_52_77_144_98)=0.34271 v(xarray.net_35_37_207_38)=0.342944 v(xarray.net_244_17_191_78)=0.342752
+ v(xarray.net_104_97_66_98)=0.342536 v(sw15)=1.2 v(xarray.net_17_97_222_98)=0.342012 v(xarray.net_139_77_51_38)=0.342163
+ v(xarray.net_35_37_129_38)=0.341805 v(xarray.net_191_97_113_78)=0.342587 v(xarray.net_261_57_113_78)=0.34225 v(xarray.net_52_77_129_38)=0.34197
+ v(xarray.net_226_77_254_18)=0.342345 v(xarray.net_35_37_98_18)=0.342205 v(xarray.net_104_97_51_38)=0.342229 v(sw13)=1.2
+ v(xarray.net_17_97_207_38)=0.342345 v(xarray.net_226_77_191_78)=0.341981 v(xarray.net_209_37_113_78)=0.342045 v(xarray.net_139_77_191_78)=0.342137
+ v(xarray.net_139_77_254_18)=0.342244 v(xarray.net_35_37_113_78)=0.342303 v(xarray.net_191_97_144_98)=0.342476 v(xarray.net_35_37_82_58)=0.343105
+ v(xarray.net_157_17_113_78)=0.342231 v(xarray.net_191_97_176_18)=0.342263 v(xarray.net_209_37_254_18)=0.342406 v(xarray.net_17_97_144_98)=0.34249
+ v(xarray.net_122_37_254_18)=0.342097 v(xarray.net_244_17_20_18)=0.341883 v(xarray.net_122_37_191_78)=0.342431 v(xarray.net_104_97_113_78)=0.342583
+ v(xarray.net_174_57_254_18)=0.342071 v(xarray.net_139_77_35_78)=0.342554 v(xarray.net_191_97_129_38)=0.342069 v(xarray.net_35_37_66_98)=0.342018
+ v(xarray.net_226_77_35_78)=0.341851 v(xarray.net_191_97_160_58)=0.342296 v(xarray.net_17_97_129_38)=0.342361 v(xarray.net_278_97_176_18)=0.34232
+ v(xarray.net_104_97_254_18)=0.342851 v(swb9)=0 v(xarray.net_174_57_191_78)=0.342336 v(xarray.net_139_77_20_18)=0.342327
+ v(swb4)=0 v(xarray.net_87_57_191_78)=0.342696 v(xarray.net_226_77_20_18)=0.342255 v(xarray.net_244_17_176_18)=0.343081
+ v(xarray.net_278_97_160_58)=0.341867 v(xarray.net_122_37_35_78)=0.34196 v(xarray.net_174_57_176_18)=0.34283 v(swb5)=0
+ v(xarray.net_87_57_176_18)=0.342616 v(xarray.net_244_17_160_58)=0.342454 v(xarray.net_261_57_35_78)=0.34232 v(xarray.net_70_17_191_78)=0.342366
+ v(xarray.net_226_77_176_18)=0.341928 v(xarray.net_52_77_254_18)=0.342778 v(xarray.net_139_77_176_18)=0.342948 v(xarray.net_122_37_20_18)=0.342646
+ v(xarray.net_174_57_160_58)=0.342391 v(sw2)=1.2 v(xarray.net_87_57_160_58)=0.342248 v(xarray.net_261_57_20_18)=0.341736
+ v(xarray.net_70_17_176_18)=0.342086 v(xarray.net_226_77_160_58)=0.34219 v(xarray.net_139_77_160_58)=0.342478 v(xarray.net_209_37_191_78)=0.342875
+ v(swb0)=0 v(xarray.xcell_r08_c08_common)=0.3424 v(xarray.net_70_17_35_78)=0.342571 v(xarray.net_35_37_254_18)=0.342456
+ v(xarray.net_35_37_191_78)=0.34208 v(xarray.net_17_97_113_78)=0.34224 v(xarray.net_70_17_160_58)=0.342209 v(xarray.net_52_77_113_78)=0.341914
+ v(swb1)=0 v(xarray.net_70_17_20_18)=0.341858 v(xarray.net_191_97_191_78)=0.342099 v(xarray.net_261_57_191_78)=0.341762
+ v(xarray.net_17_97_254_18)=0.342226 v(xarray.net_104_97_191_78)=0.341807 v(xarray.net_35_37_20_18)=0.342479 v(xarray.net_261_57_176_18)=0.342309
+ v(xarray.net_157_17_191_78)=0.342394 v(xarray.net_261_57_51_38)=0.342059 v(xarray.net_191_97_222_98)=0.342543 v(xarray.net_261_57_160_58)=0.342057
+ v(xarray.net_278_97_238_58)=0.342305 v(xarray.net_157_17_176_18)=0.342133 v(xarray.net_191_97_238_58)=0.342892 v(xarray.net_244_17_238_58)=0.342648
+ v(xarray.net_87_57_35_78)=0.341988 v(xarray.net_191_97_207_38)=0.342472 v(xarray.net_70_17_51_38)=0.342455 v(xarray.net_278_97_222_98)=0.342334
+ v(xarray.net_174_57_238_58)=0.342333 v(xarray.net_157_17_160_58)=0.341901 v(xarray.net_87_57_238_58)=0.342466 v(xarray.net_244_17_222_98)=0.341988
+ v(xarray.net_87_57_20_18)=0.342121 v(xarray.net_226_77_238_58)=0.342118 v(xarray.net_191_97_98_18)=0.342247 v(xarray.net_139_77_238_58)=0.34188
+ v(xarray.net_278_97_207_38)=0.342593 v(xarray.net_209_37_35_78)=0.342595 v(xarray.net_122_37_176_18)=0.342324 v(xarray.net_174_57_222_98)=0.343018
+ v(xarray.net_17_97_191_78)=0.342407 v(xarray.net_87_57_222_98)=0.342126 v(xarray.net_244_17_207_38)=0.341909 v(xarray.net_70_17_238_58)=0.341825
+ v(xarray.net_52_77_191_78)=0.342369 v(xarray.net_226_77_222_98)=0.3423 v(xarray.net_191_97_82_58)=0.342015 v(xarray.net_209_37_20_18)=0.34193
+ v(xarray.net_278_97_98_18)=0.342175 v(xarray.net_122_37_160_58)=0.343113 v(xarray.net_174_57_207_38)=0.341976 v(xarray.net_87_57_207_38)=0.342392
+ v(xarray.net_209_37_176_18)=0.342779 v(xarray.net_244_17_98_18)=0.342801 v(xarray.net_70_17_222_98)=0.342189 v(xarray.net_226_77_207_38)=0.342562
+ v(xarray.net_278_97_82_58)=0.342741 v(xarray.net_174_57_98_18)=0.342311 v(xarray.net_87_57_51_38)=0.342036 v(xarray.net_87_57_98_18)=0.342489
+ v(xarray.net_209_37_160_58)=0.342724 v(xarray.net_244_17_82_58)=0.34217 v(xarray.net_70_17_207_38)=0.342733 v(xarray.net_226_77_98_18)=0.342398
+ v(xarray.net_104_97_176_18)=0.342683 v(xarray.net_278_97_66_98)=0.342506 v(xarray.net_261_57_238_58)=0.342317 v(xarray.net_174_57_82_58)=0.342518
+ v(xarray.net_87_57_82_58)=0.342911 v(xarray.net_244_17_66_98)=0.342479 v(xarray.net_157_17_35_78)=0.342476 v(xarray.net_70_17_98_18)=0.342381
+ v(xarray.net_226_77_82_58)=0.342579 v(xarray.net_104_97_160_58)=0.342599 v(xarray.net_17_97_35_78)=0.342645 v(xarray.net_278_97_51_38)=0.342353
+ v(xarray.net_261_57_222_98)=0.342862 v(xarray.net_157_17_238_58)=0.342225 v(xarray.net_35_37_176_18)=0.341948 v(xarray.net_87_57_66_98)=0.34209
+ v(xarray.net_52_77_176_18)=0.342402 v(xarray.net_70_17_82_58)=0.342566 v(xarray.net_226_77_66_98)=0.342751 v(xarray.net_17_97_20_18)=0.342923
+ v(xarray.net_261_57_207_38)=0.342048 v(xarray.net_174_57_51_38)=0.34241 v(xarray.net_157_17_222_98)=0.341565 v(xarray.net_35_37_160_58)=0.342077
+ v(xarray.net_52_77_160_58)=0.342407 v(xarray.net_70_17_66_98)=0.342352 v(xarray.net_226_77_51_38)=0.342282 v(xarray.net_261_57_98_18)=0.342414
+ v(xarray.net_157_17_207_38)=0.342499 v(xarray.net_17_97_176_18)=0.342321 v(xarray.net_261_57_82_58)=0.342205 v(xarray.net_122_37_222_98)=0.342793
+ v(xarray.net_157_17_51_38)=0.342363 v(xarray.net_209_37_238_58)=0.342338 v(xarray.net_122_37_238_58)=0.34276 v(xarray.net_17_97_160_58)=0.342632
+ v(xarray.net_122_37_207_38)=0.34227 v(xarray.net_209_37_222_98)=0.342334 v(xarray.net_278_97_35_78)=0.342421 v(xarray.net_122_37_98_18)=0.342627
+ v(xarray.net_104_97_35_78)=0.342349 v(xarray.net_244_17_144_98)=0.341814 v(xarray.net_122_37_82_58)=0.342863 v(xarray.net_244_17_129_38)=0.342129
+ v(xarray.net_52_77_222_98)=0.341839 v(sw0)=1.2 v(state)=0
