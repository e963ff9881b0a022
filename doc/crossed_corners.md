# Crossed corners

<!-- written by scripts/crossed_record.tcl from make crossed; do not edit -->

These corners cross the specification's supply, temperature and process ranges beyond the four locked corners. They are run outside CI on each block's shortest benches. signoff labels every figure below as schematic. A missed plan budget gates nothing.

104 of 156 runs simulate fl_ladder (extracted by Magic) from its layout, capacitance only, and every other block from its schematic.

Run: `signoff sim benches/crossed.toml startup loop openloop ron skew bw feedthrough ipd func wake glitch psrr --corner ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_high,ff_cold_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low --samples 0 -j 7 --out build/crossed/run`, finished 2026-12-20 22:28 UTC at commit bd51136, with uncommitted changes to signoff/pending, exit status 1.

| corner | MOS | VDD (V) | temperature (C) | resistors | capacitors |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 | -40 | wcs | wcs |
| ss_hot_high | ss | 1.32 | 85 | wcs | wcs |
| ff_hot_low | ff | 1.08 | 85 | bcs | bcs |
| ff_cold_high | ff | 1.32 | -40 | bcs | bcs |
| ff_cold_low | ff | 1.08 | -40 | bcs | bcs |
| ss_hot_bcs | ss | 1.08 | 85 | bcs | bcs |
| ss_cold_bcs | ss | 1.08 | -40 | bcs | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs | wcs |
| ff_cold_wcs | ff | 1.32 | -40 | wcs | wcs |
| sf_cold_low | sf | 1.08 | -40 | typical | typical |
| sf_hot_low | sf | 1.08 | 85 | typical | typical |
| fs_cold_low | fs | 1.08 | -40 | typical | typical |
| fs_hot_low | fs | 1.08 | 85 | typical | typical |

## Results

238 of 260 values met their limits, 22 missed and 0 gave no value.

Rows over mismatch samples are left out: bias_startup_mismatch.

| row | limit | unit | ss_cold_high | ss_hot_high | ff_hot_low | ff_cold_high | ff_cold_low | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs | ff_cold_wcs | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| feedthrough_code0 | <= -54 | dBc | -66.55 | -66.73 | -65.08 | -64.9 | -64.9 | -65.09 | -64.91 | -66.71 | -66.54 | -65.78 | -65.96 | -65.78 | -65.95 |
| bandwidth | >= 4 | MHz | 6.596 | 6.234 | 9.36 | 9.994 | 9.855 | 9.205 | 9.807 | 6.257 | 6.579 | 7.925 | 7.474 | 7.895 | 7.458 |
| wake_time | <= 2 | us | 1.809 | 1.812 | 1.771 | 1.768 | 1.769 | 1.774 | 1.772 | 1.807 | 1.806 | 1.786 | 1.788 | 1.789 | 1.793 |
| pd_current | <= 1 | uA | 0.002538 | 0.009469 | 0.09227 | 0.03587 | 0.009562 | 0.004736 | 0.000768 | 0.1607 | 0.03572 | 0.001986 | 0.03104 | 0.004302 | 0.02183 |
| function | <= 0.75 | LSB | 0.09384 | 0.04357 | 0.06599 | 0.1052 | 0.08678 | 0.1353 | 0.132 | 0.05937 | 0.1115 | 0.09026 | 0.08455 | 0.08626 | 0.07751 |
| stability_pm | >= 45 | degrees | 90.53 | 86.7 | 74.58 | 78.59 | 79.35 | 82.77 | 85.9 | 80.23 | 85.53 | 87.71 | 84.21 | 84.43 | 79.95 |
| stability_gm | >= 10 | dB | 23.1 | 27.46 | 27.96 | 26.84 | 25.54 | 25.69 | 20.02 | 28.9 | 26.12 | 20.61 | 25.95 | 24.54 | 27.33 |
| bias_startup | >= 0.9 | ratio | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| switch_ron (project row) | <= 150 | ohm | 51.69 | 80.65 | 103.9 | 44.48 | 70.77 | 136.9 | 101.2 | 70.64 | 44.52 | 91.32 | 126.6 | 76.35 | 109.6 |
| switch_leg_shift (project row) | >= -100, <= 100 | ohm | -28.56 | -1.282 | 36.85 | -21.17 | 5.115 | 69.85 | 35.51 | -11.29 | -35.73 | 18.37 | 52.13 | 3.397 | 35.1 |
| opamp_a0_low (plan budget) | >= 60 | dB | 69.6 | 61.44 | 60.64 | 69.63 | 69.7 | 60.64 | 67.97 | 60.64 | 70.43 | 64.59 | **58.49** missed | 71.02 | 62.29 |
| opamp_a0_high (project row) | >= 60 | dB | 73.11 | 66.14 | 61.96 | 72.59 | 73.99 | 69.31 | 77.18 | 60.37 | 72.95 | 74.36 | 66.81 | 75.53 | 65.12 |
| opamp_saturation (project row) | >= 50 | mV | **30.4** missed | **-38.99** missed | **-99.34** missed | **27.3** missed | **24.54** missed | **-37.38** missed | **-2.546** missed | **-100.9** missed | **24.2** missed | **-32.91** missed | **-57.12** missed | **36.1** missed | **-89.3** missed |
| opamp_ugb (project row) | >= 24 | MHz | 79.34 | 51.78 | 51.91 | 78.81 | 76.79 | 70.35 | 105.6 | 40.6 | 61.26 | 87.07 | 57.61 | 70.19 | 47 |
| glitch_impulse (project row) | <= 2 | nV s | 0.5509 | 0.5264 | 0.464 | 0.7656 | 0.3803 | 0.2496 | 0.2882 | 0.7652 | 0.9312 | 0.8402 | 0.9198 | 0.5364 | 0.745 |
| glitch_peak (project row) | <= 30 | mV | 14.67 | 11.44 | 14.54 | 25.68 | 14.65 | 15.03 | 17.2 | 17.69 | 21.78 | 24.52 | 24.4 | 24.47 | 19.78 |
| supply_rejection (project row) | <= -40 | dB | -57.13 | -59.01 | -51.86 | -57.67 | -55.38 | -53.93 | -54.08 | -56.21 | -57.1 | -54.22 | -54.4 | -54.76 | -51.61 |
| rail_tunnelling (project row) | <= 0.2 | uA | 0.0001323 | 0.0005714 | 0.006505 | 0.001953 | 0.00111 | 0.000294 | 8.047e-05 | 0.01385 | 0.001949 | 0.0005673 | 0.002902 | 0.0001531 | 0.0006132 |
| wake_hold (project row) | <= 2 | mV | 0.5331 | 0.5072 | 0.4103 | 0.5113 | 0.7564 | 1.183 | 1.625 | 0.4318 | 0.4899 | 1.221 | 0.7716 | 0.909 | 0.5746 |
| offset_span (project row) | <= 0.5 | mV | 0.4917 | **1.059** missed | **2.947** missed | 0.2506 | 0.3694 | **1.112** missed | **0.5653** missed | **2.719** missed | 0.1737 | **0.5716** missed | **1.313** missed | 0.3809 | **2.119** missed |

## Failures

| row | corner | value | limit | kind |
|---|---|---|---|---|
| opamp_a0_low | sf_hot_low | 58.49 | >= 60 | plan budget |
| opamp_saturation | ss_cold_high | 30.4 | >= 50 | project row |
| opamp_saturation | ss_hot_high | -38.99 | >= 50 | project row |
| opamp_saturation | ff_hot_low | -99.34 | >= 50 | project row |
| opamp_saturation | ff_cold_high | 27.3 | >= 50 | project row |
| opamp_saturation | ff_cold_low | 24.54 | >= 50 | project row |
| opamp_saturation | ss_hot_bcs | -37.38 | >= 50 | project row |
| opamp_saturation | ss_cold_bcs | -2.546 | >= 50 | project row |
| opamp_saturation | ff_hot_wcs | -100.9 | >= 50 | project row |
| opamp_saturation | ff_cold_wcs | 24.2 | >= 50 | project row |
| opamp_saturation | sf_cold_low | -32.91 | >= 50 | project row |
| opamp_saturation | sf_hot_low | -57.12 | >= 50 | project row |
| opamp_saturation | fs_cold_low | 36.1 | >= 50 | project row |
| opamp_saturation | fs_hot_low | -89.3 | >= 50 | project row |
| offset_span | ss_hot_high | 1.059 | <= 0.5 | project row |
| offset_span | ff_hot_low | 2.947 | <= 0.5 | project row |
| offset_span | ss_hot_bcs | 1.112 | <= 0.5 | project row |
| offset_span | ss_cold_bcs | 0.5653 | <= 0.5 | project row |
| offset_span | ff_hot_wcs | 2.719 | <= 0.5 | project row |
| offset_span | sf_cold_low | 0.5716 | <= 0.5 | project row |
| offset_span | sf_hot_low | 1.313 | <= 0.5 | project row |
| offset_span | fs_hot_low | 2.119 | <= 0.5 | project row |

The run's log reports:

```
row opamp_a0_low, missed on the schematic: 58.49387 dB (at least 60) at sf_hot_low; 13 values from 58.494 to 71.018, 1 outside
row opamp_saturation, missed on the schematic: -100.9497 mV (at least 50) at ff_hot_wcs; 13 values from -100.95 to 36.103, 13 outside
row offset_span, missed on the schematic: 2.9473 mV (at most 0.5) at ff_hot_low; 13 values from 0.1737 to 2.9473, 8 outside
```
