* =============================================================================
* nodeset_dac.inc   Start values of the bias generator in the whole DAC
* =============================================================================

* The kit's transistor models have no voltage limiting, so a cold Newton step
* with 50 uA into iref leaves their range. These start values put the bias
* generator near regulation, with its flags in their regulated states. The
* nodes near vdd are given relative to vdd, which is 1.08 V at the slow
* corner. nodeset_static.inc holds the same values for the static testbench.
.nodeset v(iref)=0.45 v(xdac.xbias.nref)=0.12 v(xdac.xbias.ncopy)=0.12
+ v(xdac.xbias.pgate)={vdd - 0.56} v(xdac.xbias.pdio)={vdd - 0.12} v(xdac.xbias.pleg)={vdd - 0.12}
+ v(xdac.xbias.sref)=0.35 v(xdac.vsum_ref)=0.35 v(xdac.vbn)=0.35 v(xdac.xbias.tail)={vdd - 0.4}
+ v(xdac.xbias.mirror)=0.35 v(xdac.xbias.rep_gate)=0.4 v(xdac.xbias.rep_edge)=0.13
+ v(xdac.xbias.rep_top)=0.14 v(xdac.xbias.aid_det)={vdd} v(xdac.xbias.aid)={vdd}
+ v(xdac.xbias.started)={vdd} v(xdac.xbias.started_n)=0 v(xdac.xbias.sref_low)={vdd}
+ v(xdac.xbias.sref_low_n)=0 v(xdac.xbias.far_below)=0 v(xdac.xbias.regulated)={vdd}
+ v(xdac.xbias.regulated_n)=0 v(xdac.xbias.hold)=0 v(xdac.xbias.hold_n)={vdd}
+ v(xdac.xbias.release)={vdd} v(xdac.xbias.edge)=0 v(xdac.clear_n)={vdd}
+ v(xdac.xbias.good)={vdd} v(xdac.xbias.good_n)=0
