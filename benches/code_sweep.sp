code_sweep
* =============================================================================
* code_sweep.sp   Operating points over the codes of both ranges
* =============================================================================

.param range_sel = 1
.param code      = 0
.param ac_main   = 0
.param ac_dump   = 0
.param ac_bias   = 0

.include laser.inc
.include static_dac.inc

* -----------------------------------------------------------------------------
* Replica sources for the saturation edge
* -----------------------------------------------------------------------------

* The saturation voltage of a source is taken from the triode slope of a bench
* replica at the array's vbn, since a normal run cannot read the device's
* own vdss. Two replicas sit with their drains at 10 mV and 20 mV, and a
* parabola through both gives the slope g0 at zero VDS. A third copies sum
* through an ideal buffer and carries exactly a unit's current at the on
* source's VDS, so VDSAT = 2 I / g0, the square-law overdrive. These cells
* load neither sum nor vbn at DC.
vrep_drive rep_drive 0 {vdd}
erep_on    rep_on    0 sum 0 1
vrep_lo1   rep_lo1   0 10m
vrep_lo2   rep_lo2   0 20m
xrep_on    rep_on  rep_on  rep_drive 0 vbn 0 unit_cell
xrep_lo1   rep_lo1 rep_lo1 rep_drive 0 vbn 0 unit_cell
xrep_lo2   rep_lo2 rep_lo2 rep_drive 0 vbn 0 unit_cell

* Every code after the first starts from the operating point before it, so
* the lines are moved with alter rather than alterparam and reset. The kit's
* MOS models have no voltage limiting, so the 50 uA into iref sends a cold
* Newton step far off. The bias generator's nodes and latches are set near
* their regulated values to avoid that.
.option rshunt=1e12 itl1=300
.nodeset v(iref)=0.45 v(xbias.nref)=0.12 v(xbias.ncopy)=0.12 v(xbias.pgate)=0.64
+ v(xbias.pdio)=1.08 v(xbias.pleg)=1.08 v(xbias.sref)=0.35 v(vsum_ref)=0.35 v(vbn)=0.35
+ v(xbias.tail)=0.8 v(xbias.mirror)=0.35 v(xbias.rep_gate)=0.4 v(xbias.rep_edge)=0.13
+ v(xbias.rep_top)=0.14 v(xbias.aid_det)={vdd} v(xbias.aid)={vdd} v(xbias.started)={vdd}
+ v(xbias.started_n)=0 v(xbias.sref_low)={vdd} v(xbias.sref_low_n)=0 v(xbias.far_below)=0
+ v(xbias.regulated)={vdd} v(xbias.regulated_n)=0 v(xbias.hold)=0 v(xbias.hold_n)={vdd}
+ v(xbias.release)={vdd} v(xbias.edge)=0 v(clear_n)={vdd} v(xbias.good)={vdd} v(xbias.good_n)=0
.csparam supply = {vdd}

.control

* The loops stay closed here. A failed operating point falls back to a
* transient one, which with the loop breaks at full size would leave the
* amplifiers' inputs at zero.
alter lbreak_main = 1e-9
alter lbreak_dump = 1e-9
alter lbreak_bias = 1e-9
alter cbreak_main = 1e-15
alter cbreak_dump = 1e-15
alter cbreak_bias = 1e-15

echo "# range code iout sum dmp vsum_ref" > code_sweep.txt
echo "# range code vsum_ref sref vds_on i_on vds_lo1 i_lo1 vds_lo2 i_lo2" > code_sweep_bias.txt
foreach range 1 0
  let level = $range * supply
  let full_scale = 2m + $range * 6m
  alter vrange dc = $&level
  alter irep_source dc = $&full_scale
  foreach value 0 1 2 3 4 8 16 32 64 127 128 129 192 240 254 255
    let code = $value
    let bits = code
    foreach line 0 1 2 3
      let on = bits - 2 * floor(bits / 2)
      let bits = floor(bits / 2)
      let high = on * supply
      let low = (1 - on) * supply
      alter vsw$line dc = $&high
      alter vswb$line dc = $&low
    end
    let segments = floor(code / 16)
    foreach line 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
      let on = segments ge ($line - 3)
      let high = on * supply
      let low = (1 - on) * supply
      alter vsw$line dc = $&high
      alter vswb$line dc = $&low
    end
    op
    echo "$range $value $&i(vmeas) $&v(sum) $&v(dmp) $&v(vsum_ref)" >> code_sweep.txt
    echo "$range $value $&v(vsum_ref) $&v(xbias.sref) $&v(xrep_on.common) $&i(erep_on) $&v(xrep_lo1.common) $&i(vrep_lo1) $&v(xrep_lo2.common) $&i(vrep_lo2)" >> code_sweep_bias.txt
  end
end
.endc

.end
