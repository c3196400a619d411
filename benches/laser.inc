* =============================================================================
* laser.inc   Laser-diode load of the DAC output
* =============================================================================

.param fs_nominal = {range_sel > 0.5 ? 8m : 2m}

* The laser is a smooth forward law, i = ik ln(1 + exp((v - vk) / vs)): an
* exponential tail below the knee at 1.4 V and 5 ohm above it (vs / ik),
* where a laser above threshold is nearly linear. An exponential diode with a
* 5 ohm resistor in series was used first, and at the slow corner its node
* stopped the transient with a too small timestep (failure note 39).
*
* The bench supply sets 1.5 V at the pin at nominal full scale. A replica of
* the laser driven at that current gives the drop. vmeas reads the DAC's own
* pin current, without the capacitances.
*
* The laser's shunt leakage (1 Mohm) is kept because at code 0 the pin
* otherwise hangs on the tail's few picoamperes, and a Newton step then
* throws the pin and the cascode drain volts away into NaN. It takes 1.5 uA
* at full scale, and the replica carries the same, so the pin stays at 1.5 V.
* The laser's junction and its package give 1 pF across it and 2 pF at the pin.
.param laser_vk = 1.4
.param laser_vs = 0.04
.param laser_ik = 8m
.func laser_law(v) {laser_ik * ((v - laser_vk) / laser_vs > 40 ? (v - laser_vk) / laser_vs
+                    : ln(1 + exp((v - laser_vk) / laser_vs)))}

irep_source 0 laser_replica {fs_nominal}
brep        laser_replica 0 i = laser_law(v(laser_replica))
rleak_rep   laser_replica 0 1meg
blaser      laser_supply 0 v = {1.5} + v(laser_replica)
bdiode      laser_supply laser_pin i = laser_law(v(laser_supply, laser_pin))
rleak       laser_supply laser_pin 1meg
claser      laser_supply laser_pin 1p
cpin        laser_pin 0 2p
vmeas       laser_pin iout 0
