* =============================================================================
* switch_driver.spice   Master-slave switch drivers, five sizes
* =============================================================================

* -----------------------------------------------------------------------------
* Shared core: clock, master latch, slave latch and predrivers
* -----------------------------------------------------------------------------

* Outputs pre_sw and pre_swb are the inverted switch lines. Both slave nodes
* are written at the same instant from the two static master nodes, so the sw
* and swb paths stay symmetric. Each predriver sees the gate load of the
* 16-cell output stage in every size, which keeps the delays matched.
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
xp1p  pre_sw  slave    vdd   vdd sg13_lv_pmos w=3.4u  l=0.13u ng=2   $ slow rise, late falling line
xp1n  pre_sw  slave    vss   vss sg13_lv_nmos w=6.0u  l=0.13u ng=3   $ fast fall, early rising line
xp2p  pre_swb slave_b  vdd   vdd sg13_lv_pmos w=3.4u  l=0.13u ng=2
xp2n  pre_swb slave_b  vss   vss sg13_lv_nmos w=6.0u  l=0.13u ng=3
.ends switch_driver_core

* -----------------------------------------------------------------------------
* Output stages, scaled to the load of each switch line
* -----------------------------------------------------------------------------

* A line carries one switch gate (6 fF, 3.37u/0.24u ng=2) per cell and the
* wire of unit_array.spice. Loads: 49.5 fF (1 cell), 58 fF (2), 75 fF (4),
* 109 fF (8) and 177 fF (16). The PMOS is 0.158 um per fF of load. The NMOS
* is 0.06 um per fF, raised by up to 20 % on the larger sizes because their
* switch gates hold the inversion charge early in the fall. The 2.5:1 ratio
* gives a fast rising and a slow falling line, which places the sw/swb
* crossing at 72 % to 88 % of vdd over the corners.
*
* Smaller sizes carry MOS capacitors (gate on the predriver node) that make up
* 95 % of the gate width missing from the 16-cell stage, the share that
* equalised the delays.

.subckt switch_driver_1 d clk rst_n sw swb vdd vss
xcore d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xo1p  sw   pre_sw  vdd vdd sg13_lv_pmos w=7.8u   l=0.13u ng=4     $ 49.5 fF line
xo1n  sw   pre_sw  vss vss sg13_lv_nmos w=3.0u   l=0.13u ng=2
xo2p  swb  pre_swb vdd vdd sg13_lv_pmos w=7.8u   l=0.13u ng=4
xo2n  swb  pre_swb vss vss sg13_lv_nmos w=3.0u   l=0.13u ng=2
xd1p  vdd  pre_sw  vdd vdd sg13_lv_pmos w=19.19u l=0.13u ng=10    $ load trim
xd1n  vss  pre_sw  vss vss sg13_lv_nmos w=9.21u  l=0.13u ng=5
xd2p  vdd  pre_swb vdd vdd sg13_lv_pmos w=19.19u l=0.13u ng=10
xd2n  vss  pre_swb vss vss sg13_lv_nmos w=9.21u  l=0.13u ng=5
.ends switch_driver_1

.subckt switch_driver_2 d clk rst_n sw swb vdd vss
xcore d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xo1p  sw   pre_sw  vdd vdd sg13_lv_pmos w=9.2u   l=0.13u ng=5     $ 58 fF line
xo1n  sw   pre_sw  vss vss sg13_lv_nmos w=3.6u   l=0.13u ng=2
xo2p  swb  pre_swb vdd vdd sg13_lv_pmos w=9.2u   l=0.13u ng=5
xo2n  swb  pre_swb vss vss sg13_lv_nmos w=3.6u   l=0.13u ng=2
xd1p  vdd  pre_sw  vdd vdd sg13_lv_pmos w=17.86u l=0.13u ng=9     $ load trim
xd1n  vss  pre_sw  vss vss sg13_lv_nmos w=8.64u  l=0.13u ng=4
xd2p  vdd  pre_swb vdd vdd sg13_lv_pmos w=17.86u l=0.13u ng=9
xd2n  vss  pre_swb vss vss sg13_lv_nmos w=8.64u  l=0.13u ng=4
.ends switch_driver_2

.subckt switch_driver_4 d clk rst_n sw swb vdd vss
xcore d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xo1p  sw   pre_sw  vdd vdd sg13_lv_pmos w=11.8u  l=0.13u ng=6     $ 75 fF line
xo1n  sw   pre_sw  vss vss sg13_lv_nmos w=4.7u   l=0.13u ng=2
xo2p  swb  pre_swb vdd vdd sg13_lv_pmos w=11.8u  l=0.13u ng=6
xo2n  swb  pre_swb vss vss sg13_lv_nmos w=4.7u   l=0.13u ng=2
xd1p  vdd  pre_sw  vdd vdd sg13_lv_pmos w=15.39u l=0.13u ng=8     $ load trim
xd1n  vss  pre_sw  vss vss sg13_lv_nmos w=7.6u   l=0.13u ng=4
xd2p  vdd  pre_swb vdd vdd sg13_lv_pmos w=15.39u l=0.13u ng=8
xd2n  vss  pre_swb vss vss sg13_lv_nmos w=7.6u   l=0.13u ng=4
.ends switch_driver_4

.subckt switch_driver_8 d clk rst_n sw swb vdd vss
xcore d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xo1p  sw   pre_sw  vdd vdd sg13_lv_pmos w=17.2u  l=0.13u ng=9     $ 109 fF line
xo1n  sw   pre_sw  vss vss sg13_lv_nmos w=7.2u   l=0.13u ng=4
xo2p  swb  pre_swb vdd vdd sg13_lv_pmos w=17.2u  l=0.13u ng=9
xo2n  swb  pre_swb vss vss sg13_lv_nmos w=7.2u   l=0.13u ng=4
xd1p  vdd  pre_sw  vdd vdd sg13_lv_pmos w=10.26u l=0.13u ng=5     $ load trim
xd1n  vss  pre_sw  vss vss sg13_lv_nmos w=5.22u  l=0.13u ng=3
xd2p  vdd  pre_swb vdd vdd sg13_lv_pmos w=10.26u l=0.13u ng=5
xd2n  vss  pre_swb vss vss sg13_lv_nmos w=5.22u  l=0.13u ng=3
.ends switch_driver_8

.subckt switch_driver_16 d clk rst_n sw swb vdd vss
xcore d clk rst_n pre_sw pre_swb vdd vss switch_driver_core
xo1p  sw   pre_sw  vdd vdd sg13_lv_pmos w=28.0u  l=0.13u ng=14    $ 177 fF line
xo1n  sw   pre_sw  vss vss sg13_lv_nmos w=12.7u  l=0.13u ng=6
xo2p  swb  pre_swb vdd vdd sg13_lv_pmos w=28.0u  l=0.13u ng=14
xo2n  swb  pre_swb vss vss sg13_lv_nmos w=12.7u  l=0.13u ng=6
.ends switch_driver_16
