* =============================================================================
* laser.inc   Laser-diode load of the DAC output
* =============================================================================

.param fs_nominal = {range_sel > 0.5 ? 8m : 2m}

* The bench supply sets 1.5 V at the pin at nominal full scale. A replica of
* the diode and its 5 ohm at that current gives the drop at every corner.
* vmeas reads the DAC's own pin current, without the 2 pF.
*
* The diode's shunt leakage (1 Mohm) is kept because at code 0 the pin
* otherwise hangs on the diode's few picoamperes, and a Newton step then
* throws the pin and the cascode drain volts away into NaN. It takes 1.5 uA
* at full scale, and the replica carries the same, so the pin stays at 1.5 V.
.model laser_diode d is=1e-19 n=1.5
irep_source 0 laser_replica {fs_nominal}
dlaser_rep  laser_replica laser_replica_r laser_diode
rleak_rep   laser_replica laser_replica_r 1meg
rlaser_rep  laser_replica_r 0 5
blaser      laser_supply 0 v = {1.5} + v(laser_replica)
dlaser      laser_supply laser_k laser_diode
rleak       laser_supply laser_k 1meg
rlaser      laser_k laser_pin 5
cpin        laser_pin 0 2p
vmeas       laser_pin iout 0

