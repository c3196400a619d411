* =============================================================================
* boost_ota.spice   Folded-cascode gain-boost amplifier
* =============================================================================

.subckt boost_ota out inp inn ibias vddo vss

* bias from the sunk reference
XMb0   ibias ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ diode, takes ibias
XMb1   vbn   ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ 1:1
XMb2   vbn   vbn   vss   vss   sg13_hv_nmos w=12u  l=6u    ng=2  $ sink master, L of the sinks
XMb3   vcn   ibias vddo  vddo  sg13_hv_pmos w=2u   l=2u    ng=1  $ half of ibias
XR3    vcn   vcl   vss   rppd  w=0.5u l=10u                     $ trims the fold level
XMb4   vcl   vcl   vss   vss   sg13_hv_nmos w=1u   l=4u    ng=1  $ dense diode, fold level rises with temperature
XMb5   vcp   vcp   vddo  vddo  sg13_hv_pmos w=1u   l=4u    ng=1  $ weak diode, wide swing
XMb6   vcp   vbn   vss   vss   sg13_hv_nmos w=2u   l=2u    ng=1  $ half of ibias

* input pair
* The rhigh degeneration falls with temperature and so holds the pair's gm,
* and the loops' crossover with it, within about 20 % from the cold slow
* corner to the hot fast one. Its drop is small, so its mismatch adds under
* 2 mV.
XMt    tail  ibias vddo  vddo  sg13_hv_pmos w=16u  l=2u    ng=4  $ 4 x ibias
XR1    tail  sa    vddo  rhigh w=4u   l=24u                      $ about 8 kohm, wide for matching
XR2    tail  sb    vddo  rhigh w=4u   l=24u
XM1    fa    inn   sa    sa    sg13_hv_pmos w=20u  l=2u    ng=1  $ 40 um2 for offset
XM2    fb    inp   sb    sb    sg13_hv_pmos w=20u  l=2u    ng=1

* folding sinks and cascodes
XMn1   fa    vbn   vss   vss   sg13_hv_nmos w=54u  l=6u    ng=6  $ 4.5 x ibias, 324 um2 for offset
XMn2   fb    vbn   vss   vss   sg13_hv_nmos w=54u  l=6u    ng=6
XMn3   out   vcn   fa    vss   sg13_hv_nmos w=10u  l=1u    ng=1  $ low VDSAT at the 1 LSB gate voltage, small fold node
XMn4   db    vcn   fb    vss   sg13_hv_nmos w=10u  l=1u    ng=1

* cascoded mirror load
XMp3   pb    db    vddo  vddo  sg13_hv_pmos w=8u   l=1.6u  ng=2  $ small db node keeps the mirror pole high
XMp4   pa    db    vddo  vddo  sg13_hv_pmos w=8u   l=1.6u  ng=2
XMp5   db    vcp   pb    vddo  sg13_hv_pmos w=10u  l=1u    ng=2  $ short for the mirror pole
XMp6   out   vcp   pa    vddo  sg13_hv_pmos w=10u  l=1u    ng=2

* rising slew boost
* The offset pair idles with inn at vsum_ref and Mk holds bx at vddo, so the
* boost adds no gm or offset. It sources up to about 80 uA once inn falls
* about 80 mV below inp, which the degenerated pair cannot. At the fast
* corner the short Mr2 carries about twice its ratio of Mr1's current (DIBL
* at 3.4 V), so Mk sources 1.25 times ibias. At 1 times ibias Mk barely held
* bx and Mbst leaked 55 nA into out. Mk also sets how hard the boost drives
* a full-scale step, which trades the 8 mA step against the 2 mA one.
XMa0   tailx ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ 1:1
XMa1   ax    inn   tailx tailx sg13_hv_pmos w=2u   l=0.45u ng=1  $ 1 to 8 offset
XMa2   vss   inp   tailx tailx sg13_hv_pmos w=16u  l=0.45u ng=2
XMr1   ax    ax    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  $ short L for speed
XMr2   bx    ax    vss   vss   sg13_hv_nmos w=3u   l=0.45u ng=1
XMk    bx    ibias vddo  vddo  sg13_hv_pmos w=5u   l=2u    ng=1  $ dead zone, 1.25 x ibias
XMx    bx    bx    vddo  vddo  sg13_hv_pmos w=2u   l=0.45u ng=1
XMbst  out   bx    vddo  vddo  sg13_hv_pmos w=8u   l=0.45u ng=2  $ 1 to 4

* The compensation (series Cc and Rz to vss) sits on the cascode gate in
* output_cascode, where the gate preview can reset it.

.ends boost_ota
