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

All figures are from schematic runs (the unit cell and the drivers on their own, the code sweep and the stability bench on the static testbench of the analog blocks with the extracted array).

| Bench, figure | Limit | ff_low_hot | ss_high_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| unit_cell, switch_headroom | at most 50 mV | 37.2 mV | 28.8 mV | 41.6 mV | 24.2 mV |
| unit_cell, source VDSAT | | 0.257 V | 0.262 V | 0.161 V | 0.257 V |
| switch_driver, spread of the 19 crossings | (gate_skew 50 ps on the whole circuit) | 30.5 ps | 32.6 ps | 36.0 ps | 20.9 ps |
| switch_driver, crossing level | | 0.87 V to 1.00 V | 0.94 V to 1.16 V | 0.69 V to 0.94 V | 1.06 V to 1.21 V |
| switch_driver, reset with the clock high | | 0.63 ns to 0.67 ns | 0.63 ns to 0.68 ns | 0.94 ns to 1.00 ns | 0.47 ns to 0.50 ns |
| boost_ota, phase margin at one LSB | (boost_stability 45 deg) | 60.9 deg | 70.3 deg | 66.7 deg | 68.3 deg |
| boost_ota, cascode gate at 8 mA | | 1.559 V | 1.733 V | 1.657 V | 1.561 V |
| code_sweep, sum_regulation | at most 5 mV | 3.98 mV | 2.85 mV | no operating point | 6.47 mV (missed) |
| code_sweep, dmp_regulation | at most 5 mV | 5.13 mV (missed) | 4.90 mV | no operating point | 9.57 mV (missed) |
| code_sweep, zero_code_current | at most 3.9 uA | 1.52 uA | 1.32 uA | no operating point | 1.55 uA |
| code_sweep, vsum_ref | 0.33 V to 0.42 V | 0.386 V | 0.439 V (missed) | no operating point | 0.434 V (missed) |
| code_sweep, source_headroom | at least 50 mV | 112.9 mV | 161.0 mV | no operating point | 168.9 mV |
| code_sweep, reference_regulation | at most 5 mV | 10.7 mV (missed) | 2.80 mV | no operating point | 11.6 mV (missed) |
| stability, boost_stability | at least 45 deg | 55.2 deg | no figure (see below) | no figure (see below) | 68.4 deg |
| stability, bias_loop_stability | at least 45 deg | 58.9 deg | no figure (see below) | no figure (see below) | 55.5 deg |

## What the crossings found

- `vsum_ref` rises to 0.434 V and 0.439 V hot with the wcs resistors (ss_high_hot, ff_passives_wcs), above its 0.42 V limit. The fixed margin is a current across an rppd resistor, and rppd at wcs and 125 C gives the largest drop. The sources keep their headroom there (161 mV and 169 mV), so the cells work, but the row is missed. It is not mended and is listed in signoff/pending (crossing_vsum_ref_hot).
- The regulation offsets that miss at the fast corner (reference_regulation, sum_regulation, dmp_regulation) also miss at ff_low_hot and ff_passives_wcs: they follow the fast transistors hot, not the supply. They stay listed with those rows.
- The code sweep finds no operating point at ss_passives_bcs, as at the slow corner of CI.
- The stability bench at ss_high_hot had not finished after 30 minutes. Of the 16 loops it had written 9. Measured by hand with `python3 benches/measure.py stability` on those files, the first three give 51.5 deg (dump loop, code 0, 2 mA range), 113.6 deg and 91.3 deg, and the fourth (main loop at one LSB of the 2 mA range) reads a loop gain below unity at its lowest frequency, that is an operating point off regulation, as at the slow corner of CI.
- The stability bench at ss_passives_bcs had not finished after 30 minutes either. It had written 15 of its 16 loops; measured one by one in the same way, 7 give 75 deg to 162 deg and 8 (among them every loop at code 255 and at one LSB of the 2 mA range) read a loop gain below unity at their lowest frequency. The static testbench's operating points at -40 C with ss transistors are off regulation, as at the slow corner of CI, so the stability rows there have no figure. This is listed in signoff/pending (crossing_stability_ss) with the slow-corner rows.
- The unit cell, the drivers and the boost amplifier on its own bench keep their figures at every crossing.
