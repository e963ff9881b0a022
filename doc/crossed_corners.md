# Crossed corners

<!-- written by scripts/crossed_record.tcl from make crossed; do not edit -->

These corners cross the specification's supply, temperature and process ranges beyond the four locked corners. They are run outside CI on each block's shortest benches. signoff labels every figure below as schematic. A missed plan budget gates nothing.

104 of 156 runs simulate fl_ladder (extracted by Magic) from its layout, capacitance only, and every other block from its schematic.

Run: `signoff sim benches/crossed.toml startup loop openloop ron skew bw feedthrough ipd func wake glitch psrr --corner ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_high,ff_cold_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low --samples 0 -j 5 --out build/crossed/run`, finished 2026-12-20 16:42 UTC at commit 28fc2f0, with uncommitted changes to signoff/pending, exit status 1.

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

236 of 273 values met their limits, 37 missed and 0 gave no value.

Rows over mismatch samples are left out: bias_startup_mismatch.

| row | limit | unit | ss_cold_high | ss_hot_high | ff_hot_low | ff_cold_high | ff_cold_low | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs | ff_cold_wcs | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| feedthrough_code0 | <= -54 | dBc | -66.63 | -66.81 | -65.13 | -64.94 | -64.95 | -65.13 | -64.95 | -66.8 | -66.62 | -65.84 | -66.02 | -65.83 | -66.01 |
| bandwidth | >= 4 | MHz | 9.122 | 8.401 | 12.19 | 13.46 | 13.17 | 12.05 | 13.2 | 8.402 | 9.038 | 10.79 | 9.915 | 10.67 | 9.833 |
| wake_time | <= 2 | us | 1.772 | 1.815 | 1.794 | 1.784 | 1.783 | 1.789 | 1.775 | 1.824 | 1.807 | 1.76 | 1.799 | 1.796 | 1.81 |
| pd_current | <= 1 | uA | 0.002461 | 0.009112 | 0.08525 | 0.03434 | 0.008972 | 0.004548 | 0.0007258 | 0.1445 | 0.03409 | 0.001696 | 0.02847 | 0.004231 | 0.02129 |
| function | <= 0.75 | LSB | 0.08408 | 0.04101 | 0.08033 | 0.09797 | 0.09924 | 0.1582 | 0.1563 | 0.05245 | 0.1041 | 0.1098 | 0.1039 | 0.101 | 0.09293 |
| stability_pm | >= 45 | degrees | 85.41 | 81.75 | 68.94 | 73.66 | 74.28 | 77.19 | 80.2 | 75.29 | 81.07 | 82.39 | 78.99 | 79.6 | 74.61 |
| stability_gm | >= 10 | dB | 25.27 | 29.46 | 29.31 | 29.03 | 26.9 | 27 | 22.48 | 30.11 | 27.34 | 23 | 27.19 | 25.81 | 28.58 |
| bias_startup | >= 0.9 | ratio | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| switch_ron (project row) | <= 150 | ohm | 51.71 | 80.72 | 104.7 | 44.64 | 70.89 | 136.9 | 101.2 | 71.43 | 44.71 | 91.35 | 127 | 76.43 | 109.9 |
| switch_leg_shift (project row) | >= -100, <= 100 | ohm | -28.54 | -1.211 | 37.66 | -21.02 | 5.238 | 69.9 | 35.52 | -10.5 | -35.54 | 18.4 | 52.52 | 3.477 | 35.39 |
| driver_skew (plan budget) | <= 50 | ps | **265** missed | **314.6** missed | **272.8** missed | **214.3** missed | **237.9** missed | **324.6** missed | **275** missed | **231.9** missed | **213.5** missed | **317.8** missed | **362.2** missed | **192.6** missed | **229.1** missed |
| opamp_a0_low (plan budget) | >= 60 | dB | 69.6 | 61.44 | 60.64 | 69.63 | 69.7 | 60.64 | 67.97 | 60.64 | 70.43 | 64.59 | **58.49** missed | 71.02 | 62.29 |
| opamp_a0_high (project row) | >= 60 | dB | 73.11 | 66.14 | 61.96 | 72.59 | 73.99 | 69.31 | 77.18 | 60.37 | 72.95 | 74.36 | 66.81 | 75.53 | 65.12 |
| opamp_saturation (project row) | >= 50 | mV | **30.4** missed | **-38.99** missed | **-99.34** missed | **27.3** missed | **24.54** missed | **-37.38** missed | **-2.546** missed | **-100.9** missed | **24.2** missed | **-32.91** missed | **-57.12** missed | **36.1** missed | **-89.3** missed |
| opamp_ugb (project row) | >= 24 | MHz | 79.34 | 51.78 | 51.91 | 78.81 | 76.79 | 70.35 | 105.6 | 40.6 | 61.26 | 87.07 | 57.61 | 70.19 | 47 |
| glitch_impulse (project row) | <= 2 | nV s | 0.6575 | 0.8058 | 0.3633 | 0.8875 | 0.2523 | 0.2179 | 0.1028 | 0.9711 | 1.041 | 0.3415 | 0.3424 | 0.5209 | 0.7471 |
| glitch_peak (project row) | <= 30 | mV | 18.26 | 20.15 | 11.82 | **33.44** missed | 15.59 | 16.35 | 18.44 | 23.99 | 28.54 | 11.48 | 10.17 | 26.3 | 21.5 |
| supply_rejection (project row) | <= -40 | dB | -57.18 | -59.07 | -51.88 | -57.73 | -55.44 | -53.96 | -54.12 | -56.21 | -57.15 | -54.26 | -54.43 | -54.82 | -51.64 |
| rail_tunnelling (project row) | <= 0.2 | uA | 6.61e-05 | 0.0002853 | 0.003213 | 0.0009698 | 0.0005541 | 0.0001469 | 4.023e-05 | 0.006729 | 0.0009668 | 0.0002836 | 0.001447 | 7.65e-05 | 0.0003055 |
| wake_hold (project row) | <= 2 | mV | 0.5667 | 0.5448 | 0.4247 | 0.5675 | 0.6991 | 1.105 | 1.499 | 0.5043 | 0.5453 | 1.12 | 0.72 | 0.8381 | 0.5409 |
| offset_span (project row) | <= 0.5 | mV | **0.5002** missed | **1.07** missed | **2.966** missed | 0.2612 | 0.3836 | **1.139** missed | **0.5934** missed | **2.762** missed | 0.1873 | **0.5954** missed | **1.336** missed | 0.3976 | **2.137** missed |

## Failures

| row | corner | value | limit | kind |
|---|---|---|---|---|
| driver_skew | ss_cold_high | 265 | <= 50 | plan budget |
| driver_skew | ss_hot_high | 314.6 | <= 50 | plan budget |
| driver_skew | ff_hot_low | 272.8 | <= 50 | plan budget |
| driver_skew | ff_cold_high | 214.3 | <= 50 | plan budget |
| driver_skew | ff_cold_low | 237.9 | <= 50 | plan budget |
| driver_skew | ss_hot_bcs | 324.6 | <= 50 | plan budget |
| driver_skew | ss_cold_bcs | 275 | <= 50 | plan budget |
| driver_skew | ff_hot_wcs | 231.9 | <= 50 | plan budget |
| driver_skew | ff_cold_wcs | 213.5 | <= 50 | plan budget |
| driver_skew | sf_cold_low | 317.8 | <= 50 | plan budget |
| driver_skew | sf_hot_low | 362.2 | <= 50 | plan budget |
| driver_skew | fs_cold_low | 192.6 | <= 50 | plan budget |
| driver_skew | fs_hot_low | 229.1 | <= 50 | plan budget |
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
| glitch_peak | ff_cold_high | 33.44 | <= 30 | project row |
| offset_span | ss_cold_high | 0.5002 | <= 0.5 | project row |
| offset_span | ss_hot_high | 1.07 | <= 0.5 | project row |
| offset_span | ff_hot_low | 2.966 | <= 0.5 | project row |
| offset_span | ss_hot_bcs | 1.139 | <= 0.5 | project row |
| offset_span | ss_cold_bcs | 0.5934 | <= 0.5 | project row |
| offset_span | ff_hot_wcs | 2.762 | <= 0.5 | project row |
| offset_span | sf_cold_low | 0.5954 | <= 0.5 | project row |
| offset_span | sf_hot_low | 1.336 | <= 0.5 | project row |
| offset_span | fs_hot_low | 2.137 | <= 0.5 | project row |

The run's log reports:

```
row driver_skew, missed on the schematic: 362.208 ps (at most 50) at sf_hot_low; 13 values from 192.62 to 362.21, 13 outside
row opamp_a0_low, missed on the schematic: 58.49387 dB (at least 60) at sf_hot_low; 13 values from 58.494 to 71.018, 1 outside
row opamp_saturation, missed on the schematic: -100.9497 mV (at least 50) at ff_hot_wcs; 13 values from -100.95 to 36.103, 13 outside
row glitch_peak, missed on the schematic: 33.4399 mV (at most 30) at ff_cold_high; 13 values from 10.171 to 33.44, 1 outside
row offset_span, missed on the schematic: 2.966 mV (at most 0.5) at ff_hot_low; 13 values from 0.18735 to 2.966, 9 outside
```
