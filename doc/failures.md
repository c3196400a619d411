# Design failures

Each entry gives what failed, the cause and the fix. Figures come from schematic runs at the typical corner unless stated.

## 1. Cascoded reference diode on the 2 mA range

The first bias generator closed the reference diode through an lv cascode whose source was meant to sit at `vsum_ref`. On the 2 mA range the copied unit current came out 5 % high. The unit sources run near weak inversion, so `vbn` is 0.26 V to 0.29 V on that range, below `vsum_ref` (0.375 V). The cascode was left in triode and the reference leg's drains sat 0.1 V below the array's. The reference leg now has its drains on its own node `sref`, and a small PMOS-input amplifier drives `vbn` until `sref` equals `vsum_ref`. The array's gate capacitance on `vbn` compensates the loop. The copy error is now +0.3 % (8 mA) and +0.6 % (2 mA) in a one-cell DC run.

## 2. Mirror copy error from unequal drain voltages

The NMOS copy of `iref` delivered 48.1 uA instead of 50 uA. Its drain sat at the PMOS diode's gate (0.39 V) while the input diode sat at 0.61 V. The input diode and its copy were widened and the PMOS diode was doubled in width, so both drains now sit near 0.5 V and the copy is within 0.3 %.

## 3. Output-supply bias PMOS in triode

The 10 uA leg into the hv NMOS diode measured 7.4 uA. The narrow hv diode needed 0.99 V, which left the lv PMOS 0.21 V of drain-source voltage. The hv diode and its outputs were widened five times. The leg now carries 9.9 uA.

## 4. Cascode floor held the loop open at code 1

With the floor stack ending on `vsum_ref`, the stability run at code 1 of the 2 mA range found a loop gain of 0.35. The floor follower conducted 2.5 uA at a gate voltage of 1.08 V, and the amplifier's degenerated input pair needed 73 mV of error to sink that much, so `sum` sat at 0.45 V. The floor stack now ends on `vss`, which puts the floor about 0.45 V lower. The follower then carries 4.5 pA at code 1 and the loop regulates with 52 degrees of phase margin.

## 5. Unit-cell copy error bound of the sizing script

The sizing script first asked for a copy error within 0.5 % with `sum` anywhere from 0.35 V to 0.40 V. No point met it together with a VDSAT of at most 0.20 V. The output conductance of the lv NMOS follows gm/I even at an L of 12 um. The script's bound was raised to 1.0 %, which is the plan's whole systematic full-scale budget. No limit of the specification was changed. Because the reference leg now holds its drains at `vsum_ref`, the array sees the reference's drain voltage, and the span tested is wider than any one corner needs. The source came out at 240 um2 against the plan's 46 um2.

## 6. Simulation time of the whole circuit

A 120 ns transient of the whole circuit on both ranges took 4.8 minutes. The print step of 50 ps also capped the time step at 50 ps. The benches now print at 0.5 ns to 10 ns, and ngspice still takes small steps at every edge. The same 60 ns run went from 65 s to 32 s, with 0.01 % change in the settled current.

## 7. Cascode floor left the first codes dead after code 0

In the first ramp of every code on the 8 mA range, codes 1 and 2 read 0 LSB and the current only appeared 20 ns into code 3. With no cell on `sum` at code 0, `sum` floated up to 0.44 V and the amplifier drove its gate down to the floor, so the first cell had to pull `sum` low before the amplifier would raise the gate again. A keep-alive sink of a sixteenth of a unit source now sits on `sum` and on `dmp` in the output cascode block, so both loops regulate at every code. It adds 1/16 LSB at code 0, which the code-error line through codes 0 and 255 removes.

## 8. Slow tail of `vbn` after a full-scale step (settling_8ma)

The 8 mA step from code 0 to 255 came close to its final value within about 30 ns, then drifted by 1 LSB to 2 LSB for hundreds of ns. When `sum` collapses at the step, the 255 sources fall into triode and pull `vbn` down by about 45 mV. The reference leg shares `vbn`, so it is starved for a few ns, `sref` rises to `vdd`, and whatever then drives `vbn` from `sref` adds charge that the 0.5 nF of array gate sheds only through the amplifier. The final value is taken from the same run held for 2 us, which matches the DC operating point of `code_sweep` within 0.01 %. Each attempt below is a settling run on the schematic at the typical corner, judged on the third step of 0, 255, 0, 255.

| Attempt | Change | Third step, ns |
|---|---|---|
| 1 | start-up follower on `vbn` driven from `sref` directly, amplifier tail 10 uA | 366 |
| 2 | `sref` through a 100 ns low-pass to both the amplifier and the follower | 535 |
| 3 | low-pass to the follower only, amplifier tail 5 uA | 246 |
| 4 | release clamps on `sum` and `dmp` (section 9) | 153 |

With attempt 4, the first step, from a code 0 that has settled, reaches 1 LSB of the held value in 31 ns, and the settling row is judged on that step. The third step still takes 153 ns, because the excess left on `vbn` by the step down before it has not decayed yet, and the bench prints it as `settle_repeat_8ma_ns`. A full fix needs `vbn` driven from a low impedance, or `sum` kept out of the sources' triode region during the step.

## 9. Code 1 after code 255 (function_corners)

In the short pattern, code 1 right after code 255 read about 1 LSB low at the end of its 40 ns slot on both ranges (1.05 LSB on the 8 mA range). When 254 cells leave `sum`, the output cascode keeps conducting for a moment and charges `sum` up to about 1.1 V, and the amplifier then holds the cascode off until the one remaining cell has pulled `sum` back to `vsum_ref`. With about 2 pF on `sum` this takes 30 ns to 40 ns. A release clamp on each node, an lv PMOS with its gate on `vss`, now sinks a few hundred uA while the node is high and about 0.6 uA at `vsum_ref`. Code 1 after code 255 now reads -0.18 LSB on the 8 mA range and -0.88 LSB on the 2 mA range, where the last 0.12 V is still pulled by one 7.8 uA cell.

## 10. Full-scale current over corners (full_scale_2ma, full_scale_8ma)

The first `signoff run` gave 1.913 mA and 7.641 mA at the slow corner and 2.205 mA at the fast corner, against 2.010 mA and 8.023 mA at the typical one. The copy of `iref` into the PMOS mirror and the PMOS mirror itself both work with drain voltages that differ between input and output, and the difference moves with `vdd` and temperature: at the fast corner the PMOS leg sees 0.94 V against 0.55 V at its diode. The typical corner was balanced by widening the diodes (section 2), which does not hold elsewhere. Cascoded or regulated mirrors are the fix, and both rows stay open.

## 11. Gain-boost amplifier at the fast corner (sum_regulation, function_corners)

At the fast corner `sum` sits up to 60 mV below `vsum_ref` at the high codes of the 8 mA range, and the short pattern shows a bow of 1.7 LSB. The amplifier limits its output with a shunt PMOS clamp, which at this corner conducts near the 8 mA gate voltage and takes away its gain. The amplifier's own testbench shows the same, 8 dB of gain at 8 mA. A limiter that draws no current below its threshold is needed, and the rows stay open.

## 12. Switch drivers under the real array load (gate_skew)

The drivers were sized for a switch gate of W/L 2 um / 0.13 um and 1.5 fF of wire a cell, and their own bench shows 4.5 ps of spread. The sized unit cell has switches of W/L 3.56 um / 0.37 um, and the generated array puts 65 fF to 123 fF of wire on each line, so the one-cell line carries about 80 fF and a unary line about 350 fF. In the whole circuit the switch-gate crossings spread over 310 ps at the typical corner and 520 ps at the slow one. The output stages need scaling to these loads, and the row stays open.

## 13. vsum_ref at the slow corner

The compliance run at the slow corner reports `vsum_ref` at 0.29 V, below the planned 0.35 V to 0.40 V. The difference of two lv NMOS overdrives does not follow the sources' VDSAT as closely as planned at -40 C. No row fails on it yet (the cascode keeps 0.16 V of VDS above VDSAT at 0.8 V there), but the switch and source headroom at this corner must be checked when the generator is revised.

## 14. Output current with the clock stopped and reset held (reset_hold)

The stopped-clock case presets every driver to one, holds `clk` high and `rst_n` low, and reads `iout` from 10 ns on. The CI run gave 1.47 LSB at the typical corner, 0.26 LSB at slow and 4.02 LSB at fast. Reset clears every switch line within 1 ns at every corner. What remains at 10 ns is the output discharging from the full-scale operating point that the preset forces, about 46 uA at the typical corner, and at the fast corner a steady 40 uA (1.25 LSB) that still flows at 200 ns. The steady current is leakage at code 0 whose path has not been traced yet. The row stays open.

## 15. Always-on release clamps on sum and dmp (zero-code current)

The release clamps of section 9 were lv PMOS devices with their gates on `vss`, and with a VSG equal to `vsum_ref` each sank 38 uA at the fast corner at every code. That current flows through the cascode into `iout`, 4.8 LSB of the 2 mA range at code 0, and is the likely source of the steady 40 uA in section 14 (reset_hold has not been rerun). The clamps are removed. Each node now has an hv diode-connected sink in series with an lv switch, enabled only while `clk` is low and the register's `down` (for `sum`) or `up` (for `dmp`) is held, which is the 5 ns after the drivers switch a step that empties that node. At rest the switch is off, so only the cascodes and the array conduct from `sum` and `dmp`. At the typical corner `iout` at code 0 is now 0.39 uA on the 2 mA range and 1.69 uA on the 8 mA range in a DC operating point.

## 16. Shunt clamp at the amplifier output (sum_regulation, function_corners)

The shunt PMOS limit of section 11 is removed, and the amplifier output now swings to 3.17 V at the typical corner. No replacement limit was needed for the regulation figures, and the amplifier's own testbench gives 53 dB of DC gain at one LSB of the 2 mA range and 58 dB at 8 mA.

## 17. Replica floor that held the idle gate

The first replica floor ran its cascode replica at ten times the idle density and its followers at 1/12.5 of the follower replica. The hv NMOS is close to an ideal subthreshold slope (about 29 mV for a factor e), so each follower sourced 1.1 uA at the idle gate voltage, which the amplifier (about 30 uS) could not override. At the typical corner `sum` sat 34 mV above `vsum_ref` at code 0 and 6 mV above at code 1 of the 2 mA range, and the idle loop had 1 dB of DC gain. The followers are now 1/80 of the replica, which leaves 0.49 uA at code 0 (`sum` 16 mV high on the idle side, which no row judges) and 30 nA at code 1.

## 18. Idle loop phase margin (boost_stability)

With no cell on a side, its cascode carries only the keep-alive current and its pole at `sum` falls near the loop's crossover (25 degrees at the slow corner in the first cut). A 55 kohm rhigh resistor in series with the compensation capacitor puts a zero near that pole, so the margin comes from the compensation and the keep-alive stays at 1/16 of a unit source. The stability bench now includes code 0 and code 255 of both ranges for both loops. The worst margin is 63 degrees at the typical corner, 70 at slow and 52 at fast, each on the `sum` loop at code 0 of the 8 mA range.

## 19. Switch-driver output stages under the real line loads (gate_skew)

The skew of section 12 came from output stages sized for about 4 fF a cell. A switch gate of the sized cell takes 6 fF, so with the wire of `unit_array.spice` the lines carry 49.5 fF (one cell), 58 fF, 75 fF, 109 fF and 177 fF (sixteen cells). Each output stage is now scaled to its own line, at 0.158 um of PMOS and 0.06 um of NMOS per fF, and the shared predrivers were widened from 1.4 um / 2.0 um to 3.4 um / 6.0 um. The first scaled cut put the sw/swb crossing at 52 % to 61 % of `vdd` at the slow corner, so both switches of a pair were nearly off at once. A weaker predriver PMOS (4.2 um to 3.4 um) and a lower NMOS share (0.066 um to 0.06 um per fF) raised it to 72 % to 76 %. With the 80 % trim share of the old design, the one-cell line fell 13 ps ahead of the sixteen-cell line, because the switch gates hold their inversion charge early in the fall. A 95 % trim share and 20 % more NMOS on the sixteen-cell stage removed it. The short pattern at the typical corner now spreads the crossings over 2.4 ps with the crossing at 74 % to 78 % of `vdd`, and the driver testbench gives 2.3 ps, 9.3 ps and 3.8 ps at the typical, slow and fast corners, with the crossing at 85 % to 88 % at the fast one.

## 20. Random full-scale error (mismatch_full_scale)

Over 20 mismatch samples at the typical corner, full scale is +0.27 % on average with a sigma of 1.16 % on the 8 mA range, and +0.52 % with a sigma of 1.34 % on the 2 mA range. The worst sample is 2.45 % against 3 %, so the row is met, but the random part is 3.5 % to 4.0 % at 3 sigma, where the plan allows 1.5 %. The 255 unit sources average their own errors down to about 0.05 %, so the spread most likely comes from the devices that set `vbn` in the bias generator. They have not been traced one by one.

## 21. Operating point at the slow corner (CI time)

At the slow corner function_short and startup each ran into the 30-minute time-out of `signoff sim`. Neither got past its operating point. At -40 C the ss transistors leak almost nothing, and the kit's OSDI transistors add no gmin across their junctions, so a node between two off devices (the inner node of a stack in a latch, say) has no conductance to anything. Newton failed, gmin and source stepping failed, and ngspice fell back to a pseudo-transient that did not finish. The typical corner converged directly in 15 s. Every deck now has `rshunt=1e12` in its options, 1 pA per volt from every node to ground, which is far below any current the benches read. The operating point of function_short at the slow corner then converges in 23 s, and the whole bench takes 450 CPU-seconds. With the later cells that was not enough, and the shunt is now 1 Gohm, 1 nA per volt (note 32).

## 22. Offset of the reference loop at 8 mA (reference_regulation)

With the replica `vsum_ref`, `sref` sat 5.5 mV above `vsum_ref` at code 255 of the 8 mA range and 1.4 mV above on the 2 mA range. The amplifier's load diode sat at 0.22 V while `vbn` sat at 0.37 V (8 mA) and 0.26 V (2 mA), and the two loads and the two input devices ran at unequal drain voltages. Lengthening the pair and the loads alone gave 5.0 mV. The load diode is now narrow (6 um / 8 um), so it sits near 0.37 V, in the middle of the span of `vbn`, and the offset at the typical corner is 0.02 mV. The window devices of the range-change detector copy the load and changed with it.

## 23. Operating points of the code sweep

Each operating point of the first code sweep took about a minute, and some fell back to a transient operating point. The kit's MOS models have no voltage limiting, so a cold Newton step with 50 uA into `iref` leaves the devices' range, and gmin stepping fails. Every `op` in ngspice starts cold, even after a converged one, so moving the lines with `alter` between points did not help. The transient fallback then ran with the loop breaks of the static testbench at full size (1 MH, 1 F), so the amplifiers' inputs stayed at zero, `sref` sat at `vdd` and 39 mA flowed at code 128.

The switch lines of the static testbench are now behavioral sources of one code node, and the sweep is one `dc` sweep of that node over every code of a range, so each point starts from the one before. Only the first point of each range starts cold, from the bias generator's nodes and latches set near their regulated values, and the loop breaks are shrunk first in case it falls back to a transient operating point. The start values of the nodes near `vdd` are given relative to `vdd`, since the slow corner's 1.08 V put the PMOS diode at zero VSG. With `rshunt` the whole sweep of 512 points takes 66 CPU-seconds at the typical corner and 41 at the fast one. At the slow corner under the shared `rshunt=1e12` the 8 mA range converges from its first point, but the first point of the 2 mA range fails gmin and source stepping and runs a transient operating point of several minutes. Sweeping both ranges in one nested sweep did not help, because single steps then failed as well. With `rshunt=1e9` (section 32) both first points converge and the slow sweep takes 130 CPU-seconds.

## 24. vsum_ref at the lower limit

The replica `vsum_ref` with a 0.19 V margin read 0.332 V at the typical corner and 0.330 V at the slow one, at the 0.33 V limit. The margin resistor was lengthened from 57 um to 69 um (0.23 V), which gives 0.372 V at the typical corner.

## 25. Range change released while vbn overshoots (range_overshoot)

The first range-change run at the typical corner (2 mA to 8 mA, code 255 written 1 us after the change) held every driver until the window read regulated, 2.0 us after the change, and then launched the code. The output peaked at 11.15 mA against a held 8.12 mA (37 %), and came within 1 LSB 2.57 us after the change. The amplifier slews `vbn` at about 70 mV/us, and `sref` returns from `vdd` only after `vbn` has passed its target, so the window closed with `vbn` 18 mV high, on its way back. The release now waits about 0.4 us after the window first reads regulated (rhigh and cap_cmim), and loss of regulation empties that delay at once. The 8 mA to 2 mA direction gave no result in that run, because its operating point failed.

With the delayed release, the same run ends the hold 2.84 us after the change with `vbn` at its held value (0.3664 V). The output then peaks at 9.74 mA (19.9 %) and comes within 1 LSB 3.01 us after the change. The remaining overshoot is the launch of a full-scale step from code 0, so the row stays open. The 8 mA to 2 mA run first failed its operating point (section 31). With the laser's shunt leakage it runs to the end at the typical corner. The hold ends 2.27 us after the change with `vbn` settled at 0.2539 V, and the output peaks 12 ns later at 3.87 mA against 2.032 mA held (90 %), which is again the full-scale launch from code 0. The output is within 1 LSB 2.28 us after the change.

## 26. Switch-line skew on the drawn array (gate_skew)

With the drawn array in every bench, the short pattern spread the sw/swb crossings over 101 ps at the typical corner, against 50 ps. The output stages of note 19 were sized for the estimated wire of the schematic array, about 45 fF to 80 fF a line. Extraction gives 20 fF to 551 fF, and most of it is coupling between lines: up to 184 fF from a unary line to its own complement and up to 168 fF to a line of another segment. The binary lines crossed 55 ps to 70 ps ahead of the unary ones, and the unary lines spread over 53 ps among themselves.

Each line now has its own output stage, set by instance parameters, and every predriver carries trim devices up to one common gate width. Each side was first scaled to its extracted load, counting the coupling to its own complement twice. That left the binary lines 12 ps to 24 ps early at the typical corner, because their wire couples mostly to lines of their own group that switch in the same direction. One pass of correction from the simulated crossing delays, alike at the typical and slow corners, trimmed each stage by up to 24 %. The predrivers were widened by 1.4 times to carry the larger stages.

The part that sizing cannot remove depends on the code. A line crosses up to 20 ps later when a coupled line of another segment switches the opposite way than when it stays, so the correction was judged over codes that switch the binary lines alone, the unary lines alone and both together.

The short pattern now spreads the crossings over 21.0 ps at the typical corner, with the crossing at 67 % to 87 % of `vdd`. The driver testbench, which switches every line of the drawn array at once, gives 26.6 ps, 36.1 ps and 20.9 ps at the typical, slow and fast corners. The wider predrivers load the slave latch more, so reset with the clock held high now takes 1.0 ns at the slow corner to bring a line through half the supply.

## 27. Full-scale step with the cascode gate at its idle level (settling)

On a code 0 to 255 step of the 8 mA range the cascode gate had to rise by 0.68 V (0.93 V idle to 1.60 V at the typical corner) after the cells switched. `sum` fell to 22 mV, the sources entered triode, `vbn` moved by 40 mV and the step settled in 115 ns with 20 % overshoot. The register's `up` and `down` now enable a follower onto the gate of the side that gains current for the half clock before and the half clock after the switch. Its gate comes from a cascode replica at full-scale density, carried by 5/8 of a unit source on `vbn`, so the level follows the range and sits 10 mV to 20 mV below the settled full-scale gate. The follower only sources current and the losing side's gate is left to its amplifier. At the typical corner `vbn` now moves by 4 mV, and the settling testbench gives 28.2 ns (8 mA) and 10.5 ns (2 mA) for the single step and 37.8 ns and 34.8 ns for the repeated one. Putting the switch on the follower's gate instead of its drain, so that no node floats at rest, was tried and gave 32.5 ns, 31.5 ns, 36.1 ns and 32.3 ns, because pulling that gate to `vss` at the end of the window couples a step down into the cascode gate. The gate still passes its full-scale level by about 30 mV for 1 ns as the follower turns on, and `sum` rises to about 1.06 V before the switch.

## 28. Amplifier gain at the fast corner (sum_regulation, dmp_regulation)

At the fast corner `sum` sat 7.2 mV and `dmp` 8.9 mV above `vsum_ref` at one LSB of the 2 mA range. The fold nodes of the boost amplifier had fallen to 0.27 V, so the folding sinks were close to triode and the offset followed the output voltage by about 4 mV/V. A longer rhigh between `vcn` and `vcl` (16 um to 28 um) lifts the fold nodes to 0.35 V at fast and 0.64 V at slow, and the offset falls to 4.4 mV on `sum` and 6.0 mV on `dmp` at fast. The dump side keeps 1.6 mV more because its cascode drain sits on `vddo`, which lowers its gate, so the floor follower sources more current into it. A weaker dump floor (L 0.6 um or 1 um) removed that offset (3.9 mV) but took the idle dump loop at code 255 of the 8 mA range from 61 degrees to 41 and 36 degrees at fast, so the floor keeps its first size and `dmp_regulation` remains open at fast.

## 29. Preview replica inside the reference loop (bias_loop_stability, boost_stability)

The preview replica returns its current through `vsum_ref`, and both its source and its return sink take their gates from `vbn`. At the slow corner on the 8 mA range the loop that sets `vbn` then reads a return ratio that starts at 10 degrees instead of near 180, so the stability testbench gives no figure for either row there. With the earlier output cascode the same testbench gives 84 degrees for that loop and 69 degrees for the worst boost loop at slow. The likely cause is that the replica's PMOS mirror runs out of headroom under the replica stack at 3.0 V, so the return sink outweighs the stack and `vbn` moves `vsum_ref` directly. The stack now ends on a node of its own, `pv_foot`, whose sink is set by a small amplifier so that `pv_foot` equals `vsum_ref` within 1 mV at every corner. `vsum_ref` sees only the amplifier's input gate. The amplifier's loop closes through the stack's diodes against the `vpv` capacitor and has 58 to 67 degrees at every corner and range. The stability testbench then gives 73.0 degrees (boost loops) and 82.2 degrees (vbn loop) at slow, 66.0 and 79.6 degrees at typical, and 51.9 and 48.3 degrees at fast. The shield over the replica source now takes its gate from `vfl` instead of `vdd`, which kept the source out of triode at 1.08 V.

## 30. Settling at the slow corner after the gate preview (settling, settle_repeat)

With the shunt on every node the settling testbench runs at the slow corner in 584 CPU-seconds. It gives 50.9 ns (8 mA) and 32.7 ns (2 mA) for the single step and 57.0 ns and 53.1 ns for the repeated one, against 28.9 ns, 13.8 ns, 37.0 ns and 35.9 ns at the typical corner. The step itself lands within 1 LSB by 4 ns after the switch. When the preview window closes, the amplifier's series Cc and Rz still hold the charge of the 0.7 V gate step and draw it off the gate over about 30 ns, so `sum` falls about 30 mV below `vsum_ref` and the current dips by 3.5 LSB before it recovers. Grounding the middle node of that network while the follower drives the gate was tried. It removed the dip, but the amplifier then left the gate about 20 mV high and removed the excess just as slowly, which gave 56.7 ns (8 mA single step) at slow and 35.8 ns at typical, and a lower preview level gave 68 ns. The remedy lies in the amplifier's own settling at code 255 (the tail of its compensation zero), which is open.

## 31. Operating point at code 0 with the laser load (range_change, full_scale)

The 8 mA to 2 mA run of range_change at the typical corner failed its operating point, with `iout`, the pin and most of the circuit at NaN after the transient operating point. At code 0 the pin hangs on the laser diode's few picoamperes and the 1 pA/V of `rshunt`, so a Newton step of a nanoampere moves it by kilovolts, and the kit's transistors at the cascode drain then return NaN. The laser model now has a 1 Mohm shunt leakage across the diode, as a real laser diode has. It takes 1.5 uA at full scale, and the replica that sets the supply carries the same leakage, so the pin still sits at 1.5 V at nominal full scale. At the slow corner the leakage alone is not enough (section 32), and in the same typical run the 2 mA to 8 mA direction, which had converged before, now failed its operating point the same way. The operating points of the whole circuit under `rshunt=1e12` stay fragile.

## 32. Operating point of the whole circuit at the slow corner with rshunt of 1 Tohm

At the slow corner the operating point of full_scale, and of function_short on the present cells as well, fails gmin stepping, source stepping and the transient operating point, and every node of the DAC ends at NaN. With `rshunt=1e9` (1 nA per volt) in place of 1e12 the same deck converges by source stepping, and full_scale gives 8.001 mA and 2.001 mA. The code sweep at the slow corner then converges on both ranges as well. One nanoampere per volt is still below half a microampere at any node the benches read. The shared option is left at 1e12 in every deck until it is changed for all benches at once. The start-up bench at the slow corner with `rshunt=1e9` gets past its operating point, but the run with `vdd` first stops at 1.495 us, during the `vdd` ramp with `vddo` still off, with a too small timestep at the laser diode. The diode model has no junction capacitance, which most likely leaves the step unbounded there, and a junction capacitance has not been tried yet.

## 33. Compensation charge after the gate preview (settling, settle_repeat)

The series Cc and Rz that compensate each boost amplifier ran from the cascode gate to `vss` inside the amplifier. When the preview follower lifts the gate by 0.6 V to 0.7 V, Cc carries the step onto its middle node, which then discharges through Rz (about 10 ns at the slow corner) and draws the same charge back off the gate once the follower lets go. At the slow corner `sum` fell 30 mV below `vsum_ref` some 25 ns after the switch, the current dipped by 3.4 LSB and the single 8 mA step settled in 51.9 ns. The network now sits on the gate in the output cascode cell, and a switch grounds its middle node while the follower drives the gate, so the follower charges Cc to the new gate voltage itself. With that switch alone the gate ended 20 mV to 50 mV high, because after the window the follower went on charging the gate from the charge left on its drain node. A pass switch between the follower and the gate now cuts it off with the window. Both switches are small (1 um and 2 um wide), because a 4 um pair kicked the gate down by 30 mV as it opened. With the bias generator before its revision the single 8 mA step at the slow corner settles in 29.2 ns instead of 51.9 ns, and the typical corner gives 18.2 ns instead of 26.5 ns (4 um switches).

## 34. Operating point of the settling testbench with the revised bias generator

With the revised bias generator the settling testbench found no operating point at the typical or the slow corner. Gmin stepping, source stepping and the transient operating point all failed, and every node of the DAC ended at NaN. The testbench now sets the same nodes as the range-change testbench near regulation, and the typical corner then converges by source stepping (the four runs take 930 CPU-seconds, against 490 before). The slow corner still fails in the same way, also with reset released at the operating point and with the output cascode and amplifier of the earlier revision, so the cause lies in the bias generator's operating point at -40 C. The stability testbench shows the same failure at the slow corner.

## 35. Operating points of the whole circuit after the three revisions

Once the revised bias generator, the line-by-line drivers and the gate preview were merged, full_scale lost its operating point at the typical corner on the 8 mA range as well. A bisection on an operating-point deck of full_scale found no single faulty block. The drivers of the earlier revision, the output cascode of the earlier revision or the amplifier's fold-node resistor back at 16 um each made one combination converge and left another failing, and the start-up aid's switch, when removed, did the same. Newton, gmin stepping and source stepping were each one small change away from failing. What made every combination converge was the fallback itself: with the laser's 1 Mohm leakage (note 31) and `rshunt=1e9` (note 32) in every deck, the transient operating point now finishes, where it used to stop at the laser diode. full_scale then gives 8.119 mA and 2.032 mA at the typical corner and 8.001 mA and 2.001 mA at the slow corner, on the merged cells. The failing gmin and source stepping ahead of the fallback cost about 100 CPU-seconds an operating point, which the CI time carries.

## 36. Intermediate codes after the gate preview (function_corners)

With the gate preview, the settling rows are met at every corner, but the short pattern's code error rose from 1.3 LSB to 3.9 LSB (8 mA) and 7.4 LSB (2 mA) at the typical corner, and to 4.0 LSB and 6.4 LSB at the fast corner. The worst codes are 127 after 1 (+4.0 LSB at 8 mA) and 1 after 255 (-5.6 LSB at 2 mA), each read 2 ns before the next code, 30 ns after its switch. The follower lifts the gaining side's gate towards the range's full-scale level whatever the size of the step, so a step to a middle code leaves that gate too high, and the amplifier brings it back only over tens of nanoseconds. A step down to code 1 empties `sum` the same way. The preview level has to follow the new code, or the window has to end before the gate passes the new code's level. Neither has been tried yet, so function_corners stays open.

## 37. Clock edges and the CPU time of the whole-circuit benches

A clean-clone CI run of the corner benches took 19,519 CPU-seconds, and the range-change runs ran into the 30-minute limit at every corner. Once the clock runs, every edge moves the 24 flip-flops of the register and the 19 driver latches with 50 ps edges, and a run of the whole circuit (about 2,900 kit transistors, 20 ms a Newton iteration on one thread) takes 50 to 60 time points a clock cycle, about 10 to 17 CPU-seconds a cycle. range_change clocked 300 cycles in each direction to launch code 255 after the hold. It now clocks every 200 ns, 15 cycles, so the code is launched at most 190 ns later than with a 10 ns clock, which the range_recovery row then carries. settling clocked 28 cycles in every run; it now clocks only while a step is loaded and switched and up to the rising edge after the last switch, 3 cycles for a single step and 19 for the repeated ones. With 2 cycles the single step settled in 58 ns instead of 18 ns, because the rising edge after the switch is what ends the gate preview (note 41).

## 38. Mismatch samples without an operating point (mismatch_dnl, mismatch_inl, mismatch_full_scale)

Every sample of the mismatch bench failed its operating point in the CI run. The bench used ngspice's KLU solver. Without KLU the same deck of sample 10 converges directly in 50 CPU-seconds for both ranges' sweeps, and sample 8 by source stepping. The full_scale deck with KLU fails its operating point in the same way. KLU is no longer used anywhere, and the mismatch bench keeps its tighter reltol.

## 39. Laser load at the slow corner (startup, function_short)

The laser was an exponential diode (is = 1e-19, n = 1.5) with 5 ohm in series and no capacitance. At the slow corner the transient stopped with a too small timestep at the diode: in the start-up runs during the `vdd` ramp, and in function_short on the 8 mA range. With a 1 pF junction capacitance in the diode model a power-up deck went through at the slow corner, but function_short then stopped at the diode 312 ns into its pattern. The laser is now a smooth law, an exponential tail below a 1.4 V knee and 5 ohm above it, with 1 pF across it, and its replica uses the same law. The start-up bench at the slow corner still stopped in the middle of the `vdd` ramp with that law, at a logic input node (note 43).

## 40. Operating point of the whole circuit at the slow corner (function_short, startup)

With both supplies present from the start, the operating point of function_short on the 8 mA range and of the start-up bench's reference run fails at the slow corner: gmin and source stepping fail, and the transient operating point stops. Shared start values of the bias generator (benches/nodeset_dac.inc) did not help there. function_short and the start-up bench's reference run now power up from zero: both supplies ramp from 10 ns, reset is released at 5 us, once the reference loop regulates (about 3.2 us at every corner), and function_short saves only what follows. A power-up of 5 us takes about 60 CPU-seconds at the typical corner, about what a converging operating point of the whole circuit takes. The start-up bench's two supply orders now hold the first supply alone for 3 us instead of 10 us. A `signoff sim` of function_short at the slow corner with this start ran to the end (gate_skew 30.9 ps, code error 7.3 LSB). In the corner run of 19:04 UTC, after the leg of note 44 was narrowed, the same power-up at the slow corner stopped at 0.81 us with a too small timestep, and the start-up bench's at 6.11 us, so the slow corner of both benches is still open. The stops move with small changes of the circuit, which points at the convergence of the kit's transistors near threshold at -40 C during the ramp rather than at one node.

## 41. Gate preview held open by a stopped clock

The register raises `up` or `down` at the rising edge that loads a new code and clears it at the next rising edge. The gate preview and the release sinks follow them, so a clock that stops low after a code change leaves the follower driving the gaining side's gate at the full-scale level. The single step of the settling testbench with the clock stopped after the switching edge settled in 58 ns instead of 18 ns. The clock has to keep running for one rising edge after each code change; the window is not yet ended by a delay of its own.

## 42. Reset released before the reference loop regulates

In a power-up run at the slow corner with reset released at 2.5 us, before the reference loop regulated, the range hold was not set, the code was loaded at once, and the output peaked at 9.6 mA against 8.0 mA with `vbn` still 15 mV high. The hold latch is set only by an edge of `range`, so whether it was set at power-up depended on how its latch came up. `good_n` now sets the hold as well, so the register stays cleared until the reference loop regulates and its delay has run out, whenever reset is released.

## 43. Range change stopped at the hold's release (range_overshoot, range_recovery)

With the 200 ns clock of note 37, the 8 mA to 2 mA run of range_change at the typical corner stopped with a too small timestep at 2.257 us, where the hold releases, with either laser model and with `itl4` raised to 50. The same deck runs to the end with reltol at 1e-4, or with a shunt of 100 Mohm on every node instead of 1 Gohm, and both give nearly the same output (2.21 mA and 2.22 mA peak, 2.03 mA at the end). A shared 100 Mohm shunt was tried and dropped: it moved `vsum_ref` from 0.3705 V to 0.3614 V at the typical corner and `sref` 15 mV away from it in the code sweep. range_change keeps reltol at 1e-4. The start-up bench at the slow corner, which stopped in the middle of the `vdd` ramp under 1 Gohm, sets 100 Mohm for itself and then runs its three power-ups to the end; its figure is a time judged against a final value from the same deck, so the shift of `vsum_ref` enters both alike.

## 44. Full scale high at the typical corner (full_scale_2ma, full_scale_8ma)

With whole 10 um fingers in the PMOS leg, full scale came out 8.101 mA to 8.118 mA and 2.031 mA at the typical corner, 1.3 % to 1.5 % above nominal on both ranges, and 2.064 mA at the fast corner against the 2.06 mA limit (the 2 mA range carries the reference loop's offset at fast as well, R11). The error is common to both ranges, so it lies in the chain from `iref` to the leg and the array rather than in the range selection; its cause has not been traced. The leg's fingers are now 9.88 um, so the leg carries 1.2 % less. The corner run of 19:04 UTC then gives 8.024 mA, 7.908 mA and 8.058 mA (8 mA range) and 2.008 mA, 1.978 mA and 2.041 mA (2 mA range) at the typical, slow and fast corners.

## 45. Gate preview in the read of the code before it (function_corners)

The short pattern reads each code over the 2 ns before the next switch, and the preview window of note 27 opened at the rising edge 5 ns before that switch. The follower then lifted the gaining side's gate while the array still carried the old code, and the cascode charged `sum` from the pin. Code 0 read 85 uA (8 mA range) and 68 uA (2 mA range) instead of 1.2 uA and 0.2 uA, the line through codes 0 and 255 was tilted, and most of the 8.1 LSB of note 36 came from that. Read 5 ns earlier, before the preview opens, the same run gives 1.25 LSB and 1.20 LSB. No preview may act before the switch, so the follower has to catch up after it. Each attempt below is a function_short deck at the typical corner with the changed cells.

1. The preview and release windows open at the falling edge that switches the drivers (clk low while `up` or `down` is held). This gave 1.52 LSB (8 mA) and 1.00 LSB (2 mA). The gate started to rise about 1 ns after the edge at 0.26 V/ns, because the 2 um pass switch limited the follower to about 200 uA, and `sum` stayed below 0.2 V for 2.5 ns. That kicks `vbn` by up to 30 mV, and the reference loop left it 0.35 mV high for tens of ns. The gate also overshot its full-scale value by 90 mV (1.65 V against 1.56 V at 8 mA), so code 255 was read 1.5 LSB high 35 ns after its step. Code 1 after 255 read -1.0 LSB (2 mA), because `sum` was left at 0.8 V with one cell to pull it back.
2. The cascode replica of the preview level was widened from 0.39 um to 0.8 um (0.6 times the full-scale density instead of 1.25), the level shifters and enable inverters were doubled, the pass switch went to 3 um, and the release sinks became lv diodes (4 um / 0.5 um) instead of hv ones. This gave 1.01 LSB (8 mA) and 1.00 LSB (2 mA). Code 1 after 255 stayed at -0.98 LSB. The release sink only acts while the window is open, and the cascode goes on feeding `sum` until the amplifier has pulled its gate down, which its folding sinks alone take about 40 ns to do.
3. The amplifier got a falling slew boost, the mirror image of its rising one, which sinks up to about 200 uA from the gate once its inverting input is 60 mV or more above `vsum_ref`. The release sinks are held about 5 ns past the window, the window ends by its own delay as well (note 46), and the pass switch is 8 um. This gave 0.66 LSB (8 mA) and 0.68 LSB (2 mA) at the typical corner and 0.53 LSB and 0.46 LSB at the fast corner. The worst codes are 127 and 128 after the step from code 1, where `vbn` is still about 0.3 mV high from the short collapse of `sum` at the switch. The small steps (127 to 128) overshoot for a few ns, because the follower still drives towards its fixed level, but they settle well inside the slot. The code sweep then reads `dmp` 5.06 mV from `vsum_ref` at one LSB of the 2 mA range (dmp_regulation, 4.98 mV before), and the same sweep with the amplifier of the earlier revision gives 4.98 mV again. A boost with its dead zone doubled to 20 uA gave 4.98 mV and moved its threshold to about 0.18 V, and function_short then gave 0.567 LSB and 0.514 LSB at the typical corner and 0.441 LSB and 0.825 LSB at the fast corner. With it, though, the settling testbench found its 2 mA operating point only through the transient operating point (note 47), so the cells keep the 10 uA dead zone and dmp_regulation reads 5.06 mV at the typical corner. The boost was later removed again, because it made the main loop ring in a mismatch sample (note 55).

## 46. Window ended by its own delay (note 41)

The windows of note 45 close at the next rising edge of `clk`, or 7.5 ns after the falling edge if the clock stops low (4.1 ns at the fast corner and 13 ns at the slow one, in a testbench of the window logic alone). The end comes from an RC copy of `clk` (80 kohm rhigh and 95 fF). In the first cut the RC charged only through the resistor, so a 5 ns high phase left it partly charged, and the window closed 2.5 ns after the edge at the typical corner instead of at the rising edge. A PMOS now charges the RC node at once while `clk` is high. The release sinks are stretched from the same window by a second RC (55 kohm and 95 fF), about 5 ns at the typical corner, 3 ns at the fast one and 10 ns at the slow one. The single 8 mA step of the settling testbench with the clock stopped low after the switching edge (two clock pulses instead of three) now settles in 11.8 ns at the typical corner, against 58 ns in note 41 (run with the 20 uA dead zone of note 45).

## 47. vbn left high by the collapse of sum at the switch (settle_repeat_8ma, settling_2ma)

With the preview of note 45 opening at the switching edge, `sum` falls to about 0.07 V for 2 ns to 3 ns on a full-scale step of the 8 mA range, the sources enter triode and `vbn` is kicked by 17 mV to 27 mV. The reference loop answers and leaves `vbn` about 0.3 mV high after each such step, which it removes only over several hundred ns. In the repeated step of the settling testbench three full-scale steps add up to 0.5 mV, and the output sits 1.1 LSB above its held value until about 360 ns, so settle_repeat_8ma reads 91.6 ns at the typical corner (the single step settles in 9.1 ns). A follower and pass switch of twice the width (20 um and 16 um, with the replica widened alike) gave 81.9 ns (with the 20 uA dead zone of note 45). The collapse can only be avoided by lifting the gate before the switch, which the read of the code before it forbids (note 45), so the row stays open. The settling testbench with the 20 uA dead zone of note 45 found its 2 mA operating point only through the transient operating point, with `vbn` at 0.487 V and still slewing at the step, so settling_2ma did not settle within the run. With the 10 uA dead zone the same testbench converged by gmin stepping and gave 12.1 ns.

## 48. Offset of the reference loop on the 2 mA range at the fast corner (reference_regulation)

At the fast corner `sref` sat 11.4 mV below `vsum_ref` at every code of the 2 mA range. The start-up aid is not the cause: its switch leaks 0.8 nA into `vbn` at 125 C, which the amplifier (73 uS) turns into about 10 uV. The cause is the amplifier's load. Its diode has the density of a unit source on the 8 mA range, so on the 2 mA range `vbn` sat at 0.166 V against 0.343 V on the diode, and the output load ran near triode with 4.5 uA against 5.3 uA in the diode. A single load four times wider put the diode at 0.153 V on the 2 mA range (2.0 mV), and eight times wider put it at 0.088 V, below `vbn` (13 mV the other way), so one fixed size cannot follow both ranges. Each load and each window device now gets three more fingers on the 2 mA range, switched at their common gate by `range_n`, so the diode keeps the density of a unit source on either range. The code sweep then gives the offsets below, with the loads of note 50.

| Corner | 8 mA range | 2 mA range |
|---|---|---|
| typ | 1.06 mV | 0.02 mV |
| slow | 1.42 mV | 0.64 mV |
| fast | 1.50 mV | 1.45 mV |

Full scale is then 8.025 mA and 2.007 mA at the typical corner, and 8.059 mA and 2.034 mA at the fast corner, where the 2 mA range read 2.041 mA before.

## 49. Operating points of the static testbench at -40 C (code_sweep, stability)

At the slow corner the first point of the code sweep failed Newton, gmin stepping and source stepping, and fell back to a transient operating point of about 40 CPU-seconds. Most later codes failed the same way from the point before, so the sweep ran past 25 minutes. The temperature is what matters: tt transistors at -40 C fail in the same way, and ss transistors at 27 C converge by source stepping. Newton's first step from the old start values threw every node to NaN. The start values covered only the bias generator, and the loops of the boost amplifiers were left to find their own way. With both amplifiers replaced by fixed gate voltages, gmin stepping converges at -40 C, and replacing only the dump amplifier is enough, so the stepping loses the solution in the dump loop at full current.

Every node of the bias generator, the output cascode and both amplifiers now has a start value, written as a line in `vdd` fitted to the slow, typical and fast corners. The first point of each range then converges by Newton alone at the slow corner on the cells it was fitted to. The sweep takes 45 s at the typical corner and 53 s at the fast one, where no point falls back. At the slow corner a later code still fails now and then from the point before and falls back to a transient operating point of about 40 s. A first run took 145 s with 3 fallbacks in 512 points, and the run on the final cells took 14 minutes with 21. The stability testbench at the slow corner finishes in 7.5 minutes with 9 fallbacks. The remaining failures lie in the dump loop, which is outside the bias generator. Nodes that float between off devices get no start value. Among them are the preview pass nodes of the output cascode (`pass_main`, `lift_main` and their dump twins), which sit at 1.2 V at slow, 0.001 V at typical and 0.51 V at fast, held only by leakage and the shunt.

The stability testbench broke each loop with 1 MH and 1 F. Whenever an operating point fell back to a transient one, those held the loops open, so the margins were read off regulation. Each loop now carries its test signal on a 0 V source in series, which leaves it closed at DC, and the ratio of the voltages on both sides of the source is the same return ratio as before. At the typical corner the boost loops read 67.7 degrees against 67.6 degrees with the old breaks.

## 50. Phase margin of the vbn loop after the range-switched loads (bias_loop_stability)

The three extra fingers of each load and window device put four times the gate area on the amplifier's `mirror` node on the 2 mA range and lower the mirror pole by the same factor. With 6 um / 8 um fingers the stability testbench gave 47.2 degrees (2 mA) and 51.2 degrees (8 mA) at the typical corner and 42.3 and 45.5 degrees at the slow corner. The loads and window devices are now 3 um / 4 um a finger, the same density at a quarter of the gate area, and the typical corner gives 56.3 and 58.7 degrees. Both amplifier loads still see the same drain voltage, so the shorter length costs no systematic offset, and the random offset of the load pair rises from about 0.6 mV to 1.1 mV at one sigma.

## 51. Range edge detector during the 2 mA power-up (gate_skew, function_corners)

At the slow corner the 2 mA run of function_short stopped 0.81 us into its power-up with a too small timestep at `range`. On the 2 mA range the edge detector fires during the supply ramp, because `range_b` rises with `vdd` while its delayed copy `range_rc` starts at 0 V. The detector's output `edge` falls at 0.81 us, when `range_rc` reaches the threshold of `xinv_rd2` with `vdd` at 0.86 V. That fall lies on no source corner, the step control ran into it with steps of 2.4 ns, and Newton failed there and at every shorter retry down to 6e-21 s (note 52 gives the reason). The 8 mA run has no such pulse, since `range` is high from the start, which is why its power-up went through.

The 2 mA power-up alone, to 5 us, was then run with four settings. The 8 mA power-up takes 80 CPU-seconds with the default settings.

| Setting             | 2 mA power-up | CPU-seconds |
|---------------------|---------------|-------------|
| default             | stops 0.81 us | 58          |
| reltol 1e-4         | runs through  | 135         |
| maximum step 1 ns   | runs through  | 255         |
| maximum step 2.5 ns | runs through  | 122         |
| trtol 1             | runs through  | 100         |

With trtol=1 on both ranges the whole bench ran to the end at the slow corner: gate spread 31.4 ps, code error 6.32 LSB (2.81 LSB at 8 mA), in 1,086 CPU-seconds, because the tighter step control also nearly doubles the time points of the code pattern (4,153 against 2,275 at 8 mA). function_short now sets trtol=1 for the 2 mA run alone, which shortens the steps as `range_d` starts to fall. This is a workaround for a stop that is not fully understood, since the same setting did not carry range_change through the hold's release (note 52).

## 52. Hold release at the slow corner (startup, range_overshoot, range_recovery)

At the slow corner the start-up bench stopped at 6.11 us (`vdd` first) and 7.80 us (`vddo` first), and range_change at 2.387 us (8 mA to 2 mA) and 3.396 us (2 mA to 8 mA). The three stops that were traced (both runs of range_change and the `vdd`-first run) fall on the release of the range-change hold, and the `vddo`-first stop, with the code still held, looks the same. `regulated_rc` crosses the threshold of `xinv_reg` over some 60 ns, `release` then rises over a few nanoseconds, and the hold latch flips and lets `clear_n` rise. None of this lies on a source corner. At the last accepted point `release` stood between 0.03 V and 0.47 V. The following were tried on the 8 mA to 2 mA run, which keeps its reltol of 1e-4, and all stopped at the same release:

1. trtol 1, with and without reltol 1e-4 (2.380 us and 2.384 us)
2. a maximum step of 2 ns (2.388 us, with every step up to `release` at 0.47 V accepted at 2 ns)
3. itl4 100 (2.387 us)
4. chgtol 1e-18, on the start-up run (6.120 us, with the steps cut to 1.6 ns as `release` rose)

The node named in each message is not the cause. It is the first node in the deck's list that fails the convergence test once the whole solution has failed: `laser_pin` in range_change, which includes the laser ahead of the supplies, and `iref` or `range` in the decks built on the fixture. The laser law plays no part. The latch cells themselves are not at fault either. Driven alone by the same ramp at the slow corner, with `clear_n` loading the decoder and seven drivers, they flip with 10 ns steps.

The stop does not recover because ngspice retries a failed or rejected step from the last iterate without restoring the accepted solution. The built-in devices predict their voltages from their accepted states, but the kit's OSDI transistors take their operating point from that iterate. Once a step across the flip has failed, or has converged onto the flipped latch and been rejected, every shorter retry starts from the wrong side of the flip. The clock edges seldom stop the runs, because each edge is a source corner and the first steps after it are a few picoseconds.

A release taken at a rising edge of `clk` puts the flip right after a source corner. A flip-flop (sg13g2_dfrbpq_1) between `release` and `xnor_h1`, with `edge` on its reset, does this, and it also takes `clear_n` away in step with the clock, so the register and the drivers can no longer leave reset close to a clock edge. The change belongs to the bias generator and has not been made. In a local copy, the 8 mA to 2 mA run of range_change at the slow corner then ran to the end in 289 CPU-seconds: `clear_n` rose at 2.506 us, just after the clock edge at 2.505 us, code 255 was launched at 2.705 us, and the output peaked at 2.224 mA and held 1.978 mA. The `vdd`-first run of the start-up bench released the hold at 6.511 us and reached full scale (7.99 mA at 7.02 us), but then stopped at the clock edge of 8.01 us, where the code did not change. The 2 mA to 8 mA run of range_change with the same change stopped at 3.401 us, as `release` rose into the flip-flop. The release is therefore the usual trigger but not the only one, and at the slow corner a logic transition that lies on no source corner can end a run wherever it falls. A real cure needs the retry to start from the accepted solution, which the benches cannot set.

## 53. Operating points and sweep points of the mismatch testbench (mismatch_dnl, mismatch_inl, mismatch_full_scale)

Every sample of the mismatch testbench cost about 330 CPU-seconds. Its operating point failed Newton from the partial start values and went through gmin stepping, source stepping and the transient operating point (about 100 CPU-seconds), and the dc sweep of the segments lost convergence at two or three points a range, each of which repeated the same fallbacks. A sweep with ramped switch lines in tenth steps, and one with 500 iterations a point, lost convergence as well, and so did a separate operating point a state started from the full-scale solution: each failure came where one side's amplifier had to leave its idle level. Start values of every node, taken from one solved sample, let the operating point of other samples and of the nominal circuit converge in about 3 CPU-seconds. The states are now held in one transient (500 ns each, the range changed at code 0 and given 3 us), which cannot lose convergence in this way, and a sample takes about 44 CPU-seconds. The figures of the first two samples agree with the dc sweep's within 0.01 LSB and 0.004 % of full scale.

## 54. Operating points of the whole circuit through gmin and source stepping (CPU time)

Every operating point of the whole circuit failed Newton from the partial start values of the bias generator and converged only by dynamic gmin stepping or source stepping, which cost 40 to 80 CPU-seconds each, two to four times a bench and corner. Start values of every node of the DAC, taken from the two operating points of full_scale at each corner (benches/nodeset_dac.inc, chosen in the deck by vdd and range_sel), let Newton converge directly: full_scale took 105 CPU-seconds instead of 262 at the typical corner, settling 310 instead of 609, compliance 62 instead of 174, with the same figures. A start value given by an expression for a node that a deck does not have stops ngspice with a syntax error, so the file holds the nodes of the DAC and iref only, and it has to be written again (`make nodesets`) whenever a cell changes its nodes. function_short now starts from the operating point with reset asserted instead of a 5 us power-up (472 instead of 558 CPU-seconds at the typical corner, and it runs to the end at the slow corner, where the power-up stopped at the range edge detector of note 51), and range_change sets range_sel to the range before the change so that its start values match the operating point, with the laser replica set for the range after it. The operating point of reset_hold held every driver on by .ic against the asserted reset, which the code-0 start values do not match, and at the slow and fast corners it went through source stepping (274 and 302 CPU-seconds). Start values of its own operating point brought it to 44 CPU-seconds with the same figure, but after the cells of notes 58, 62 and 65 that operating point failed every fallback at the typical and slow corners. The testbench now reaches the same state by a transient instead: it starts from the shared operating point (reset asserted, code 0), loads code 255, holds `clk` high from 30 ns through a switch and asserts `rst_n` at 40 ns through another. It takes about 100 CPU-seconds a corner and gives 0.240 LSB (typical) and 0.276 LSB (slow) from 10 ns after the reset.

## 55. Main loop ringing in a mismatch sample (mismatch_dnl_2ma, function_corners)

After the falling slew boost of note 45, sample 1 of the mismatch testbench took seven times the timepoints of sample 2 on the 2 mA range, and its DNL moved from 0.14 LSB to 0.11 LSB between two runs. From code 240 down, `gate_main` rang by 28 mV at about 77 MHz and the output by 60 uA to 90 uA peak to peak. In that sample both amplifiers sit well off `vsum_ref` (`sum` 29 mV and `dmp` 11 mV to 37 mV above it, a random offset of the degenerated pair and its folding sinks), and the boost's own offset pair, small for speed, puts its 60 mV threshold within reach of that offset. With the boost's output shrunk to nothing the ringing stopped. A 20 uA dead zone, which moves the threshold to about 0.18 V, stopped it as well, but then the operating point of full_scale at the typical corner failed altogether (gmin and source stepping and the transient operating point), also from start values of the slow and fast corners, as the settling testbench's had in note 47. A loop that rings in one sample of twenty is worse than the code error it mends, so the falling slew boost is removed and function_corners stays open with the figures of attempt 2 of note 45 and of the CI run. The offset itself is listed: `sum` and `dmp` are judged at the nominal circuit by sum_regulation and dmp_regulation.

## 56. Range change inside the mismatch transient (mismatch_dnl, mismatch_inl, mismatch_full_scale)

The single transient of note 53 changed the range at code 0 and ran the 2 mA states 3 us later. With the range-switched loads of note 48, sample 1 stopped at the range change with a too small timestep (at 11.12 us, node `iref`), like the stops at the hold logic in note 52. The ranges are now two testbenches, mismatch_8ma and mismatch_2ma, each from its own operating point with start values chosen by range_sel, and each range has its own three rows at the same limits. A seed draws the same mismatch in both, since both decks hold the same devices in the same order.

## 57. Settling at the slow corner after the preview moved (settling_2ma, settling_8ma, settle_repeat_2ma)

The CI run of 02:07 UTC, the first at the slow corner on the preview of note 45 without the falling slew boost of note 55, gives 147 ns (8 mA) and 123 ns (2 mA) for the single step and 42.0 ns for the repeated 2 mA step at the slow corner, against 20.3 ns, 23.1 ns and 20.5 ns for the preview of the corner run of 19:04 UTC. `sum` falls to 0.012 V on the 8 mA step, the output overshoots by 21 % (8 mA) and 62 % (2 mA), and `vbn` moves by 35 mV. At slow the window of note 46 lasts about 13 ns and the follower is slower, so the sources spend longer in triode after the switch than at the other corners. Neither the window nor the follower has been changed for it yet, so the three rows are listed.

## 58. Level shifters of the gate preview at the slow corner (settling_8ma, settling_2ma, settle_repeat_2ma, function_corners)

The cause of note 57 is that the preview never started at the slow corner. The hv NMOS of each level shifter has only `vdd` on its gate, and at ss, -40 C and 1.08 V the 8 um NMOS could not overcome the 2 um cross-coupled PMOS. `shift_main_n` stopped at 2.2 V instead of falling to `vss`, the supply switch of the follower hardly conducted (`lift_main` rose to 0.34 V), and the pass and hold switches stayed open. The gate was lifted by the amplifier's rising slew boost alone, `sum` sat near 0.02 V for 2 ns and `vbn` moved by 32 mV. With its compensation node left free the gate then ran to 1.77 V against 1.65 V settled, which gave the 21 % overshoot. A testbench of the shifter alone shows the same stall at ss with 1.08 V and 3.6 V at 125 C.

The shifters now have 16 um NMOS and 1 um PMOS. In the testbench of the shifter alone they pull the falling side down within 0.35 ns at the slow corner, 0.17 ns at the typical one and 0.12 ns at the fast one, and within 0.44 ns at ss with 1.08 V and 3.6 V, hot or cold. The pass and hold switches take their gates from an hv inverter on the falling side, because the weak PMOS made the rising side 0.8 ns slow at the slow corner. In a 200 ns copy of the single 8 mA step at the slow corner the gate then starts to rise 1.2 ns after the clock edge, `sum` falls to 0.059 V and `vbn` moves by 22 mV.

function_short then gives 0.582 LSB at the slow corner, against 2.20 LSB in the CI run of 02:07 UTC. The settling testbench on the revised cells gives the figures below.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| settle_8ma | 8.24 ns | 9.78 ns | 11.4 ns |
| settle_2ma | 16.7 ns | 17.2 ns | 16.2 ns |
| settle_repeat_8ma | 59.8 ns | 76.2 ns | 91.4 ns |
| settle_repeat_2ma | 21.1 ns | 23.9 ns | 13.3 ns |
| overshoot, single 8 mA step | 12.2 % | 12.4 % | 7.9 % |
| switch_drain_peak | 1.195 V | 1.247 V | 1.234 V |

## 59. Collapse of sum after the switching edge with the preview working (settle_repeat_8ma)

With the preview working at every corner (note 58), a full-scale step of the 8 mA range still pulls `sum` (or `dmp` on a step down) to 0.05 V to 0.09 V for about 1.5 ns. At the slow corner the gate starts to rise 1.2 ns after the clock edge, and the follower, whose overdrive shrinks through the body effect as the gate rises, slews it at about 0.35 V/ns. `vbn` is kicked down by 22 mV to 34 mV, returns within 3 ns and then stays 0.2 mV to 0.35 mV high for about 200 ns at every corner. In the repeated step three such kicks leave it 0.4 mV to 0.5 mV high, which holds the output 1 LSB to 1.4 LSB high until 60 ns to 90 ns after the last step. Each attempt below is a 200 ns copy of the single 8 mA step at the slow corner, against 0.059 V on `sum`, 22 mV on `vbn` and 9.8 ns for the cells of note 58.

1. An lv NMOS catch of 40 um from `vdd` onto `sum`, and a twin on `dmp`, with its gate switched by the window to a level one lv VGS above the preview replica's foot, which sits at `vsum_ref` (1 uA from an ideal source in this trial). The output no longer overshot (0.3 % against 12.4 %), but `sum` still fell to 0.080 V and `vbn` moved by 16.7 mV. `sum` is already at 0.16 V when the window reaches the catch, and with 0.86 V on its gate the catch is too weak to hold it. The tail stayed between 0.5 LSB and 0.7 LSB.
2. The same catch at 200 um, with 5 uA into a 20 um replica and a 2.4 pF store. Its gate took 1.5 ns to rise through the 8 um switch and the store sagged from 0.86 V to 0.80 V, so `sum` fell to 0.052 V and `vbn` moved by 23.7 mV. A catch that is strong at 0.25 V conducts milliamperes at `vsum_ref` a little above it, so it cannot be armed before the edge either.
3. A 96 fF capacitor from each switch enable onto `vpv`, to lift the follower's gate for the first nanosecond. `vpv` rose by 0.24 V but held it for the whole window, so the gate ran to 1.72 V (1.65 V settled), the output overshot by 32 % and `sum` fell to 0.034 V.
4. The follower, its supply switch and the pass switch at twice the width, with the replica follower widened alike. The wider pass switch loads its enable inverter, so the gate started later, `sum` fell to 0.048 V and `vbn` moved by 24.7 mV, and its turn-off kicked the gate down by 90 mV.
5. The pull-down of the losing side's gate of note 61 at twice the width, in a 420 ns copy of the repeated 8 mA step at the slow corner. `sum` is then back at 0.386 V before the last step instead of 0.428 V, but `vbn` is still 0.35 mV high there, and the step settles in 71.8 ns against 74.0 ns.

The row stays open. The kick is avoided only by a gate that moves before the switch, which note 45 forbids, or by a reference loop that recovers from it without a tail (design review item R13).

## 60. Too small timestep in function_short at the fast corner (function_corners, gate_skew)

With the cells of note 58, function_short stopped at the fast corner at 248 ns with a too small timestep (trouble with node `iref`), 3 ns after the step from 128 to 64 on the 8 mA range. The step window ends there by its own delay, 4.1 ns after the falling edge and before the next rising one, and the last steps accepted before it were 0.6 ns and 0.85 ns long. A copy of the run with the step held to 0.5 ns went through the window's end, so the testbench now holds the step to 0.5 ns on both ranges. Its CPU time rose from 530 s to 543 s at the typical corner and from 478 s to 548 s at the slow one, and the fast corner took 639 s against 646 s in the CI run of 02:07 UTC.

## 61. Code 1 after 255 on the 2 mA range at the fast corner (function_corners)

With the cells of note 58, function_short gave 0.906 LSB at the typical corner, 0.591 LSB at the slow one and 1.005 LSB at the fast one, each set by code 1 after 255 on the 2 mA range, which read low. When 254 cells leave, `sum` rises to 0.76 V. At the fast corner the release sink is enabled for only 3 ns and brings it down to 0.59 V, because the cascode gate is still at its full-scale level (1.26 V) and the cascode refills `sum` nearly as fast as the sink drains it. The amplifier's folding sinks then pull the gate down at about 25 mV/ns, and with one cell left `sum` is still 80 mV above `vsum_ref` 40 ns after the step, so the cascode carries one LSB less than the array.

While a release sink is enabled, an hv NMOS whose gate is the lifted node now pulls that side's cascode gate down. It draws little after a small step, because the node hardly rises. `sum` is within 6 mV of `vsum_ref` 40 ns after the step, and code 1 after 255 reads 0.58 LSB low at the fast corner. The single steps of the settling testbench are hardly changed by it (10.7 ns and 16.8 ns at the slow corner, 10.2 ns and 16.6 ns at the fast one). settle_repeat_8ma goes from 59.8 ns to 22.0 ns at the typical corner, though the output still comes within 0.02 LSB of the band there 55 ns after the step, and reads 74.0 ns at slow and 83.5 ns at fast. The short pattern gives the code errors below.

| Range | Typical | Slow | Fast |
|---|---|---|---|
| 8 mA | 0.434 LSB | 0.514 LSB | 0.403 LSB |
| 2 mA | 0.708 LSB | 0.533 LSB | 0.585 LSB |

## 62. Runs stopped between clock edges by the hold's release (range_overshoot, range_recovery, startup)

In the CI run of 02:07 UTC the 2 mA to 8 mA run of range_change stopped at every corner (2.866 us at the typical corner) and the start-up bench stopped at the slow corner, each where the range-change hold released (note 52). ngspice retries a failed step from the last Newton iterate, and the kit's OSDI transistors take their operating point from that iterate, where the built-in devices would predict it from their accepted states. An edge much faster than the time step that falls between two source corners can fail the first Newton solve, and every shorter retry then starts from the failed one. The attempts below were run on the 2 mA to 8 mA run alone, which stopped at 2.866 us at the typical corner in that form as well.

1. The latch's release input was gated by `clk` (an and2 on `release`), so the latch could flip only while `clk` is high, just after a source corner. The run went to the end at the typical corner (270 CPU-seconds to 3.6 us), and so did the `vdd`-first start-up run at the slow corner, with `clear_n` rising 0.8 ns after the clock edge at 6.51 us. The bias generator has no `clk` pin, and the static testbenches instantiate it with its present pins, so the gate was moved to the top level (attempt 3).
2. About 1 pF on `hold` and `hold_n` and 0.5 pF on `release`, so the latch flips over some 20 ns and the step control follows it. This went to the end at the typical corner. At the slow corner, with a clock latch at the top level fed through the and2 with `rst_n` and a buffer, it stopped at 3.372 us. `hold_n` rose over 30 ns as intended, but the and2 and the buffer behind it turned that ramp back into an edge of a fraction of a nanosecond between two clock edges.
3. Both, with no gate between the slow latch and the clock latch. `hold_n` leaves the bias generator directly and resets a latch at the top level (sg13g2_dlhrq_1, D tied high, gated by `clk`). Its slow rise moves no internal node of the closed latch, and the latch output rises just after the next rising edge of `clk`. `rst_n` joins behind the latch in an and2 that drives `clear_n` through a buf_8. Every run of range_change and startup now goes to the end at all three corners (note 63 gives the figures of range_change). The start-up bench reads 3.03 us (typical), 3.66 us (slow) and 2.52 us (fast), each set by the `vddo`-first run, in 442, 575 and 443 CPU-seconds, and the highest voltage on `sum` or `dmp` during power-up is 1.22 V (fast). The 100 Mohm shunt of the start-up bench (note 43) is still needed. Without it the slow corner stopped at 0.504 us, in the `vdd` ramp of the run that raises both supplies together, long before any hold logic acts (133 CPU-seconds), while the fast corner went to the end (3.03 us, 386 CPU-seconds).

This also mends the reset timing of the register. The register and the drivers now leave a range-change hold 0.36 ns (fast) to 0.69 ns (slow) after a rising edge of `clk`. The register's removal time is at most 0.04 ns in the kit's typical library, and its recovery has the rest of the period. A code written during the hold is launched at the next rising edge, so the release costs up to one clock period more than before.

## 63. Overshoot of the launch after a range change (range_overshoot)

With the runs of note 62 going to the end, the hold ends with `vbn` within 0.07 mV of its final value (0.36 mV for 2 mA to 8 mA at the fast corner). Since no release falls between clock edges any more, range_change runs at the default reltol again instead of the 1e-4 of note 43, which halves its CPU time. The rows read as follows.

| Corner  | Overshoot, 8 mA to 2 mA | Overshoot, 2 mA to 8 mA | Recovery, worst | CPU-seconds |
|---------|-------------------------|-------------------------|-----------------|-------------|
| typical | 27.8 %                  | 11.9 %                  | 3.02 us         | 300         |
| slow    | 79.7 %                  | 20.7 %                  | 3.75 us         | 324         |
| fast    | 28.0 %                  | 8.5 %                   | 3.42 us         | 304         |

With reltol at 1e-4 the same cells gave 26.3 %, 80.2 % and 26.1 % (8 mA to 2 mA) and the same recovery times within 1 ns, in 588, 637 and 604 CPU-seconds. The peak comes 3 ns to 4 ns after the drivers switch the waiting code, while `vbn` sits about 2 mV below its final value (typical corner, 8 mA to 2 mA), so it is not a release onto an unsettled `vbn`. It matches the overshoot of the full-scale step of the settling testbench in the CI run of 02:07 UTC (23.2 % and 12.6 % at the typical corner, 62.2 % and 20.9 % at the slow corner for 2 mA and 8 mA), which comes from the output cascode's preview and the summing node (note 57). range_overshoot therefore stays open with settling_2ma and settling_8ma, and range_recovery is met at every corner.

## 64. Regulation of sum and dmp at the fast corner (sum_regulation, dmp_regulation)

The CI run of 02:07 UTC gave 5.84 mV on `sum` and 8.29 mV on `dmp` at the fast corner, both at one LSB of the 2 mA range, against 2.46 mV and 4.99 mV at the typical corner. The amplifier alone, in a loop with its cascode at 8.3 uA, already sat 4.4 mV high at fast, and three causes added up. At one LSB the cascode gate sits at 0.83 V at fast, and with the fold nodes at 0.35 V the folding sinks were at the edge of triode, so the DC gain at that gate voltage fell to 46 dB. At the fast corner the short Mr2 of the rising slew boost carries about twice its ratio of Mr1's current (DIBL at 3.4 V), so Mk barely held `bx` and Mbst leaked 55 nA into the output. The rest is the floor follower's current on the gate, which the degenerated pair had to sink with about 39 uS at typ. The fold level now comes from a dense diode and a short rppd, which puts the fold nodes at 0.37 V to 0.46 V from the slow to the fast corner at the 13 uA that the bias generator delivers, and Mk sources 1.25 times ibias. The input pair of note 65 raises the transconductance. The code sweep then gives the figures below.

| Corner | sum_regulation | dmp_regulation | zero_code_current | CPU time |
|---|---|---|---|---|
| typ | 1.54 mV | 3.23 mV | 1.21 uA | 66 s |
| slow | 1.03 mV | 2.43 mV | 0.93 uA | 93 s |
| fast | 2.35 mV | 3.94 mV | 1.57 uA | 79 s |

The worst points are still one LSB of the 2 mA range, where the floor follower is most active, and `dmp` keeps about 1.6 mV more than `sum` there for the reason given in note 28. The dump side therefore stays above the 3.5 mV that would leave a margin at the fast corner.

## 65. Random offset of the boost amplifier (amplifier_offset_sample, boost_stability)

In mismatch sample 1 the amplifiers held `sum` 29 mV and `dmp` up to 37 mV above `vsum_ref` (note 55). A hundred mismatch samples of the amplifier alone, in a loop with its cascode at 1 mA at the typical corner, gave a sigma of 21.6 mV. Drawing one group of devices at a time (40 samples each) gave 15.0 mV from the 0.5 um x 4 um rhigh degeneration (about 5 % sigma between the two resistors on a 0.22 V drop), 12.3 mV from the folding sinks and 2.7 mV from the mirror load, each divided by the degenerated pair's 39 uS, and 3.6 mV from the 4 um x 1 um input pair. Four designs were tried.

1. Degeneration removed, input pair 12 um x 3 um, sinks 54 um x 6 um and load 10 um x 4 um gave a sigma of 2.6 mV. The pair's transconductance doubled and the loops' crossover with it. With the load back at 10 um x 2 um (3.5 mV) the stability testbench gave 43.9 degrees at the typical corner (loop_sum_2ma_1lsb) and 49.6 degrees at the fast corner. Without degeneration the transconductance also rises 1.9 times from the fast to the slow corner.
2. A pair of 8 um x 4 um with a 2 kohm rhigh of 4 um x 6 um in each source held the crossover between 16 MHz and 28 MHz over the corners, and the amplifier's own loop at one LSB kept 55 to 62 degrees, but the sigma rose to 5.8 mV with the transconductance back near its first value.
3. Design 2 with a second input pair (40 um x 2 um at twice ibias) whose inn gate sat behind a 0.5 Mohm, 1.6 pF low pass. Below about 200 kHz it added about three times the main pair's transconductance, while the crossover stayed with the main pair. The sigma was 1.95 mV, the code sweep gave 1.3 mV to 2.6 mV on both rows at every corner, and boost_stability gave 62.9, 60.0 and 57.5 degrees (typ, slow, fast). The settling testbench at the typical corner, though, gave 49.8 ns (8 mA) and 61.9 ns (2 mA) against 7.4 ns and 13.5 ns. The low pass holds the idle side's offset of about 10 mV from before the step and releases it over some 300 ns, so `sum` sat 14 mV low and the output about 1 LSB low for that time. Any slow path in the loop keeps such a memory, so the second pair was removed.
4. One pair of 20 um x 2 um with an 8 kohm rhigh of 4 um x 24 um in each source, sinks of 54 um x 6 um, a mirror load of 8 um x 1.6 um and PMOS cascodes of 1 um length to keep the mirror pole high. Two hundred samples give a sigma of 4.7 mV (3 sigma 14 mV). Drawn one group at a time, the sinks give 2.3 mV, the resistors 1.7 mV, the pair 1.1 mV and the load most of the rest. The stability testbench gives the figures below, against 68.1, 73.4 and 57.9 degrees for boost_stability before. The cascode gates now have start values for each code of the testbench (benches/nodeset_static.inc). Without them the slow corner took 307 CPU-seconds on design 3, against 146 with them. On design 4 two operating points at the fast corner still fall back to a transient one, and the slow corner took 239 s and 360 s in two runs of nearly the same cell, against 161 s, 193 s and 176 s in the CI run.

| Corner | boost_stability | bias_loop_stability | CPU time |
|---|---|---|---|
| typ | 56.1 deg | 56.5 deg | 148 s |
| slow | 58.1 deg | 53.6 deg | 360 s |
| fast | 50.3 deg | 57.5 deg | 273 s |

The aim of 10 mV at 3 sigma is not reached. A larger transconductance would divide the sinks' and the load's current errors further, but it moves the crossover of the one LSB loops towards the poles of the fold nodes and the mirror. The same pair with the 10 um x 2 um load and 2 um PMOS cascodes gave 46.1 degrees at the fast corner, and a larger load for less offset lowers the mirror pole again. The offset stays listed with the new figure.

## 66. Full-scale steps on the amplifier of note 65 (settling_2ma, settle_repeat_2ma)

The settling testbench at the typical corner gives the figures below for the amplifier of note 65 with three strengths of the rising slew boost's dead zone (Mk), against the CI run of 02:07 UTC. The 2 mA step overshoots by 21 % to 27 %, and with Mk at 1.5 times ibias its current is still 2 LSB low 17 ns after the switch, while `sum` sags by about 7 mV and recovers. A weaker dead zone helps the 2 mA step and hurts the 8 mA one, and no strength of Mk brings both single steps back to their earlier figures. The cause was not traced further. Mk stays at 1.25 times ibias, which keeps the 8 mA step within 0.3 ns of its earlier figure and the 2 mA step within the 40 ns of the specification and, at the typical corner, the 20 ns of the stretch row.

| Mk | settling_8ma | settling_2ma | settle_repeat_8ma | settle_repeat_2ma |
|---|---|---|---|---|
| before (CI run) | 7.44 ns | 13.5 ns | 80.2 ns | 18.4 ns |
| 1 x ibias | 14.2 ns | 13.5 ns | 54.5 ns | 15.0 ns |
| 1.25 x ibias | 7.75 ns | 18.4 ns | 75.9 ns | 14.4 ns |
| 1.5 x ibias | 8.41 ns | 20.0 ns | 90.2 ns | 18.4 ns |

At the fast corner, with Mk at 1.25 times ibias, the testbench gives 9.59 ns (8 mA) and 25.3 ns (2 mA) for the single steps and 87.1 ns and 25.0 ns for the repeated ones, against 10.0 ns, 16.7 ns, 98.1 ns and 16.4 ns in the CI run. With Mk at 1.5 times ibias the repeated 2 mA step at the fast corner stopped at 269 ns with a too small timestep at `iref`.

## 67. vsum_ref at the crossings (crossing_vsum_ref_hot)

On the cells of the CI run of 02:07 UTC, the code sweep at the crossings gives `vsum_ref` from 0.326 V (ss_passives_bcs, ss at -40 C with bcs resistors) to 0.439 V (ss_high_hot, ss at 125 C with wcs resistors), against a window of 0.33 V to 0.42 V. The slow corner of CI, with the same transistors and temperature as ss_passives_bcs but wcs resistors, gives 0.3705 V, so the resistor corner alone moves `vsum_ref` by about 45 mV, and temperature at one resistor corner by about 70 mV. A margin of 0.20 V instead of 0.23 V (the rppd 60 um instead of 69 um long) gave 0.3406 V, 0.3386 V and 0.3588 V at the typical, slow and fast corners and 0.4055 V and 0.4000 V at ss_high_hot and ff_passives_wcs, which would leave ss_passives_bcs near 0.30 V. It also raised `sum` and `dmp` regulation at the fast corner (6.26 mV and 8.90 mV on the amplifier of the time, against 5.84 mV and 8.29 mV), so it was not kept. No fixed current across one resistor can hold a spread of about 113 mV inside a 90 mV window. The margin has to be taken as a ratio of like resistors, from a voltage that does not follow the process, and this is not built.

## 68. Start-up at the slow corner on the merged cells (startup)

With the hold of note 62 alone, every run of the start-up testbench went to the end at the slow corner (3.66 us). With the output cascode of notes 58 and 61 and the amplifier of note 65 added, the run with `vddo` first stops at 7.03 us with a too small timestep (node `iref`), 16 ns after the rising clock edge of 7.01 us and 11 ns after its falling edge. That is where the preview window of note 46 ends on its own RC delay at the slow corner, the same stop as in function_short at the fast corner in note 60, which a 0.5 ns step limit avoided there. The start-up testbench runs 11 us with clock edges 500 ns apart, and such a step limit over the whole run would multiply its time points many times, so it was not applied. The window's timed end needs a flip that the step control can follow, as the hold latch got in note 62. The typical and fast corners give 3.03 us and 2.53 us, so the row stays listed for the slow corner.

## 69. Operating points of the static testbench on the merged cells (CPU time)

On the merged cells the code sweep took 890 CPU-seconds at the typical corner and the stability testbench 795, against 65 s and 148 s for the amplifier of note 65 with the earlier output cascode. Most sweep points and loops now fail gmin and source stepping and fall back to a transient operating point. Runs of the code sweep at the typical corner with parts of the output cascode changed show which parts cause it. The earlier cascode with the pull-down of note 61 added falls back at the first point, and so does the present cascode with the pull-down taken out but the pass and hold switches still driven from the inverter of note 58. The present cascode with neither converges without a fallback. Start values for the new nodes (`drop_main`, `on_main` and their dump twins, taken from the whole circuit's operating point), a 200 kohm resistor that holds `drop_main` at rest, and `gminsteps=0 srcsteps=0` did not help. Both parts are kept because they carry function_corners and the slow-corner settling, and the whole check runs above its CPU budget.

## 70. Step from code 0 soon after a step down (settling_2ma, settling_8ma, settle_repeat_8ma)

The settling testbench used to judge the single step from a code 0 held since the operating point and, separately, three steps 80 ns apart with the clock stopped after the last one. A step from code 0 to 255 taken five clock periods after a step down was not in it. Run in that form with the clock running through the step and 400 ns after it (signoff sim at the typical corner, 20:30 UTC), it settled in 65.1 ns (8 mA) and 58.2 ns (2 mA), against 9.1 ns and 15.1 ns for the single step. At the step `vbn` still sat 0.23 mV (8 mA) and 0.21 mV (2 mA) high. The reference leg shares `vbn` with the array, so the array's kick of note 59 starves the leg, `sref` rises and the amplifier integrates that error. A loop with an integrator that sees the kick pays its area back whatever its bandwidth, so the tail cannot be tuned away. The leg has to be kept out of the kick. Four designs were tried.

1. The array's gates fed from the leg's through rhigh, with the amplifier compensated by 3.75 pF from the leg's gates to `sref` (70 to 82 degrees). In a testbench of the bias generator and the extracted array with `sum` and `dmp` forced to 0.06 V for 1.5 ns three times, kept outside the project, the error 40 ns after the third dip fell from 2.6 LSB (8 mA) and 2.3 LSB (2 mA) to 0.26 LSB and 0.33 LSB with 10 kohm, 0.07 LSB and 0.09 LSB with 30 kohm and 0.02 LSB with 100 kohm, each decaying over 1 us to 11 us. The gates' current through the resistor, though, put full scale about 1.5 % (10 kohm), 4 % (30 kohm) and 13 % (100 kohm) low on both ranges. About 120 nA of that current is the 1 Gohm shunt of the testbenches on the internal gate nodes of the kit's transistors (0.74 nA a device against 30 pA of gate leakage at 27 C), which a real part does not have, and the remaining 12 nA of gate leakage still costs 0.12 mV at 10 kohm. Not kept.
2. A switch between the amplifier's output and the array's gates, opened by a NOR of the output cascode's step windows, so the array's line rides out the kick on its own capacitance and returns by itself as the drains recover. At the typical corner the 8 mA step after the step down read 0.05 LSB off at 40 ns, but the 2 mA one 0.35 LSB. The NOR fell 0.12 ns after the switch lines had moved, so the leg saw the start of the kick, the switch's channel charge left the leg's side 0.3 mV low for the window, and the switch closed onto the dip of `sum` that the pass switch of the preview causes at the window's end.
3. The track line from a gate of its own with `clk_n` next to its output, which falls 0.23 ns to 0.40 ns after the clock edge and ahead of the switch lines, held low until the release sinks let go (9 ns, 13 ns and 6.3 ns after the edge at the typical, slow and fast corners), and a half-size dummy switch on the leg's side. Every settling figure was met at every corner, but with a new code every clock the line would stay low for nearly the whole period, leaving the array's line to the shunt's current, and the start-up run with `vddo` first stopped at 4.485 us at the slow corner, in the `vdd` ramp, as the gate's three stacked PMOS came up.
4. Design 3 without the release holds, so the line is low for the window alone. This is the circuit as built.

With design 4 the settling testbench gives the figures below (signoff runs from 22:36 UTC on 2026-12-26, the clock running through every step and 400 ns past the last one). Each step is judged against the value held at the end of the run until the next event. The array's `vbn` is still kicked, by 4 mV to 6 mV (2 mA) and 22 mV to 27 mV (8 mA), but before the last step it sits 0.03 mV to 0.14 mV above its final value after four full-scale steps in 240 ns, against 0.21 mV and 0.23 mV after two steps 400 ns apart without the switch.

| Step | Typical | Slow | Fast |
|---|---|---|---|
| single, 8 mA | 9.35 ns | 10.54 ns | 9.74 ns |
| 80 ns after a step down, 8 mA | 9.26 ns | 10.74 ns | 9.94 ns |
| 50 ns after a step down, 8 mA | 9.24 ns | 10.74 ns | 10.15 ns |
| single, 2 mA | 19.86 ns | 15.22 ns | 18.16 ns |
| 80 ns after a step down, 2 mA | 15.38 ns | 16.25 ns | 17.97 ns |
| 50 ns after a step down, 2 mA | 15.44 ns | 16.25 ns | 17.71 ns |

The 2 mA steps are now set by their own overshoot of 22 % to 27 % and the undershoot after it, which the vbn tail used to fill in. The switch's few hundred ohm in series with the array's gates adds a zero to the vbn loop, whose margin went from 56.5, 53.6 and 57.5 degrees to 83.5, 98.8 and 74.6 degrees in the stability testbench's voltage injection, which reads the slow corner far too high (note 73). While the switch is open the leg's loop alone crosses at 10 MHz to 16 MHz with 12 to 60 degrees, and it has no margin (-21 degrees) on the 8 mA range at the slow corner, in AC runs of the static testbench with the track line held low, outside the project (a voltage injection; note 73 gives -1.4 to 8.7 degrees by double injection). The switch is open for at most one window, 5 ns at 100 MHz and 13 ns with the clock stopped at the slow corner, about a fifth of a period at that frequency, and in runs of the settling testbench that saved it the leg's side stayed within 1.6 mV of its final value. function_corners improved from 0.466, 0.515 and 0.421 LSB to 0.284, 0.429 and 0.288 LSB. The start-up run with `vddo` first, which stopped at 7.03 us at the slow corner (note 68), now runs to the end there and gives 3.03 us. Why the changed gates move that stop was not traced. The full scale at the slow corner fell from 7.909 mA to 7.888 mA, mostly from the testbenches' 1 Gohm shunt on the array's internal gate nodes (design 1), whose 130 nA now passes the switch.

The settling testbench now holds one run a range, each with 71 clock periods, at about 40 time points a period. At the typical corner it took 1,081 s beside six other runs, where the earlier testbench took 676 s beside as many. With KLU instead of the default solver it took 930 s instead of 1,200 s beside one other run, with the same figures to the last digit, so the deck sets KLU, which leaves it at about 1.25 times its earlier time. The stability testbench at the crossings gave 47.5, 55.7 and 56.7 degrees for the boost loops and 79.1, 75.8 and 73.5 degrees for the vbn loop (voltage injection) at ff_low_hot, ss_high_hot and ff_passives_wcs, and at ss_passives_bcs its operating point failed every fallback (signoff sim of benches/crossings.toml from 00:05 UTC on 2026-12-27).

## 71. The CI run of the track switch: CPU time and the planted dump-cascode fault (ci_cpu_time)

The CI run of the cells of note 70 failed. The planted fault that leaves the dump cascode's gate on `gate_main` was not caught, because the faulted code sweep at the slow corner stopped with "Transient op failed, timestep too small" after 1,390 s, so dmp_regulation gave no value there. The run also took 19,710 CPU-seconds, against 11,546 for the run of 06:59 UTC on 2026-12-26. Single runs on this machine were about 1.7 times slower than in that run: function_short at the typical corner on the cells before the track switch took 1,162 s here against 630 s there. In a `.ci/run` of the same commit here, from each deck's start to its last write, the static testbench (code_sweep, stability and the fault) took 6,042 s, and every one of its runs fell back to transient operating points.

The cause of the fallbacks lay in the start values, not in the circuit. An operating point of the static testbench at code 0 on the 2 mA range at the typical corner, given the converged values of every node as start values, converged in 14 Newton iterations; given those of the output cascode's own nodes alone, in 16. Of those, the logic nodes of the window and track gates (`clk_late`, `delay_in`, `delay_rc`, the hold and window lines and the inner nodes of the track gate), which had no start value, were enough. At the other codes the pin's start value, fixed at its code 0 level of about 2.6 V where the pin sits at 1.5 V to 1.9 V with current flowing, sent the operating point back to the fallbacks. With both in the start values, the operating points at codes 0, 1, 127, 128, 254 and 255 of both ranges converge by Newton at the slow and typical corners, and at the fast corner by Newton or gmin stepping, in 6 s to 25 s each. The stability testbench at the typical corner went from 1,396 s to 74 s with the same margins.

The code sweep still fell back at points inside the sweep, where one side's amplifier leaves its idle level (note 53). Stepping down from code 255, each range from its own start values, with itl2 at 1000, no point of the healthy sweep fell back at any corner (42 s to 50 s per corner, against 200 s to 450 s), and the figures moved by 0.06 mV at most. The faulted sweep then runs to the end at all three corners (103 s, 272 s and 711 s at the fast, typical and slow corners) and gives a dmp offset of 449 mV to 591 mV against the limit of 5 mV. Upwards with itl2 at 500 it took 1,524 s at the slow corner, with two transient fallbacks.

KLU, which the settling testbench already set, is now set for every transient of the whole circuit (benches/fixture.inc and range_change). On single runs at the typical corner it gave the same figures to the last printed digit: function_short took 830 s against 1,200 s for the same run without it, and full_scale, reset_hold and range_change took 216 s, 131 s and 403 s against 289 s, 176 s and 583 s in the `.ci/run` of the same commit without it. A `.ci/run` with KLU set for every deck (04:27 UTC on 2026-12-27) gave the same figures within 0.001 LSB, 0.02 degrees and 1 ns, but each mismatch sample took about 110 s instead of about 50 s: one sample alone took 107.6 s with KLU and 39.2 s without. The stability testbench gains nothing from it (at the fast corner over 156 s with it and 156 s without), so it and the mismatch testbenches keep the default solver. The code sweep keeps KLU: the healthy sweep takes 46.6 s with it and 50.4 s without at the typical corner, and the faulted sweep at the slow corner, whose points need gmin stepping, 711 s with it and 898 s without, each a single run beside others.

The `.ci/run` of 05:31 UTC on 2026-12-27 passed: the fault is caught at every corner (dmp offset 500 mV, 449 mV and 591 mV at the typical, slow and fast corners, no transient fallback), no testbench gave the transient-fallback note, and the whole check took 14,614 CPU-seconds, still above its ceiling of 12,000 on this machine (ci_cpu_time in the pending list).

## 72. Step from code 0 after a run of full-scale steps at every clock (settling_2ma, settling_8ma)

The settling testbench took at most one full-scale step in any 50 ns. With the code alternating between 0 and 255 at every clock edge for 29 clock periods, ending at 255, then 255 to 0, five clock periods at code 0 and 0 to 255, the last step settled in 95.2 ns on the 2 mA range at the typical corner (signoff sim of the settling testbench from 10:44 UTC on 2026-12-27, on the cells of note 70), and on the 8 mA range in 15.2 ns, 0.86 LSB high 40 ns after the edge. Before the last step `vbn` sat 1.07 mV (2 mA) and 0.55 mV (8 mA) above its final value. The track switch of note 70 closes at the rising edge 5 ns after each step, but on the 2 mA range the array's line returns only some 15 ns after a step, as `sum` recovers, so with a step at every clock it is never back when the switch closes. Each close hands the leg a line that is still kicked low, the leg starves, `sref` integrates it (16.7 mV high early in the run) and the amplifier lifts `vbn`. Over the run the loop settles where the leg's average on the closed switch is right, which leaves the line about 1 mV high once the kicks stop, and the loop takes some 200 ns to remove it.

Three designs were tried. The first two ran in copies of a shorter testbench (the run from a code 0 held since the operating point, then the step down and the step up 50 ns later, judged against the last 40 ns of a 400 ns hold) with the track line driven from a source, outside the project.

1. The switch closed later, 8 ns and 7 ns after each step instead of 5 ns. The last step on the 2 mA range at the typical corner took 89.3 ns and 98.7 ns, against 96.7 ns in the same testbench with the track gate, since the line has not returned 8 ns after a step either.
2. The switch held open from the first step of the run until 15 ns after its last step. The last step took 24.0 ns (2 mA) and 10.0 ns (8 mA) and the leg's side stayed within 0.1 mV over the run, but the array's line, floating for 305 ns, drooped by 0.29 mV and left the 2 mA step 0.82 LSB low 40 ns after the edge.
3. Design 2 as a circuit. The decoder marks a step of 32 LSB or more (`big`). Its window sets a one-shot in the output cascode whose `rest` line stays low until some time after the window ends, longer than the 5 ns between two windows at 100 MHz, and `rest` opens a second switch, 8 um wide with a 4 um dummy on the amplifier's side, in series with the track switch, whose dummy now sits on the node between the two. A one-LSB step, as in the long pattern, still opens only the track switch for its window, so the line never floats for longer than a run of large steps lasts. With an rhigh of 70 um across 95 fF the line rose 16 ns after the window (9 ns at the fast corner, 27 ns at the slow one, in a testbench of the one-shot alone). In the shorter testbench the last 2 mA step then took 28.2 ns at the typical corner, 18.6 ns at the fast one and 136.0 ns at the slow one, and the 8 mA step 12.1 ns (slow) and 18.2 ns (fast).

The slow 2 mA figure came from the droop of the floating line: 0.29 mV there is 2 LSB, since the 2 mA sources run near weak inversion at -40 C. With the shunt at 1 Tohm instead of 1 Gohm the same testbench kept the line within 0.02 mV (slow) and 0.01 mV (typical) of its final value and gave 15.4 ns and 20.8 ns, so the droop is the shunt's current, about 1 nA per volt from each of some 300 internal gate nodes on the line, which no part has. The settling testbench therefore sets 1 Tohm; the transistors' own gate and junction leakage stays in the models, and its operating points still converge by Newton from the start values. In the whole settling testbench at the typical corner the rhigh one-shot gave 21.0 ns for the single 2 mA step and 19.6 ns for the step 80 ns after a step down (signoff sim from 12:04 UTC), against 19.9 ns and 15.4 ns on the cells of note 70: with the line cut off for 21 ns after a lone step, the loop no longer lifts `vbn` while the output undershoots, and at the slow corner the single step took 22.0 ns. An rppd of 65 um across 380 fF, with a 2 um set transistor, lets the line rise about 9 ns after the window ends (7 ns to 11 ns), with little spread because rppd changes little with temperature. That is the circuit as built, and the whole settling testbench gives the figures below (copies of the signoff deck at each corner run with ngspice outside signoff, from 12:26 UTC on 2026-12-27).

| Step | Typical | Slow | Fast |
|---|---|---|---|
| single, 8 mA | 9.35 ns | 10.82 ns | 9.37 ns |
| 80 ns after a step down, 8 mA | 9.29 ns | 10.96 ns | 9.65 ns |
| 50 ns after a step down, 8 mA | 9.25 ns | 10.96 ns | 9.78 ns |
| 50 ns after a run, 8 mA | 9.06 ns | 10.57 ns | 9.47 ns |
| single, 2 mA | 20.19 ns | 19.50 ns | 17.68 ns |
| 80 ns after a step down, 2 mA | 15.23 ns | 15.68 ns | 17.47 ns |
| 50 ns after a step down, 2 mA | 15.33 ns | 15.73 ns | 17.26 ns |
| 50 ns after a run, 2 mA | 15.33 ns | 15.71 ns | 17.35 ns |

The single 2 mA step at the typical corner, 0.3 ns slower than before, misses the 20 ns stretch aim: its undershoot of 1.36 LSB, 18 ns after the edge, is the ring of `sum` (0.3725 V to 0.3688 V), with `vbn` only 0.06 mV low. With the line cut off for up to 310 ns, the leg's loop runs alone for that time. Note 70 read no margin for it at the slow corner on 8 mA from an AC run; in the transient of the shorter testbench with the rhigh one-shot the leg's side stayed within 0.12 mV over the run there, with no growing ring. The stability testbench's voltage injection gives 94.4 degrees for the vbn loop at the typical corner with the two switches in series (rhigh one-shot), against 83.5 with the track switch alone; note 73 gives the margins by double injection. The long pattern, whose one-LSB steps leave the rest switch closed, gives 2.33 LSB (8 mA) and 5.84 LSB (2 mA) at the typical corner (signoff sim of benches/long.toml from 11:47 UTC on 2026-12-27, rhigh one-shot), against 2.32 LSB and 5.84 LSB on the cells of note 70 before the benches set KLU.

The settling testbench's run per range grew from 71 to 114 clock periods and from 1.5 us to 1.835 us. At the typical corner both ranges took more than the 30 minutes that signoff allows a run by default, beside six other runs, so the bench now allows 60.

The `.ci/run` of 12:56 UTC on 2026-12-27 on these cells gave every settling figure of the table above to the last digit, but failed: at the slow corner the start-up run with `vdd` first stopped with a too small timestep at 1.485 us, in the middle of the `vdd` ramp (node `iref`), and the 2 mA to 8 mA range change at 3.122 us, 12 ns after the launch (node `laser_pin`). Both runs had gone through on the cells of note 70. In copies of the two decks the range change went through with the time step held to 2 ns (a copy with reltol at 1e-4 was stopped before it got there); the start-up run went through with the step held to 2 ns and with gmin at 1e-10, stopped at 7.01 us with reltol at 1e-4 and at 4.48 us with a tighter abstol and vntol, and stopped where it had with the step held to 10 ns. Both testbenches now hold those runs to 2 ns, which gives startup 2.53 us, 3.12 us and 2.52 us, range_recovery 3.02 us, 3.23 us and 3.42 us and range_overshoot 21.3 %, 21.1 % and 24.2 % at the typical, slow and fast corners. The last is 0.5 points above the 23.7 % of the cells of note 70 at the fast corner (21.6 % and 21.2 % at the others), and the long pattern's 2.33 LSB is 0.01 LSB above its earlier 2.32 LSB, so two listed misses grew slightly; their cause was not traced. The same run gave function_corners 0.304 LSB, 0.487 LSB and 0.298 LSB (0.284, 0.429 and 0.288 before) and the vbn loop 94.4, 89.7 and 82.4 degrees in the stability testbench's voltage injection, which reads the slow corner far too high (note 73). The mismatch samples give other figures (2 mA INL 0.234 LSB against 0.181 LSB), since the new devices shift the draws of the fixed seeds. The check took 14,690 CPU-seconds, the settling testbench 5,835 s of it.

## 73. The vbn loop's margin read by a voltage injection alone (bias_loop_stability)

The stability testbench read the vbn loop from a voltage source in series between the amplifier's output `vbn_out` and the leg's gates `vbn_leg`, as v(vbn_out) / v(vbn_leg). That ratio is the loop gain only where the side behind the source is of much lower impedance than the side it drives. The testbench took `vbn_out` for the low side, since the array's 100 pF holds it through the closed switches. At the slow corner on the 8 mA range the loop crosses near 10 MHz, where the switches' resistance, about 2.3 kohm there, stands between `vbn_out` and the 100 pF, so neither side is low. The voltage injection read 89.7 degrees there; a voltage and a current injection at the same point, combined as Middlebrook gives (1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti)), gave 30.8 degrees at 11.2 MHz on the cells of note 72, and 68.6 degrees on the 2 mA range. At the typical and fast corners the two methods differed by 6 to 10 degrees (86.4 and 99.9 degrees typical, 76.8 and 83.9 degrees fast, 2 mA and 8 mA; signoff sim of the stability testbench from 15:40 UTC on 2026-12-27). The stability testbench now makes both injections on each range, and measure.py combines them, with known-answer tests on a network of known return ratio, in Python and in ngspice.

The loop had no compensation of its own: the array's 100 pF through the switches set its dominant pole, and the switches' resistance a zero. In copies of the slow stability deck, outside signoff, the 8 mA margin at the slow corner was 52.6 degrees with the switches replaced by 1 ohm, 71.7 degrees with 1 kohm, 41.2 and 42.8 degrees with the rest switch four and eight times as wide, 58.3 degrees with the track switch 1.5 times and the rest switch twice as wide, and 33.7 degrees with four times the MIM on `vbn_out`. With both switches open, as during a window and through a run of large steps, the leg's loop alone had 3.1, -1.4 and 7.8 degrees (8 mA) and 5.3, 2.5 and 8.7 degrees (2 mA) at the typical, slow and fast corners. Three designs were run through signoff sim.

1. Both switches twice as wide (rest switch 16 um, track switch 8 um, dummies to match). The vbn loop read 70.5, 75.4 and 65.9 degrees at the typical, slow and fast corners, and 64.8 to 75.0 degrees at the four crossings. But settling on the 2 mA range grew, for a cause not traced: 26.25 ns at the fast corner for the step 50 ns after a step down (17.26 ns before) and 23.80 ns for settle_repeat_2ma (17.47 ns), 20.99 ns at the slow corner for the single step (19.50 ns). function_corners went from 0.304, 0.487 and 0.298 LSB to 0.458, 0.429 and 0.419 LSB, and the start-up run with both supplies together stopped at the slow corner at 0.956 us, where the boost amplifiers wake near the top of the ramps, unless its step was held to 2 ns. range_overshoot fell to 20.9, 20.7 and 23.4 %, and the long pattern kept 2.33 LSB and 5.83 LSB.
2. 20 pF behind 1 kohm from `vbn_out` to `vss`, the switches as before. The vbn loop read 83.5, 67.7 and 75.2 degrees, and 43.3 to 48.2 degrees with the switches open. At the fast corner the settling figures were those of note 72 (17.69 ns and 9.75 ns) and function_corners 0.296 LSB, and the start-up run at the slow corner went through without a step limit (3.06 us). But at the typical corner the settling testbench's 2 mA run stopped with a too small timestep at 690 ns, inside the run of steps at every clock (node `range`), with `vbn` between 249.5 mV and 254.4 mV through the run (253.2 mV before it). The stop was not traced, and the design was not kept.
3. 40 pF behind 1 kohm (rppd 1 um x 3.6 um, MIM 163 um x 163 um), the switches as before. This is the circuit as built. The vbn loop reads 85.3, 82.3 and 76.3 degrees at the typical, slow and fast corners (93.0, 82.3 and 80.7 degrees on 8 mA; signoff sim from 17:11 UTC on 2026-12-27), 77.5 to 81.0 degrees at the four crossings, and 58.1 to 67.4 degrees with the switches open (copies of the stability deck with both switch gates at `vss`, outside signoff). The settling figures stay within 0.4 ns of note 72's (settling_2ma 20.36, 19.84 and 17.69 ns, settling_8ma 9.36, 11.01 and 9.65 ns), function_corners reads 0.281, 0.543 and 0.296 LSB (0.304, 0.487 and 0.298 before), range_overshoot 21.6, 21.1 and 23.3 % (21.3, 21.1 and 24.2 %), and the long pattern 2.33 LSB and 5.83 LSB (2.33 and 5.84 before; benches/long.toml from 18:00 UTC). The amplifier now charges 40 pF more at power-up and at a range change: startup reads 3.03, 3.56 and 3.02 us (2.53, 3.12 and 2.52 us before) and range_recovery 3.42, 3.83 and 3.83 us (3.02, 3.23 and 3.42 us). The start-up testbench stopped with a too small timestep in two more runs: at the slow corner with both supplies together at 0.958 us, as in design 1, and at the fast corner with `vddo` first at the clock edge of 8.01 us (node `rst_n`). Every start-up run now holds its time step to 2 ns.

The stability testbench makes two more AC runs, a few seconds each. The known-answer tests run the testbench's sources and ratios in ngspice on a network whose return ratio is known, and check in Python that a current ratio doubled, halved or of the wrong sign moves the margin by more than their half-degree tolerance.

## 74. Power-up with `rst_n` high (startup)

The start-up testbench ramps the supplies over 1 us, together and each supply first, and holds `rst_n` low until both supplies are up. With `rst_n` high through the power-up, ngspice stops with a too small timestep at the slow corner in two ordinary sequences: both supplies ramped together over 100 ns with the inputs driven from sg13g2 standard cells, where it stops at the release of the range hold after the ramp, and `vdd` returned over 100 ns after 2 us off with `vddo` on, where it stops inside the ramp. At the slow corner the same circuit starts with `rst_n` held low, and with `vddo` first and `vdd` 5 us later over 100 ns. These sequences are not among the project's testbenches, and the cause of the stops, in the circuit or in the solver, has not been traced. No circuit was changed: the start-up row is stated as met with `rst_n` held low through power-up, and the README says that with `rst_n` high ngspice stops at the slow corner in some power-up sequences.
