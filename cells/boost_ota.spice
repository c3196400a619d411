* =============================================================================
* boost_ota.spice   Folded-cascode gain-boost amplifier
* =============================================================================

.subckt boost_ota out inp inn ibias vddo vss

* bias from the sunk reference
XMb0   ibias ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ diode, 10 uA
XMb1   vbn   ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ 10 uA
XMb2   vbn   vbn   vss   vss   sg13_hv_nmos w=4u   l=2u    ng=2  $ sink master
XMb3   vcn   ibias vddo  vddo  sg13_hv_pmos w=2u   l=2u    ng=1  $ 5 uA
XR3    vcn   vcl   vss   rhigh w=0.5u l=28u                      $ keeps the fold sinks saturated at fast
XMb4   vcl   vcl   vss   vss   sg13_hv_nmos w=2u   l=4u    ng=1  $ sets fold nodes near 0.35 V
XMb5   vcp   vcp   vddo  vddo  sg13_hv_pmos w=1u   l=4u    ng=1  $ weak diode, wide swing
XMb6   vcp   vbn   vss   vss   sg13_hv_nmos w=2u   l=2u    ng=1  $ 5 uA

* input pair
XMt    tail  ibias vddo  vddo  sg13_hv_pmos w=16u  l=2u    ng=4  $ 40 uA
XR1    tail  sa    vddo  rhigh w=0.5u l=4u                       $ degeneration, sets gm
XR2    tail  sb    vddo  rhigh w=0.5u l=4u
XM1    fa    inn   sa    sa    sg13_hv_pmos w=4u   l=1u    ng=1
XM2    fb    inp   sb    sb    sg13_hv_pmos w=4u   l=1u    ng=1

* folding sinks and cascodes
XMn1   fa    vbn   vss   vss   sg13_hv_nmos w=18u  l=2u    ng=9  $ 45 uA, above the tail
XMn2   fb    vbn   vss   vss   sg13_hv_nmos w=18u  l=2u    ng=9
XMn3   out   vcn   fa    vss   sg13_hv_nmos w=10u  l=2u    ng=2  $ L 2u for gain
XMn4   db    vcn   fb    vss   sg13_hv_nmos w=10u  l=2u    ng=2

* cascoded mirror load
XMp3   pb    db    vddo  vddo  sg13_hv_pmos w=10u  l=2u    ng=2
XMp4   pa    db    vddo  vddo  sg13_hv_pmos w=10u  l=2u    ng=2
XMp5   db    vcp   pb    vddo  sg13_hv_pmos w=10u  l=2u    ng=2  $ L 2u for gain
XMp6   out   vcp   pa    vddo  sg13_hv_pmos w=10u  l=2u    ng=2

* rising slew boost
* The offset pair idles with inn at vsum_ref and Mk holds bx at vddo, so the
* boost adds no gm or offset. It sources up to about 80 uA once inn falls
* about 80 mV below inp, which the degenerated pair cannot.
XMa0   tailx ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ 10 uA
XMa1   ax    inn   tailx tailx sg13_hv_pmos w=2u   l=0.45u ng=1  $ 1 to 8 offset
XMa2   vss   inp   tailx tailx sg13_hv_pmos w=16u  l=0.45u ng=2
XMr1   ax    ax    vss   vss   sg13_hv_nmos w=1u   l=0.45u ng=1  $ short L for speed
XMr2   bx    ax    vss   vss   sg13_hv_nmos w=3u   l=0.45u ng=1
XMk    bx    ibias vddo  vddo  sg13_hv_pmos w=4u   l=2u    ng=1  $ 10 uA dead zone
XMx    bx    bx    vddo  vddo  sg13_hv_pmos w=2u   l=0.45u ng=1
XMbst  out   bx    vddo  vddo  sg13_hv_pmos w=8u   l=0.45u ng=2  $ 1 to 4

* The compensation (series Cc and Rz to vss) sits on the cascode gate in
* output_cascode, where the gate preview can reset it.

.ends boost_ota
