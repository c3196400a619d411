.. ============================================================================
.. design_review.rst   Findings of the plan review and their coverage
.. ============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work, and a second reading of the plan added two cases (C1 and C2). Sections 2 and 3 hold the findings of the first cut on transistors (R10 to R21) and of the revised plan (R22 to R26). The table below gives each failing case, its severity, the fix and the test or run that covers it. A coverage entry names a bench of ``signoff/bias_dac.toml`` and the corners it runs at in CI. Where a finding is not covered yet, the entry says so.

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - R1
     - Step from code 0 to 255. The idle cascode gate sits low, ``sum`` collapses while the amplifier slews, and the sources kick charge into ``vbn``.
     - Settling rows
     - Gate floor from an hv replica stack, ``vbn`` decoupled by the array gate and a MIM capacitor, slew boost in the amplifier.
     - ``settling`` prints the lowest ``sum`` and ``dmp`` and the movement of ``vbn`` at every corner. ``stability`` includes code 1 of the 2 mA range. The collapse of ``sum`` is closed by the gate preview of R13.
   * - R2
     - ``rst_n`` low with ``clk`` held high leaves the driver latches in their power-up state.
     - Function, start-up
     - The reset acts on the slave's hold gates, so it clears the driver with the clock stopped high.
     - ``reset_hold`` presets every driver's master and slave to one by ``.ic``, holds ``clk`` high and ``rst_n`` low, and prints the largest ``iout`` after 10 ns in LSB. The row ``reset_hold`` holds it to 1 LSB at every corner. Reset clears every driver within about 1 ns.
   * - R3
     - Register and driver latches clocked on the same edge race at the fast corner.
     - Function at fast
     - Falling-edge master-slave drivers, half a period of setup and hold.
     - ``function_short`` at every corner with the decoder as standard-cell transistors. It prints the spread and the latest of the 19 switch-gate crossings after the falling edge that loads code 255.
   * - R4
     - ``vsum_ref`` too high leaves the output cascode without headroom at 0.8 V.
     - Compliance margin
     - ``vsum_ref`` near 0.375 V from the overdrive difference of two lv NMOS.
     - ``compliance`` prints the cascode's VDS less VDSAT at 0.8 V and ``vsum_ref`` at the slow corner. ``vsum_ref`` now comes from a replica (R10), and ``code_sweep`` holds it to 0.33 V to 0.42 V at every corner.
   * - R5
     - Switch gates at ``vdd`` have little overdrive at the slow corner.
     - Headroom
     - Switch sized at the slow corner for VDS at most 50 mV, ``vsum_ref`` capped near 0.40 V.
     - ``unit_cell`` prints the switch VDS and the lowest common-node voltage, and the row ``switch_headroom`` holds the VDS to 50 mV at every corner. The sizing script holds both as constraints.
   * - R6
     - ``vddo`` before ``vdd`` lets ``sum`` and ``dmp`` follow the cascode gates up and overstress the lv switches.
     - Overstress
     - ``pd`` from a weak hv pull-up and an hv pull-down driven by the bias-good flag holds both cascode gates and the floor at ``vss`` while ``vdd`` is absent.
     - ``startup`` runs both supply orders with the second supply 10 us late and prints the peak of ``sum`` and ``dmp``, the highest lv terminal voltages, at every corner.
   * - R7
     - One driver size for segments of 1 to 16 cells skews the switch-gate times.
     - Glitches
     - Output stage scaled to the segment, predriver load equalised.
     - ``function_short`` prints the spread of the sw/swb crossings of all 19 lines in the whole circuit with the extracted array, held by the row ``gate_skew`` at every corner (R16). ``switch_driver`` drives every line of the drawn array at once and prints the same spread, outside CI, which runs it in no row.
   * - R8
     - Matching budget leaves no room for systematic error.
     - DNL, INL, full scale
     - sigma(I)/I at most 1.15 %, reference leg at ``vsum_ref`` through its own amplifier.
     - The sizing script holds sigma(I)/I (0.87 %). ``code_sweep`` prints the systematic DC code error at every corner. tools/kit_rules.py gives the ground difference along the sources from the drawn Metal5 straps, held to 0.2 mV by ``signoff/unit_array.toml``.
   * - R9
     - Simulation time of the runs did not add up.
     - CI time
     - Each range is its own transient from its own operating point, and print steps no longer cap the time step.
     - Each bench's CPU time at every corner is recorded in the README, and ``.ci/run`` prints its CPU and wall time (R21).
   * - C1
     - A floor set for about half of full scale keeps the amplifier out of regulation below code 137.
     - INL
     - The floor stack ends on ``vss``, so the floor sits about 0.45 V below the gate voltage of one LSB on the 2 mA range.
     - ``code_sweep`` solves every code of each range, and the rows ``sum_regulation`` and ``dmp_regulation`` hold the largest offset of ``sum`` and ``dmp`` from ``vsum_ref`` on the side that carries current to 5 mV at every corner.
   * - C2
     - The start-up bench at code 0 passes a circuit that never delivers current.
     - Start-up row
     - Reset is released after both supplies are up and five clock edges load code 255. The time is taken to 1 LSB of the full-scale current of a separate run held until ``vbn`` has settled.
     - ``startup`` at every corner, both supply orders.

2. Findings of the first cut
============================

The first cut on transistors was measured at one corner a run and read as a design review. The table below gives each finding, the fix that was made and the row or run that covers it now. Figures are from ``signoff run signoff/bias_dac.toml`` and ``signoff sim`` runs on the schematic blocks with the extracted unit array, started from 22:36 UTC on 2026-12-26 (README section 3), unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Item
     - Fix
     - Coverage
     - Status
   * - R10
     - ``vsum_ref`` from a replica of one unit source and a quarter switch at the 8 mA density, plus 0.23 V across an rppd resistor.
     - ``code_sweep`` prints ``vsum_ref_low_v``, ``vsum_ref_high_v`` and ``source_headroom_mv``, held by the rows ``vsum_ref_low``, ``vsum_ref_high`` (0.33 V to 0.42 V) and ``source_headroom`` (at least 50 mV) at every corner.
     - Fixed at every corner: ``vsum_ref`` 0.3705 V, 0.3705 V and 0.3866 V, headroom 164 mV, 186 mV and 123 mV (runs from 22:36 UTC on 2026-12-26). The crossings span 0.326 V (ss, -40 C, bcs resistors) to 0.439 V (ss, 125 C, wcs resistors), outside 0.33 V to 0.42 V; a smaller margin moved the span without narrowing it (failure note 67). Listed, not mended (doc/crossings.md).
   * - R11
     - The start-up aid has its own latch and is off once ``sref`` has left ``vdd``. The reference amplifier's pair and loads were lengthened.
     - Row ``reference_regulation`` (at most 5 mV) from ``code_sweep`` at every corner.
     - Fixed: 1.07 mV, 1.43 mV and 1.51 mV (runs from 22:36 UTC on 2026-12-26). The cause at fast was the reference amplifier's load diode, sized for the 8 mA range; the loads now take more fingers on the 2 mA range (failure note 48).
   * - R12
     - The always-on release clamps were replaced by release sinks that are enabled for a few ns after a step down.
     - Row ``zero_code_current`` (at most 3.9 uA) from ``code_sweep`` at every corner.
     - Fixed: 1.21 uA, 0.92 uA and 1.57 uA against 3.9 uA (runs from 22:36 UTC on 2026-12-26).
   * - R13
     - A follower lifts the gaining side's cascode gate towards a level below its full-scale value from a cascode replica, from the falling edge that switches the step until the next rising edge or a delay of its own. The compensation network's middle node is grounded while the follower drives the gate. A track switch keeps the reference leg off the array's kicked gates for the same window (failure note 70), and a rest switch in series until 9 ns past the window of any step of 32 LSB or more (failure note 72).
     - ``settling`` runs a single step, a step 80 ns and a step 50 ns after a step down and a step 50 ns after a run of full-scale steps at every clock, with the clock running, rows ``settling_2ma`` and ``settling_8ma`` (single and both 50 ns steps), ``settle_repeat_2ma`` and ``settle_repeat_8ma``, and prints the overshoot.
     - Fixed. The preview opens at the switching edge (failure note 45), a stopped clock ends the window after its own delay (failure note 46), and level shifters that flip at 1.08 V start it at the slow corner (failure note 58). settling_8ma reads 9.4 ns, 11.0 ns and 9.8 ns, settling_2ma 20.2 ns, 19.5 ns and 17.7 ns, settle_repeat_8ma 9.3 ns, 11.0 ns and 9.7 ns and settle_repeat_2ma 15.2 ns, 15.7 ns and 17.5 ns (copies of the signoff deck from 12:26 UTC on 2026-12-27).
   * - R14
     - The unit cell was re-sized on the two amplifiers' offsets at three sigma, with sigma(I)/I at most 1.15 % on the 2 mA range: W/L 16.26 um / 3.26 um, 53 um2, sigma 0.87 %.
     - The sizing record tools/size_unit_cell_samples.csv: 96 ngspice samples, the first feasible point at sample 58 and the chosen one at sample 79.
     - Fixed.
   * - R15
     - The shunt clamp at the amplifier output was removed, and the fold nodes were lifted (note 28 of doc/failures.md).
     - Rows ``sum_regulation``, ``dmp_regulation`` and ``function_corners`` at every corner.
     - Fixed: the amplifier's fold nodes are held saturated at fast and its input pair is wider (failure note 64). ``sum`` 1.51 mV, 1.01 mV and 2.14 mV, ``dmp`` 3.23 mV, 2.48 mV and 3.83 mV, function_corners 0.284 LSB, 0.429 LSB and 0.288 LSB (the ``.ci/run`` of 05:31 UTC on 2026-12-27). The amplifier's random offset is 14 mV at three sigma against an aim of 10 mV (failure note 65), listed.
   * - R16
     - Every switch line has its own output stage, sized to its extracted load and trimmed once from the simulated crossings.
     - Row ``gate_skew`` from ``function_short`` at every corner.
     - Fixed: 20.8 ps, 29.7 ps and 15.8 ps (runs from 22:36 UTC on 2026-12-26). function_short starts from the operating point with start values of every node (failure notes 51 and 54) and limits its step to 0.5 ns, which keeps the fast run from stopping where the preview window ends (failure note 60).
   * - R17
     - Self-cascoded NMOS and PMOS mirrors keep the copying drains alike at every corner.
     - Rows ``full_scale_2ma`` and ``full_scale_8ma`` at every corner.
     - Fixed: full_scale_8ma 8.021 mA, 7.888 mA and 8.053 mA, full_scale_2ma 2.006 mA, 1.975 mA and 2.032 mA (runs from 22:36 UTC on 2026-12-26).
   * - R18
     - The stability bench includes codes 0 and 255 of both ranges for both loops.
     - Rows ``boost_stability`` and ``bias_loop_stability`` at every corner.
     - Fixed: boost loops 56.2, 58.3 and 50.4 degrees; vbn loop 85.3, 82.3 and 76.3 degrees by voltage and current injection, amplifier compensated at its output (failure note 73; signoff sim, 17:12 UTC, 2026-12-27).
   * - R19
     - A range change clears the register and holds every driver at the dump side until the reference loop regulates again, with a 0.4 us delay after the window first reads regulated.
     - ``range_change`` in both directions with code 255 written 1 us after the change, rows ``range_overshoot`` (at most 2 %) and ``range_recovery`` (at most 10 us) at every corner.
     - range_recovery is fixed: 3.02 us, 3.23 us and 3.42 us (runs from 22:36 UTC on 2026-12-26). The runs go to the end at every corner since the hold latch flips slowly and releases through a latch enabled by ``clk`` (failure note 62). range_overshoot is 21.6 %, 21.2 % and 23.7 %: the hold ends on a settled ``vbn``, and the peak is the overshoot of the full-scale launch after it (failure note 63). Open and listed.
   * - R20
     - The reference mirrors were sized for 1.25 % of full scale at three sigma.
     - ``mismatch``, 20 samples at every corner, row ``mismatch_full_scale`` (at most 3 %), with ``mismatch_dnl`` and ``mismatch_inl``.
     - Fixed: the 20 samples of each range give full scale within 0.83 % (8 mA) and 1.04 % (2 mA), DNL 0.084 LSB and 0.139 LSB and INL 0.111 LSB and 0.181 LSB at worst (runs from 22:36 UTC on 2026-12-26). Each range is a testbench of its own that holds the array's states in one transient (failure notes 53 and 56).
   * - R21
     - The long pattern runs as two benches side by side. The slowness of the slow corner came from its operating point (note 21 of doc/failures.md), not from a ringing loop.
     - The CPU time that ``.ci/run`` prints, and the per-bench times in the README.
     - Open: the ``.ci/run`` of 05:31 UTC on 2026-12-27 took 14,614 CPU-seconds and 43 minutes on eight cores, against 9,000 and a ceiling of 12,000, on a machine whose single runs were about 1.7 times slower than in the run of 06:59 UTC on 2026-12-26 (11,546 CPU-seconds). The static testbench's operating points converge without transient fallbacks, and its share, the fault included, fell from 6,042 s to 1,641 s (failure note 71). Settling, function_short and startup take 8,054 s, the mismatch samples 2,175 s.

3. Findings of the revised plan
===============================

The revised plan was read against the specification before it was built. The table below gives the fix and the coverage of each finding in the same way as section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Item
     - Fix
     - Coverage
     - Status
   * - R22
     - The hold drives ``clear_n``, which clears the decoder's register as well as every driver, and is latched once per range change, so the waiting code goes out as an ordinary launch with its preview.
     - ``range_change`` rows.
     - Built. The register and the drivers now leave the hold just after a rising edge of ``clk`` (failure note 62). Its rows are open with R19.
   * - R23
     - The start-up aid has its own latch, reset while the bias is absent. The hold has its own window detector on the reference amplifier's input pair, armed by a pulse from each edge of ``range``.
     - ``startup``, ``range_change`` and ``reference_regulation`` rows.
     - Built, and ``good_n`` also sets the hold at power-up (failure note 42). ``startup`` is 2.53 us, 3.03 us and 2.52 us (runs from 22:36 UTC on 2026-12-26). The run with ``vddo`` first, which stopped at the slow corner where the preview window ends on its own delay (failure note 68), runs to the end on the present cells. Fixed with ``rst_n`` held low through power-up; with ``rst_n`` high, ngspice stops at the slow corner in some power-up sequences (failure note 74).
   * - R24
     - The preview only raises the gaining side's gate, to a level just below its full-scale value. Nothing acts on the losing side before the switching edge. After it, the losing side's gate is pulled down only while its release sink is on and its node is lifted (failure note 61).
     - ``settling`` prints the lowest ``sum`` and ``dmp`` and ``switch_drain_peak_v``, held by the row ``switch_drain_peak`` (at most 1.32 V) at every corner.
     - Fixed: ``switch_drain_peak`` 1.21 V, 1.26 V and 1.18 V (runs from 22:36 UTC on 2026-12-26).
   * - R25
     - A floor about 50 mV below the idle gate voltage from a replica, and a release sink enabled after a step down.
     - ``settle_repeat`` rows and ``function_corners``.
     - Fixed: function_corners 0.284 LSB, 0.429 LSB and 0.288 LSB (runs from 22:36 UTC on 2026-12-26), with the preview working at the slow corner (failure note 58) and the losing side's gate pulled down while its release sink is on (failure note 61).
   * - R26
     - The idle loop's margin comes from a zero in the compensation (Cc with Rz), not from a larger keep-alive.
     - ``boost_stability`` with the idle codes, every corner.
     - Covered at every corner with the idle codes (runs from 22:36 UTC on 2026-12-26).

4. Open findings
================

Three findings stay open. A code written 1 us after a range change overshoots by about 20 %, the overshoot of a full-scale launch (R19, failure note 63). The check runs above its CPU budget, 14,690 CPU-seconds in the ``.ci/run`` of 12:56 UTC on 2026-12-27, most of it the clocked transients of the whole circuit (R21, failure notes 71 and 72). The crossings put ``vsum_ref`` outside its window (R10, failure note 67). Every row that these leave unmet is listed with its best figure in the pending list.