* =============================================================================
* switch_driver.spice   Master-slave switch drivers, one stage a line
* =============================================================================

* -----------------------------------------------------------------------------
* Shared core: clock, master latch, slave latch and predrivers
* -----------------------------------------------------------------------------

* Outputs pre_sw and pre_swb are the inverted switch lines. Both slave nodes
* are written at the same instant from the two static master nodes, so the sw
* and swb paths stay symmetric. Each predriver sees the same gate load on
* every line, output stage and trim together, which keeps the delays matched.
.subckt switch_driver_core d clk rst_n pre_sw pre_swb vdd vss

* local clock phases
xc1p  clk_n clk   vdd vdd sg13_lv_pmos w=0.8u  l=0.13u          $ light load on the clk line
xc1n  clk_n clk   vss vss sg13_lv_nmos w=0.5u  l=0.13u
xc2p  clk_p clk_n vdd vdd sg13_lv_pmos w=1.2u  l=0.13u          $ drives six clocked gates
xc2n  clk_p clk_n vss vss sg13_lv_nmos w=0.8u  l=0.13u

* reset, active high
xr1p  rst   rst_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u          $ static, minimum
xr1n  rst   rst_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* master, transparent while clk is high
xm1n  d        clk_p master vss sg13_lv_nmos w=0.3u  l=0.13u    $ transmission gate
xm1p  d        clk_n master vdd sg13_lv_pmos w=0.3u  l=0.13u
xm2p  master_b master vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u    $ NAND with rst_n
xm3p  master_b rst_n  vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u
xm2n  master_b master s1     vss sg13_lv_nmos w=0.42u l=0.13u    $ series pair, 1.4x
xm3n  s1       rst_n  vss    vss sg13_lv_nmos w=0.42u l=0.13u
xm4p  s2       master_b vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u    $ keeper, on while clk is low
xm5p  master   clk_p  s2     vdd sg13_lv_pmos w=0.3u  l=0.13u
xm5n  master   clk_n  s3     vss sg13_lv_nmos w=0.3u  l=0.13u
xm4n  s3       master_b vss  vss sg13_lv_nmos w=0.3u  l=0.13u

* slave write, clocked inverters on while clk is low
xs1p  s4      master_b vdd   vdd sg13_lv_pmos w=1.0u  l=0.13u    $ drives the predriver input
xs2p  slave   clk_p    s4    vdd sg13_lv_pmos w=1.0u  l=0.13u
xs2n  slave   clk_n    s5    vss sg13_lv_nmos w=0.6u  l=0.13u
xs1n  s5      master_b vss   vss sg13_lv_nmos w=0.6u  l=0.13u
xs3p  s6      master   vdd   vdd sg13_lv_pmos w=1.0u  l=0.13u    $ mirror of slave
xs4p  slave_b clk_p    s6    vdd sg13_lv_pmos w=1.0u  l=0.13u
xs4n  slave_b clk_n    s7    vss sg13_lv_nmos w=0.6u  l=0.13u
xs3n  s7      master   vss   vss sg13_lv_nmos w=0.6u  l=0.13u

* slave hold while clk is high
* The hold gates carry the reset, because with clk held high the slave is
* closed and only these gates drive its nodes.
xk1p  s8      rst      vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u    $ clocked NOR, slave = 0 in reset
xk2p  s9      slave_b  s8    vdd sg13_lv_pmos w=0.3u  l=0.13u
xk3p  slave   clk_n    s9    vdd sg13_lv_pmos w=0.3u  l=0.13u
xk3n  slave   clk_p    s10   vss sg13_lv_nmos w=0.3u  l=0.13u
xk1n  s10     slave_b  vss   vss sg13_lv_nmos w=0.15u l=0.13u    $ keeper only
xk2n  s10     rst      vss   vss sg13_lv_nmos w=0.3u  l=0.13u    $ reset pull-down
xk4p  s11     slave    vdd   vdd sg13_lv_pmos w=0.15u l=0.13u    $ clocked NAND, slave_b = 1 in reset
xk5p  s11     rst_n    vdd   vdd sg13_lv_pmos w=0.3u  l=0.13u    $ reset pull-up
xk6p  slave_b clk_n    s11   vdd sg13_lv_pmos w=0.3u  l=0.13u
xk6n  slave_b clk_p    s12   vss sg13_lv_nmos w=0.3u  l=0.13u
xk4n  s12     slave    s13   vss sg13_lv_nmos w=0.3u  l=0.13u
xk5n  s13     rst_n    vss   vss sg13_lv_nmos w=0.3u  l=0.13u

* predrivers, strong pull-down for a fast rising switch line
xp1p  pre_sw  slave    vdd   vdd sg13_lv_pmos w=4.8u  l=0.13u ng=2   $ slow rise, late falling line
xp1n  pre_sw  slave    vss   vss sg13_lv_nmos w=8.4u  l=0.13u ng=4   $ fast fall, early rising line
xp2p  pre_swb slave_b  vdd   vdd sg13_lv_pmos w=4.8u  l=0.13u ng=2
xp2n  pre_swb slave_b  vss   vss sg13_lv_nmos w=8.4u  l=0.13u ng=4
.ends switch_driver_core

* -----------------------------------------------------------------------------
* Output stage and predriver trim
* -----------------------------------------------------------------------------

* One inverter drives one switch line, and its width follows that line's
* extracted load. The trim devices bring the gate width on the predriver node
* to 41 um / 18.7 um on every line, just above the widest stage, so the
* predrivers of all lines switch alike.
.subckt switch_driver_output out in vdd vss params: wp=28u wn=12.7u
xop   out  in  vdd vdd sg13_lv_pmos w={wp}       l=0.13u ng={ceil(wp/2.2e-6)}               $ 2.2:1 keeps the crossing high
xon   out  in  vss vss sg13_lv_nmos w={wn}       l=0.13u ng={ceil(wn/2.2e-6)}
xtp   vdd  in  vdd vdd sg13_lv_pmos w={41u-wp}   l=0.13u ng={ceil((41u-wp)/2.2e-6)}         $ load trim
xtn   vss  in  vss vss sg13_lv_nmos w={18.7u-wn} l=0.13u ng={ceil((18.7u-wn)/2.2e-6)}
.ends switch_driver_output

* -----------------------------------------------------------------------------
* Drivers
* -----------------------------------------------------------------------------

* The widths are set per instance in bias_dac.spice. Each side was first
* scaled to its line's load at 28 um / 12.7 um per 600 fF, counting the
* extracted wire, the coupling to its own complement twice, because the pair
* swings in opposite directions, and 5.8 fF of switch gate a cell. The
* crossing delays from the short code pattern then trimmed each line by up to
* 24 %. The binary lines come out weaker than their load suggests, because
* most of their wire couples to lines of the same group that switch with
* them. A binary size defaults to its own line, the sixteen-cell size to a
* mean line.

.subckt switch_driver_1 d clk rst_n sw swb vdd vss params: wp=1.05u wn=0.5u wpb=1.2u wnb=0.5u
xcore   d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xout    sw  pre_sw  vdd vss switch_driver_output wp={wp}  wn={wn}
xoutb   swb pre_swb vdd vss switch_driver_output wp={wpb} wn={wnb}
.ends switch_driver_1

.subckt switch_driver_2 d clk rst_n sw swb vdd vss params: wp=2.15u wn=1u wpb=2.25u wnb=1.05u
xcore   d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xout    sw  pre_sw  vdd vss switch_driver_output wp={wp}  wn={wn}
xoutb   swb pre_swb vdd vss switch_driver_output wp={wpb} wn={wnb}
.ends switch_driver_2

.subckt switch_driver_4 d clk rst_n sw swb vdd vss params: wp=4.35u wn=1.95u wpb=4.65u wnb=2.1u
xcore   d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xout    sw  pre_sw  vdd vss switch_driver_output wp={wp}  wn={wn}
xoutb   swb pre_swb vdd vss switch_driver_output wp={wpb} wn={wnb}
.ends switch_driver_4

.subckt switch_driver_8 d clk rst_n sw swb vdd vss params: wp=8.55u wn=3.9u wpb=9.8u wnb=4.45u
xcore   d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xout    sw  pre_sw  vdd vss switch_driver_output wp={wp}  wn={wn}
xoutb   swb pre_swb vdd vss switch_driver_output wp={wpb} wn={wnb}
.ends switch_driver_8

.subckt switch_driver_16 d clk rst_n sw swb vdd vss params: wp=28.2u wn=12.8u wpb=28.45u wnb=12.9u
xcore   d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xout    sw  pre_sw  vdd vss switch_driver_output wp={wp}  wn={wn}
xoutb   swb pre_swb vdd vss switch_driver_output wp={wpb} wn={wnb}
.ends switch_driver_16
