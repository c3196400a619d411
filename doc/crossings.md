# Range crossings

The corners of CI are the typical corner (tt, 1.20 V, 3.3 V, 27 C), the slow one (ss, 1.08 V, 3.0 V, -40 C, res and cap wcs) and the fast one (ff, 1.32 V, 3.6 V, 125 C, res and cap bcs). The crossings below mix their conditions. They were run once, outside CI, on the schematic blocks of this revision, each block with its shortest bench, by

    make crossings JOBS=1

which runs, for every bench and corner of benches/crossings.toml,

    signoff sim benches/crossings.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER

The stability bench at ss_passives_bcs and ff_passives_wcs was started by the same command in folders of its own (build/crossings_extra) so that it ran beside the others. The slow and cold case (ss, 1.08 V, 3.0 V, -40 C) is the slow corner of CI, whose figures are in the README.

| Corner | Transistors | vdd | vddo | Temperature | Passives |
|---|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 3.0 V | 125 C | bcs |
| ss_high_hot | ss | 1.32 V | 3.6 V | 125 C | wcs |
| ss_passives_bcs | ss | 1.08 V | 3.0 V | -40 C | bcs |
| ff_passives_wcs | ff | 1.32 V | 3.6 V | 125 C | wcs |

## Figures

All figures are from schematic runs, the unit cell and the drivers on their own, the amplifier on its own bench, and the code sweep and the stability bench on the static testbench of the analog blocks with the extracted array. The first three benches were run on an earlier revision of the cells, with the amplifier before failure note 65. The code sweep and the stability bench were run again by `signoff sim benches/crossings.toml BENCH --corner CORNER`, one bench and crossing a run, from 03:52 to 04:23 UTC on 2026-12-26 on the cells of the CI run of 02:07 UTC (before the amplifier of note 65 and the output cascode of notes 58 and 61).

| Bench, figure | Limit | ff_low_hot | ss_high_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| unit_cell, switch_headroom | at most 50 mV | 37.2 mV | 28.8 mV | 41.6 mV | 24.2 mV |
| unit_cell, source VDSAT | | 0.257 V | 0.262 V | 0.161 V | 0.257 V |
| switch_driver, spread of the 19 crossings | (gate_skew 50 ps on the whole circuit) | 30.5 ps | 32.6 ps | 36.0 ps | 20.9 ps |
| switch_driver, crossing level | | 0.87 V to 1.00 V | 0.94 V to 1.16 V | 0.69 V to 0.94 V | 1.06 V to 1.21 V |
| switch_driver, reset with the clock high | | 0.63 ns to 0.67 ns | 0.63 ns to 0.68 ns | 0.94 ns to 1.00 ns | 0.47 ns to 0.50 ns |
| boost_ota, phase margin at one LSB | (boost_stability 45 deg) | 60.9 deg | 70.3 deg | 66.7 deg | 68.3 deg |
| boost_ota, cascode gate at 8 mA | | 1.559 V | 1.733 V | 1.657 V | 1.561 V |
| code_sweep, sum_regulation | at most 5 mV | 3.98 mV | 2.85 mV | 1.40 mV | 6.47 mV (missed) |
| code_sweep, dmp_regulation | at most 5 mV | 5.13 mV (missed) | 4.90 mV | 3.11 mV | 9.57 mV (missed) |
| code_sweep, zero_code_current | at most 3.9 uA | 1.56 uA | 1.32 uA | 0.93 uA | 1.58 uA |
| code_sweep, vsum_ref | 0.33 V to 0.42 V | 0.386 V | 0.439 V (missed) | 0.326 V (missed) | 0.434 V (missed) |
| code_sweep, source_headroom | at least 50 mV | 112.9 mV | 161.0 mV | 148.7 mV | 168.9 mV |
| code_sweep, reference_regulation | at most 5 mV | 1.67 mV | 1.40 mV | 1.15 mV | 1.54 mV |
| stability, boost_stability | at least 45 deg | 47.5 deg | 55.7 deg | 54.6 deg | 56.7 deg |
| stability, bias_loop_stability | at least 45 deg | 79.7 deg | 79.4 deg | 81.0 deg | 77.5 deg |

The stability rows come from `signoff sim benches/crossings.toml stability --corner CORNER`, one crossing a run, from 18:02 to 18:10 UTC on 2026-12-27 on the cells of this revision, with the vbn loop measured by a voltage and a current injection at one point (failure note 73).

## What the crossings found

- `vsum_ref` spans 0.326 V (ss transistors at -40 C with bcs resistors) to 0.439 V (ss transistors at 125 C with wcs resistors), wider than its window of 0.33 V to 0.42 V. The margin is a fixed current across an rppd resistor, and the resistor corner alone moves it by about 45 mV. A smaller margin moved the whole span without narrowing it (failure note 67). This is not mended and is listed in signoff/pending (crossing_vsum_ref_hot).
- The regulation offsets that missed at the fast corner also missed at ff_low_hot and ff_passives_wcs on these cells. The amplifier of failure note 65 meets sum_regulation and dmp_regulation at the fast corner of CI (2.17 mV and 3.77 mV). It has not been run at the crossings.
- The stability bench gives figures at every crossing on the present cells, and both loops meet 45 degrees at each.
- The unit cell, the drivers and the boost amplifier on its own bench kept their figures at every crossing on the earlier revision.
