* =============================================================================
* nodeset_static.inc   Start values of the static testbench
* =============================================================================

* The kit's transistors have no voltage limiting, so a cold Newton step with
* 50 uA into iref leaves their range, and at -40 C gmin and source stepping
* fail as well. Every node of the analog blocks therefore gets a start value
* near its settled value at code 0. Values that move with the corner are
* written as a line in shift = vdd - 1.2 V, fitted to the slow, typical and
* fast corners. Nodes left floating between off devices (the preview pass
* nodes, the inner nodes of the standard cells) get none. The cascode gates
* follow the code as well (0, 1, 127 or 128, 254 and 255). From their code 0
* levels the operating points at the other codes fell back to a transient
* one, which doubled the stability testbench's CPU time at the slow corner.
* So does the pin, through the laser law at the code's nominal current: from
* its code 0 level every other code fell back as well. The logic nodes of the
* output cascode's window, track and rest gates get their levels at rest; without
* them Newton failed even at code 0.
.param shift = {vdd - 1.2}

* Bias generator
.nodeset
+ v(clear_n)                 = {vdd}
+ v(ibias_dump)              = {1.98 + 2.83 * shift}
+ v(ibias_main)              = {1.98 + 2.83 * shift}
+ v(iref)                    = {0.43 - 0.27 * shift}
+ v(pd)                      = 0.01
+ v(vbn)                     = {range_sel > 0.5 ? 0.36 - 0.41 * shift : 0.25 - 0.64 * shift}
+ v(vbn_leg)                 = {range_sel > 0.5 ? 0.36 - 0.41 * shift : 0.25 - 0.64 * shift}
+ v(vbn_out)                 = {range_sel > 0.5 ? 0.36 - 0.41 * shift : 0.25 - 0.64 * shift}
+ v(vfl)                     = {1.66 - 2.42 * shift}
+ v(vsum_ref)                = {0.38 + 0.07 * shift}
+ v(xbias.aid)               = {vdd}
+ v(xbias.aid_det)           = {1.19 + 1.03 * shift}
+ v(xbias.bias_good)         = {vdd}
+ v(xbias.edge)              = 0
+ v(xbias.far_below)         = 0
+ v(xbias.good)              = {1.17 + 0.98 * shift}
+ v(xbias.good_n)            = 0
+ v(xbias.hold)              = 0
+ v(xbias.lost)              = 0
+ v(xbias.mirror)            = {range_sel > 0.5 ? 0.37 - 0.28 * shift : 0.25 - 0.64 * shift}
+ v(xbias.mirror_extra)      = {range_sel > 0.5 ? 0 : 0.25 - 0.64 * shift}
+ v(xbias.nbias)             = {0.81 - 0.75 * shift}
+ v(xbias.ncopy)             = {0.13 + 0.23 * shift}
+ v(xbias.nref)              = {0.12 + 0.2 * shift}
+ v(xbias.pdio)              = {1.08 + 0.86 * shift}
+ v(xbias.pfloor)            = {2.38 + 3.34 * shift}
+ v(xbias.pgate)             = {0.65 + 1.57 * shift}
+ v(xbias.pleg)              = {1.08 + 0.86 * shift}
+ v(xbias.range_b)           = {range_sel > 0.5 ? 0 : vdd}
+ v(xbias.range_d)           = {range_sel > 0.5 ? vdd : 0}
+ v(xbias.range_n)           = {range_sel > 0.5 ? 0 : vdd}
+ v(xbias.range_rc)          = {range_sel > 0.5 ? 0 : vdd}
+ v(xbias.regulated)         = {vdd}
+ v(xbias.regulated_n)       = 0
+ v(xbias.regulated_rc)      = {vdd}
+ v(xbias.release)           = {vdd}
+ v(xbias.rep_dl)            = {1.08 + 0.86 * shift}
+ v(xbias.rep_edge)          = {0.13 + 0.19 * shift}
+ v(xbias.rep_gate)          = {0.4 - 0.4 * shift}
+ v(xbias.rep_l)             = {1.08 + 0.86 * shift}
+ v(xbias.rep_top)           = {0.14 + 0.2 * shift}
+ v(xbias.sref)              = {range_sel > 0.5 ? 0.38 + 0.07 * shift : 0.37 + 0.02 * shift}
+ v(xbias.sref_low)          = {vdd}
+ v(xbias.sref_low_n)        = 0
+ v(xbias.started)           = {vdd}
+ v(xbias.started_n)         = 0
+ v(xbias.tail)              = {range_sel > 0.5 ? 0.94 - 0.36 * shift : 0.94 - 0.38 * shift}
+ v(xbias.rest_n)            = 0
+ v(xbias.track_n)           = 0
+ v(xbias.vbn_mid)           = {range_sel > 0.5 ? 0.36 - 0.41 * shift : 0.25 - 0.64 * shift}
+ v(xbias.win_hi)            = {range_sel > 0.5 ? 1.11 + 0.79 * shift : 1.1 + 0.72 * shift}
+ v(xbias.win_lo)            = {range_sel > 0.5 ? 0.07 + 0.05 * shift : 0.07 + 0.03 * shift}

* Output cascode and array nodes
.nodeset
+ v(dmp)                     = {0.38 + 0.08 * shift}
+ v(gate_dump)               = {range_sel > 0.5 ? (code < 1.5 ? 1.55 - 0.43 * shift : (code < 200 ? 1.39 - 0.57 * shift : (code < 254.5 ? 0.99 - 1.06 * shift : 0.88 - 1.27 * shift))) : (code < 1.5 ? 1.28 - 0.69 * shift : (code < 200 ? 1.20 - 0.78 * shift : (code < 254.5 ? 0.93 - 1.16 * shift : 0.83 - 1.38 * shift)))}
+ v(gate_main)               = {range_sel > 0.5 ? (code < 0.5 ? 0.91 - 1.21 * shift : (code < 1.5 ? 1.02 - 1.00 * shift : (code < 200 ? 1.43 - 0.50 * shift : 1.59 - 0.34 * shift))) : (code < 0.5 ? 0.87 - 1.32 * shift : (code < 1.5 ? 0.97 - 1.10 * shift : (code < 200 ? 1.23 - 0.71 * shift : 1.32 - 0.62 * shift)))}
+ v(iout)                    = {code < 0.5 ? (range_sel > 0.5 ? 1.96 - 0.49 * shift : 2.6 - 0.97 * shift) : 1.5 + laser_vs * ln((exp(fs_nominal / laser_ik) - 1) / (exp(code * fs_nominal / 255 / laser_ik) - 1))}
+ v(sum)                     = {range_sel > 0.5 ? 0.39 + 0.08 * shift : 0.41 + 0.06 * shift}
+ v(rest)                    = {vdd}
+ v(track)                   = {vdd}
+ v(xcascode.clk_late)       = 0
+ v(xcascode.clk_late_n)     = {vdd}
+ v(xcascode.clk_n)          = {vdd}
+ v(xcascode.comp_dump)      = 0
+ v(xcascode.comp_main)      = 0
+ v(xcascode.delay_in)       = 0
+ v(xcascode.delay_rc)       = 0
+ v(xcascode.floor_mid)      = {0.98 - 1.08 * shift}
+ v(xcascode.hold_dmp)       = 0
+ v(xcascode.hold_dmp_n)     = {vdd}
+ v(xcascode.hold_sum)       = 0
+ v(xcascode.hold_sum_n)     = {vdd}
+ v(xcascode.nand_dn_a)      = 0
+ v(xcascode.nand_dn_b)      = 0
+ v(xcascode.nand_up_a)      = 0
+ v(xcascode.nand_up_b)      = 0
+ v(xcascode.ota_bias)       = {range_sel > 0.5 ? 0.69 + 1.49 * shift : 0.81 + 1.66 * shift}
+ v(xcascode.ota_mirror)     = {range_sel > 0.5 ? 0.31 - 0.62 * shift : 0.24 - 0.76 * shift}
+ v(xcascode.ota_out)        = {range_sel > 0.5 ? 0.32 - 0.69 * shift : 0.24 - 0.86 * shift}
+ v(xcascode.ota_tail)       = {range_sel > 0.5 ? 0.88 - 0.26 * shift : 0.8 - 0.39 * shift}
+ v(xcascode.pv_foot)        = {0.38 + 0.06 * shift}
+ v(xcascode.pv_gate)        = {range_sel > 0.5 ? 1.43 - 0.27 * shift : 1.24 - 0.58 * shift}
+ v(xcascode.pv_leg)         = {range_sel > 0.5 ? 0.75 - 1.36 * shift : 0.85 - 1.23 * shift}
+ v(xcascode.pv_mirror)      = {range_sel > 0.5 ? 1.83 + 2.8 * shift : 2.25 + 3.27 * shift}
+ v(xcascode.release_dmp)    = 0
+ v(xcascode.release_sum)    = 0
+ v(xcascode.shift_dump)     = 0
+ v(xcascode.shift_dump_n)   = {vddo}
+ v(xcascode.shift_main)     = 0
+ v(xcascode.shift_main_n)   = {vddo}
+ v(xcascode.sink_dmp)       = {0.3 + 0.4 * shift}
+ v(xcascode.sink_sum)       = {0.3 + 0.4 * shift}
+ v(xcascode.rest_hold)      = 0
+ v(xcascode.rest_set_n)     = {vdd}
+ v(xcascode.track_a)        = {0.92 + 1.9 * shift}
+ v(xcascode.track_b)        = 0
+ v(xcascode.track_dir)      = {vdd}
+ v(xcascode.vpv)            = {range_sel > 0.5 ? 2.28 - 1.29 * shift : 2.0 - 1.75 * shift}
+ v(xcascode.window_down)    = 0
+ v(xcascode.window_down_n)  = {vdd}
+ v(xcascode.window_up)      = 0
+ v(xcascode.window_up_n)    = {vdd}

* Boost amplifiers
.nodeset
+ v(xota_dump.ax)            = {0.67 - 0.89 * shift}
+ v(xota_dump.bx)            = {3.15 + 2.45 * shift}
+ v(xota_dump.db)            = {1.98 + 2.94 * shift}
+ v(xota_dump.fa)            = {0.41 + 0.36 * shift}
+ v(xota_dump.fb)            = {0.42 + 0.40 * shift}
+ v(xota_dump.pa)            = {2.66 + 1.85 * shift}
+ v(xota_dump.pb)            = {2.66 + 1.87 * shift}
+ v(xota_dump.sa)            = {1.45 - 0.74 * shift}
+ v(xota_dump.sb)            = {1.45 - 0.74 * shift}
+ v(xota_dump.tail)          = {1.67 - 1.51 * shift}
+ v(xota_dump.tailx)         = {1.09 - 1.20 * shift}
+ v(xota_dump.vbn)           = {0.96 - 0.67 * shift}
+ v(xota_dump.vcl)           = {1.36 - 0.16 * shift}
+ v(xota_dump.vcn)           = {1.39 - 0.18 * shift}
+ v(xota_dump.vcp)           = {1.28 + 2.31 * shift}
+ v(xota_main.ax)            = {0.67 - 0.89 * shift}
+ v(xota_main.bx)            = {3.15 + 2.45 * shift}
+ v(xota_main.db)            = {1.98 + 2.94 * shift}
+ v(xota_main.fa)            = {0.41 + 0.36 * shift}
+ v(xota_main.fb)            = {0.42 + 0.40 * shift}
+ v(xota_main.pa)            = {2.66 + 1.85 * shift}
+ v(xota_main.pb)            = {2.66 + 1.87 * shift}
+ v(xota_main.sa)            = {1.45 - 0.74 * shift}
+ v(xota_main.sb)            = {1.45 - 0.74 * shift}
+ v(xota_main.tail)          = {1.67 - 1.51 * shift}
+ v(xota_main.tailx)         = {1.09 - 1.20 * shift}
+ v(xota_main.vbn)           = {0.96 - 0.67 * shift}
+ v(xota_main.vcl)           = {1.36 - 0.16 * shift}
+ v(xota_main.vcn)           = {1.39 - 0.18 * shift}
+ v(xota_main.vcp)           = {1.28 + 2.31 * shift}
