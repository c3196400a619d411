# tutelary-bias-dac

tutelary-bias-dac is an 8-bit current-steering DAC on IHP SG13G2 that sinks the bias current of an optical-link laser or modulator driver. It has two full-scale ranges, 2 mA and 8 mA, and works from a 1.08 V to 1.32 V core supply (`vdd`), a 3.0 V to 3.6 V output supply (`vddo`) and -40 C to 125 C. This revision holds the whole circuit on transistors, judged at the slow, typical and fast corners and over mismatch, with the unit current array drawn, checked and extracted.

## 1. Design

The code is split into four binary LSBs and four MSBs, which are decoded into 15 thermometer lines. A retiming register of sg13g2_stdcell flip-flops launches the decoded code on the rising edge of the 100 MHz clock, together with `up` and `down`, which tell the analog side which way the next step goes, and `big`, which marks a step of 32 LSB or more. Each of the 19 segments has a falling-edge master-slave switch driver. Every output stage is sized to the extracted load of its own line, so the sw/swb crossings of all lines fall within a few tens of picoseconds, near 70 % to 85 % of `vdd`, and one switch of every pair always conducts. `rst_n` forces every driver to the dump side with or without a clock.

The array holds 255 unit cells, an lv NMOS source of W/L 16.26 um / 3.26 um under an lv NMOS switch pair of W/L 2.45 um / 0.26 um, in segments of 16 x 15, 8, 4, 2 and 1 cells placed in common-centroid order inside a ring of dummy cells. One side of every pair joins `sum`, the other `dmp`. An hv NMOS cascode carries `sum` to the pin `iout`, and a folded-cascode gain-boost amplifier on `vddo` drives its gate to hold `sum` at `vsum_ref`. A replica cascode with its own amplifier holds `dmp` the same way and returns the dump current through `idump`. From the falling edge that switches a step until the next rising edge, or a few ns if the clock stops, a follower lifts the gate of the side that gains current towards a level below its full-scale value, taken from a cascode replica, so `sum` or `dmp` recovers within a few ns of a full-scale step. Nothing acts before the edge, because the pin must hold the old code up to it. On the side that loses current an lv diode sink pulls the node back towards `vsum_ref` for a few ns. For the same time an hv NMOS whose gate is the lifted node pulls that side's cascode gate down, and the amplifier then takes the gate to its level.

The bias generator copies the 50 uA at `iref` through self-cascoded mirrors into a reference leg of 4 unit cells (8 mA range) or 16 (2 mA range). A small amplifier sets the sources' gate line `vbn` so that the leg's drains sit at `vsum_ref`, the voltage the array sees. It is compensated at its own output by 40 pF behind 1 kohm, so its loop keeps its margin whether the switches below are closed or open. The array's gates join the amplifier's output and the leg through two switches in series. The track switch opens for the window of every step, the same window in which the follower lifts a cascode gate. The rest switch opens with the window of a step of 32 LSB or more and closes about 9 ns after the last such window ends (7 ns to 11 ns over the corners), so a run of large steps at every clock keeps it open throughout. A full-scale step drives the sources into triode for a few ns and kicks the array's gates down by about 4 mV (2 mA range) to 25 mV (8 mA range), and with the line cut off that kick returns by itself as the drains recover, while the leg and the amplifier hold their own level. `vsum_ref` comes from a replica of one unit source and its switch at the 8 mA density plus 0.23 V across a resistor, about 0.37 V at every corner. A start-up aid with its own latch charges `vbn` at power-up. A change of `range` clears the register and holds every driver at the dump side until the reference loop regulates again. The hold's latch is slowed by its own capacitance, and its release passes through a latch enabled by `clk`, so the register and the drivers leave a range-change hold just after a rising edge. The generator also supplies the amplifier bias, the cascode gate floor and `pd`, which holds both cascode gates at `vss` until the bias is good.

```
 code[7:0] --> decoder + register --> 19 drivers --> sw, swb
                (rising clk)         (falling clk, rst_n)  |
 iref --> bias_generator --> vbn ---------------------> unit_array (255 cells)
            |  range                                   sum |          | dmp
            +--> vsum_ref, floor, pd   boost_ota --> hv cascode      hv replica <-- boost_ota
                                                          |              |
                                                        iout           idump
```

The unit array is drawn in Magic by layout/unit_array.tcl from the kit's device generators, in the placement of tools/unit_array.py, on an 18 x 18 grid of 17.4 um x 15.6 um sites. The sources' `vss` is strapped in Metal5 on both sides, and `vbn` and the switch lines run as straight wires. Every bench simulates the array from its extracted netlist.

![Unit array layout](doc/unit_array_layout.png)

The unit cell was sized by tools/size_unit_cell.py as a feasibility problem, F_i >= C_i, with the normalised violation score of the paper on topology-based understanding and sizing of AMS circuits (TopoSizing, Section IV, Optimization Formulation), starting from a Latin-hypercube sample and refining inside a trust region. The copy error is taken at three sigma of the two amplifiers' offsets, and sigma(I)/I is held to 1.15 % on the 2 mA range. The run recorded in tools/size_unit_cell_samples.csv reached its first feasible point at ngspice sample 58 and chose sample 79 of 96.

## 2. Ports

The top level `bias_dac` (cells/bias_dac.spice) has these ports.

| Port | Direction | Domain | Description |
|---|---|---|---|
| iout | output, sinks | vddo | DAC output, 0.8 V to 3.0 V |
| idump | output, sinks | vddo | dump current return, tied to `vddo` |
| iref | input, sinks | vdd | 50 uA reference current |
| code0 to code7 | input | vdd | binary code, sampled on the rising edge of `clk` |
| range | input | vdd | 0 selects 2 mA, 1 selects 8 mA, changed only at code 0 |
| clk | input | vdd | 100 MHz clock |
| rst_n | input | vdd | asynchronous reset, active low |
| vdd, vddo, vss | supply | | core supply, output supply, ground |

## 3. Results

The figures below come from `signoff sim signoff/bias_dac.toml` of every testbench at each corner the specification names, one testbench and corner a run, from 17:10 to 18:45 UTC on 2026-12-27, every block a schematic and the unit array extracted from its drawn layout; the long pattern comes from benches/long.toml in the same span. A row is judged at the typical (tt, 1.20 V, 3.3 V, 27 C), slow (ss, 1.08 V, 3.0 V, -40 C) and fast (ff, 1.32 V, 3.6 V, 125 C) corners unless the specification names fewer. The range crossings are in doc/crossings.md.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| full_scale_2ma | 1.94 mA to 2.06 mA | 2.006 mA | 1.973 mA | 2.032 mA | met |
| full_scale_8ma | 7.76 mA to 8.24 mA | 8.019 mA | 7.879 mA | 8.052 mA | met |
| compliance_8ma | at most 1 % | | 0.107 % | | met |
| settling_2ma | at most 40 ns | 20.4 ns | 19.8 ns | 17.7 ns | met |
| settling_8ma | at most 40 ns | 9.4 ns | 11.0 ns | 9.6 ns | met |
| power | at most 2.5 mW | 1.78 mW | | | met |
| function_typical | at most 1 LSB | 2.33 LSB, outside CI | | | missed |
| function_corners | at most 1 LSB | 0.281 LSB | 0.543 LSB | 0.296 LSB | met |
| boost_stability | at least 45 deg | 56.2 deg | 58.3 deg | 50.4 deg | met |
| startup | at most 10 us | 3.03 us | 3.56 us | 3.02 us | met with `rst_n` held low through power-up; at the slow corner with `rst_n` high, ngspice stops in some power-up sequences |
| dnl, inl, model_agreement, logic rows | | | | | not built |

Each settling figure is the worst of three steps from code 0 to 255 in one run with the 100 MHz clock running: a single step from a code 0 held since the operating point, a step taken after a step down and five clock periods at code 0, and the same step after a run of 29 clock periods in which the code alternates between 0 and 255 at every clock edge. The stretch row settling_8ma_stretch (at most 20 ns) is met at every corner, and settling_2ma_stretch at the slow and fast corners; at the typical corner the single 2 mA step takes 20.4 ns, set by its own undershoot. bias_loop_stability combines a voltage and a current injection at one point of the vbn loop, which holds whatever the impedances on either side. The long pattern (function_typical and function_typical_2ma) runs outside CI, and at the typical corner it misses the 1 LSB code error on both ranges.

The project adds rows of its own for findings of the design review. They are judged the same way.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| function_typical_2ma | at most 1 LSB | 5.83 LSB, outside CI | | | missed |
| bias_loop_stability | at least 45 deg | 85.3 deg | 82.3 deg | 76.3 deg | met |
| sum_regulation | at most 5 mV | 1.51 mV | 1.02 mV | 2.14 mV | met |
| dmp_regulation | at most 5 mV | 3.23 mV | 2.48 mV | 3.83 mV | met |
| reset_hold | at most 1 LSB | 0.240 LSB | 0.276 LSB | 0.260 LSB | met |
| switch_headroom | at most 50 mV | 24.2 mV to 41.6 mV over the corners | | | met |
| gate_skew | at most 50 ps | 20.9 ps | 31.0 ps | 15.8 ps | met |
| settle_repeat_8ma | at most 40 ns | 9.3 ns | 11.0 ns | 9.5 ns | met |
| settle_repeat_2ma | at most 40 ns | 15.1 ns | 15.6 ns | 17.7 ns | met |
| switch_drain_peak | at most 1.32 V | 1.21 V | 1.27 V | 1.18 V | met |
| zero_code_current | at most 3.9 uA | 1.21 uA | 0.92 uA | 1.57 uA | met |
| vsum_ref_low, vsum_ref_high | 0.33 V to 0.42 V | 0.3705 V | 0.3705 V | 0.3866 V | met |
| source_headroom | at least 50 mV | 163.7 mV | 185.7 mV | 123.0 mV | met |
| reference_regulation | at most 5 mV | 1.09 mV | 1.45 mV | 1.52 mV | met |
| range_overshoot | at most 2 % | 21.6 % | 21.1 % | 23.3 % | open |
| range_recovery | at most 10 us | 3.42 us | 3.83 us | 3.83 us | met |
| mismatch_dnl_8ma, mismatch_dnl_2ma | at most 0.5 LSB | 0.088 LSB, 0.145 LSB | | | met |
| mismatch_inl_8ma, mismatch_inl_2ma | at most 1 LSB | 0.145 LSB, 0.240 LSB | | | met |
| mismatch_full_scale_8ma, mismatch_full_scale_2ma | at most 3 % | 0.88 %, 1.16 % | | | met |

The mismatch rows are the worst of 20 samples (seeds 1 to 20) at the typical corner. Each sample holds the 20 states of the array (segments 0 to n - 1 on the dump side) for 500 ns each in one transient from the operating point, one testbench a range, and the DNL and INL are built by summing the segment currents of each code.

The unit array alone is signed off by `signoff run signoff/unit_array.toml` (SIGNOFF PASS in the `.ci/run` of 14:10 UTC on 2026-12-27): DRC and LVS clean, the array's copy error against 255 copies of its reference leg, the kit-rule measurement of tools/kit_rules.py (LU.b and the wide-line spacing, no violations) and the ground difference along the fullest row of sources at 8 mA, against 0.2 mV.

The code error of a run is the largest distance, in LSB, of any settled code's current from the straight line through the currents of code 0 and code 255 of the same run. A code's current is its mean over the last 1 ns (long pattern) or 2 ns (short pattern) before the next code switches. The load of every whole-circuit testbench is a laser model: a smooth forward law with an exponential tail below a 1.4 V knee and 5 ohm above it, 1 pF and a 1 Mohm leakage across it, from a bench supply set for 1.5 V at the pin at nominal full scale, and 2 pF from the pin to ground. The current is read at the DAC's pin, without the capacitances. The start-up testbench powers the DAC up from zero with 1 us supply ramps, together and each supply first, and `rst_n` held low until both supplies are up. The other whole-circuit testbenches start from the operating point with both supplies present and reset asserted, from start values of every node (benches/nodeset_dac.inc, written by `make nodesets` from full_scale at the three corners).

The last whole check, the `.ci/run` of 14:10 UTC on 2026-12-27 on the cells before the vbn amplifier's compensation (failure note 73), took, in seconds from each deck's start to its last write, with eight single-threaded runs on eight cores (typical, slow, fast): settling 1,744, 1,840, 2,104; function_short 687, 701, 795; startup 766, 786, 747; range_change 513, 512, 528; full_scale 155, 162, 168; reset_hold 101, 104, 104; stability 47, 46, 150; code_sweep 38, 42, 42; compliance 74 (slow only); power 141 (typical only); the 20 samples of each mismatch testbench 695 (8 mA) and 609 (2 mA) in all. The whole `.ci/run` took 15,295 CPU-seconds and 46 minutes on eight cores, against an aim of 9,000 CPU-seconds and a ceiling of 12,000. The settling testbench, which runs 114 clock periods and 35 full-scale steps a range, is the largest part, and signoff allows it 60 minutes a run. Since then every start-up run holds its time step to 2 ns, where one of the three did, and the stability testbench makes two more AC runs. The transients of the whole circuit and the code sweep use the KLU solver, which gives the same figures in less time; the mismatch samples took more than twice as long with it. Each range of the long pattern takes about 30 minutes, which is why the long pattern runs outside CI.

## 4. Use

The project needs ngspice, Yosys, GNU make, Python 3 with numpy, scipy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off tool that judges every row of the specification. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

This command builds the decoder netlist and the layout and runs every testbench at the typical corner side by side, printing its figures:

    make typical

The long pattern runs on its own, from benches/long.toml:

    make typical-long

This command runs the tests and then `signoff run` on each configuration in signoff/, as CI does:

    make check

## 5. Open items

Every row that is not met and every part that is not built yet is listed with its reason in signoff/pending, which `signoff run` prints. The review findings and their coverage are in doc/design_review.rst, and the design failures met so far in doc/failures.md.
