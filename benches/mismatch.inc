* =============================================================================
* mismatch.inc   Segment currents of one mismatch sample on one range
* =============================================================================

* A deck sets range_sel.

.param hold   = 500n
.param ramp   = 20n
.param stop   = {19 * hold + 1.5u}
.csparam stop = {stop}

.options reltol=1e-4

* -----------------------------------------------------------------------------
* Supplies, reference and output pin
* -----------------------------------------------------------------------------

* The pin is held at 1.5 V, the laser's pin voltage at full scale, so that the
* array alone sets the currents.
vdd_supply  vdd       0 {vdd}
vddo_supply vddo      0 {vddo}
vidump      vddo      idump 0
iref_source vdd       iref 50u
vpin        laser_pin 0 1.5
vmeas       laser_pin iout 0
vrange      range     0 {range_sel * vdd}

* -----------------------------------------------------------------------------
* Analog blocks, loops closed
* -----------------------------------------------------------------------------

xbias     vbn vbn_leg vbn_leg vsum_ref vfl pd ibias_main ibias_dump clear_n track rest iref range vdd vdd vddo 0
+ bias_generator
xota_main gate_main vsum_ref sum ibias_main vddo 0 boost_ota
xota_dump gate_dump vsum_ref dmp ibias_dump vddo 0 boost_ota
xcascode  iout idump sum dmp gate_main gate_dump vfl vsum_ref pd vbn track rest 0 0 0 0 vdd vddo 0
+ output_cascode
xarray sum dmp vbn
+ sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 sw9 sw10 sw11 sw12 sw13 sw14 sw15 sw16 sw17 sw18
+ swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 swb8 swb9 swb10 swb11 swb12 swb13 swb14 swb15 swb16 swb17 swb18
+ 0 unit_array

* -----------------------------------------------------------------------------
* Switch lines
* -----------------------------------------------------------------------------

* In state n the segments 0 to n - 1 are steered to the dump, so state 0 is
* full scale and state 19 is code 0, and segment k is the difference of
* states k and k + 1. The states are held in one transient from the
* operating point because a dc sweep or an operating point a state lost
* Newton convergence whenever one side's amplifier had to leave its idle
* level (failure note 53). Code 0 is held 1.5 us for the idle side to settle.
vstate state 0 pwl(0 0
+ { 1 * hold}  0 { 1 * hold + ramp}  1
+ { 2 * hold}  1 { 2 * hold + ramp}  2
+ { 3 * hold}  2 { 3 * hold + ramp}  3
+ { 4 * hold}  3 { 4 * hold + ramp}  4
+ { 5 * hold}  4 { 5 * hold + ramp}  5
+ { 6 * hold}  5 { 6 * hold + ramp}  6
+ { 7 * hold}  6 { 7 * hold + ramp}  7
+ { 8 * hold}  7 { 8 * hold + ramp}  8
+ { 9 * hold}  8 { 9 * hold + ramp}  9
+ {10 * hold}  9 {10 * hold + ramp} 10
+ {11 * hold} 10 {11 * hold + ramp} 11
+ {12 * hold} 11 {12 * hold + ramp} 12
+ {13 * hold} 12 {13 * hold + ramp} 13
+ {14 * hold} 13 {14 * hold + ramp} 14
+ {15 * hold} 14 {15 * hold + ramp} 15
+ {16 * hold} 15 {16 * hold + ramp} 16
+ {17 * hold} 16 {17 * hold + ramp} 17
+ {18 * hold} 17 {18 * hold + ramp} 18
+ {19 * hold} 18 {19 * hold + ramp} 19)

bsw0   sw0   0 v = {vdd} * (1 - min(1, max(0, v(state) -  0)))
bsw1   sw1   0 v = {vdd} * (1 - min(1, max(0, v(state) -  1)))
bsw2   sw2   0 v = {vdd} * (1 - min(1, max(0, v(state) -  2)))
bsw3   sw3   0 v = {vdd} * (1 - min(1, max(0, v(state) -  3)))
bsw4   sw4   0 v = {vdd} * (1 - min(1, max(0, v(state) -  4)))
bsw5   sw5   0 v = {vdd} * (1 - min(1, max(0, v(state) -  5)))
bsw6   sw6   0 v = {vdd} * (1 - min(1, max(0, v(state) -  6)))
bsw7   sw7   0 v = {vdd} * (1 - min(1, max(0, v(state) -  7)))
bsw8   sw8   0 v = {vdd} * (1 - min(1, max(0, v(state) -  8)))
bsw9   sw9   0 v = {vdd} * (1 - min(1, max(0, v(state) -  9)))
bsw10  sw10  0 v = {vdd} * (1 - min(1, max(0, v(state) - 10)))
bsw11  sw11  0 v = {vdd} * (1 - min(1, max(0, v(state) - 11)))
bsw12  sw12  0 v = {vdd} * (1 - min(1, max(0, v(state) - 12)))
bsw13  sw13  0 v = {vdd} * (1 - min(1, max(0, v(state) - 13)))
bsw14  sw14  0 v = {vdd} * (1 - min(1, max(0, v(state) - 14)))
bsw15  sw15  0 v = {vdd} * (1 - min(1, max(0, v(state) - 15)))
bsw16  sw16  0 v = {vdd} * (1 - min(1, max(0, v(state) - 16)))
bsw17  sw17  0 v = {vdd} * (1 - min(1, max(0, v(state) - 17)))
bsw18  sw18  0 v = {vdd} * (1 - min(1, max(0, v(state) - 18)))

bswb0   swb0   0 v = {vdd} - v(sw0)
bswb1   swb1   0 v = {vdd} - v(sw1)
bswb2   swb2   0 v = {vdd} - v(sw2)
bswb3   swb3   0 v = {vdd} - v(sw3)
bswb4   swb4   0 v = {vdd} - v(sw4)
bswb5   swb5   0 v = {vdd} - v(sw5)
bswb6   swb6   0 v = {vdd} - v(sw6)
bswb7   swb7   0 v = {vdd} - v(sw7)
bswb8   swb8   0 v = {vdd} - v(sw8)
bswb9   swb9   0 v = {vdd} - v(sw9)
bswb10  swb10  0 v = {vdd} - v(sw10)
bswb11  swb11  0 v = {vdd} - v(sw11)
bswb12  swb12  0 v = {vdd} - v(sw12)
bswb13  swb13  0 v = {vdd} - v(sw13)
bswb14  swb14  0 v = {vdd} - v(sw14)
bswb15  swb15  0 v = {vdd} - v(sw15)
bswb16  swb16  0 v = {vdd} - v(sw16)
bswb17  swb17  0 v = {vdd} - v(sw17)
bswb18  swb18  0 v = {vdd} - v(sw18)

* -----------------------------------------------------------------------------
* Analysis
* -----------------------------------------------------------------------------

.include nodeset_mismatch.inc

.control
save i(vmeas) v(state) v(range)
tran 2n $&stop 0 100n
wrdata mismatch.txt i(vmeas) v(state) v(range)
.endc
