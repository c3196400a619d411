* =============================================================================
* nodeset_static.inc   Start values of the bias generator, static testbench
* =============================================================================

* The kit's transistor models have no voltage limiting, so a cold Newton step
* with 50 uA into iref leaves their range. These start values put the bias
* generator near regulation, with its flags in their regulated states. The
* nodes near vdd are given relative to vdd, which is 1.08 V at the slow
* corner. nodeset_dac.inc holds the same values for the whole DAC.
.nodeset v(iref)=0.45 v(xbias.nref)=0.12 v(xbias.ncopy)=0.12
+ v(xbias.pgate)={vdd - 0.56} v(xbias.pdio)={vdd - 0.12} v(xbias.pleg)={vdd - 0.12}
+ v(xbias.sref)=0.35 v(vsum_ref)=0.35 v(vbn)=0.35 v(xbias.tail)={vdd - 0.4}
+ v(xbias.mirror)=0.35 v(xbias.rep_gate)=0.4 v(xbias.rep_edge)=0.13
+ v(xbias.rep_top)=0.14 v(xbias.aid_det)={vdd} v(xbias.aid)={vdd}
+ v(xbias.started)={vdd} v(xbias.started_n)=0 v(xbias.sref_low)={vdd}
+ v(xbias.sref_low_n)=0 v(xbias.far_below)=0 v(xbias.regulated)={vdd}
+ v(xbias.regulated_n)=0 v(xbias.hold)=0 v(xbias.hold_n)={vdd}
+ v(xbias.release)={vdd} v(xbias.edge)=0 v(clear_n)={vdd}
+ v(xbias.good)={vdd} v(xbias.good_n)=0
