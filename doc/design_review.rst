.. ============================================================================
.. design_review.rst   Findings of the plan review and their coverage
.. ============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work, and a second reading of the plan added two cases (C1 and C2). The table below gives each failing case, its severity, the fix and the test or run that covers it. A coverage entry names a bench of ``signoff/bias_dac.toml`` and the corners it runs at in CI. Where a finding is not covered yet, the entry says so.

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
     - ``settling`` prints the lowest ``sum`` and ``dmp`` and the movement of ``vbn`` over 0, 255, 0, 255 at every corner. ``stability`` includes code 1 of the 2 mA range. Still open: ``sum`` falls to about 0.03 V in each step and ``vbn`` moves by tens of mV (section 2).
   * - R2
     - ``rst_n`` low with ``clk`` held high leaves the driver latches in their power-up state.
     - Function, start-up
     - The reset acts on the slave's hold gates, so it clears the driver with the clock stopped high.
     - ``reset_hold`` presets every driver's master and slave to one by ``.ic``, holds ``clk`` high and ``rst_n`` low, and prints the largest ``iout`` after 10 ns in LSB. The row ``reset_hold`` holds it to 1 LSB at every corner. Reset clears every driver within 1 ns, but the row is open (1.47 LSB typical, 4.02 LSB fast), because of the output's discharge from full scale and of a steady 40 uA at code 0 at the fast corner.
   * - R3
     - Register and driver latches clocked on the same edge race at the fast corner.
     - Function at fast
     - Falling-edge master-slave drivers, half a period of setup and hold.
     - ``function_short`` at every corner with the decoder as standard-cell transistors. It prints the spread and the latest of the 19 switch-gate crossings after the falling edge that loads code 255.
   * - R4
     - ``vsum_ref`` too high leaves the output cascode without headroom at 0.8 V.
     - Compliance margin
     - ``vsum_ref`` near 0.375 V from the overdrive difference of two lv NMOS.
     - ``compliance`` prints the cascode's VDS less VDSAT at 0.8 V and ``vsum_ref``. It runs at the slow corner in CI, where the margin is 0.16 V but ``vsum_ref`` is 0.29 V, below its planned range. At the typical corner the margin is only a few mV (section 2).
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
     - ``switch_driver`` prints the delay spread over the five sizes, with the switch gate of W/L 2 um / 0.13 um first assumed (4.5 ps, 7.7 ps and 3.2 ps at typical, slow and fast, run outside CI, which runs it in no row). ``function_short`` prints the spread in the whole circuit, where the switches came out at W/L 3.56 um / 0.37 um and the array's wire loads are 65 fF to 123 fF a line. There the spread is 310 ps at the typical corner against the 50 ps budget, and the row ``gate_skew`` stands open. The output stages need scaling to the real loads.
   * - R8
     - Matching budget leaves no room for systematic error.
     - DNL, INL, full scale
     - sigma(I)/I at most 1.15 %, reference leg at ``vsum_ref`` through its own amplifier.
     - The sizing script holds sigma(I)/I (0.42 %). ``code_sweep`` prints the systematic DC code error at every corner. The source-strap resistance and the ground difference need the layout and are not covered.
   * - R9
     - Simulation time of the runs did not add up.
     - CI time
     - Each range is its own transient from its own operating point, and print steps no longer cap the time step.
     - Each bench's time at the typical corner is recorded in the README, and ``.ci/run`` prints its wall time. The slow-corner timing is not recorded yet.
   * - C1
     - A floor set for about half of full scale keeps the amplifier out of regulation below code 137.
     - INL
     - The floor stack ends on ``vss``, so the floor sits about 0.45 V below the gate voltage of one LSB on the 2 mA range.
     - ``code_sweep`` solves the operating point at 16 codes of each range, and the rows ``sum_regulation`` and ``dmp_regulation`` hold the largest offset of ``sum`` and ``dmp`` from ``vsum_ref`` on the side that carries current to 5 mV at every corner. They are met at the typical and slow corners (1.5 mV and 0.8 mV) and open at the fast corner, where the amplifier's clamp takes its gain at 8 mA.
   * - C2
     - The start-up bench at code 0 passes a circuit that never delivers current.
     - Start-up row
     - Reset is released after both supplies are up and five clock edges load code 255. The time is taken to 1 LSB of the full-scale current of a separate run held until ``vbn`` has settled.
     - ``startup`` at every corner, both supply orders.

2. Open findings
================

Three findings are only partly closed. The floor needed for C1 leaves ``sum`` free to fall to about 0.04 V in a step from code 0 to 255. The sources then enter triode and move ``vbn`` by about 40 mV at 8 mA. A step from a settled code 0 still settles in 31 ns at the typical corner, but a step that follows another step by 80 ns takes 153 ns, because ``vbn`` sheds the charge left by the earlier step only through its 5 uA amplifier. The compliance bench shows the output cascode with only a few mV of VDS above its VDSAT at 0.8 V, against 0.1 V planned. The switch-gate spread in the whole circuit is 310 ps against 50 ps. Where one of these misses a row at some corner, it stands in the pending list.
