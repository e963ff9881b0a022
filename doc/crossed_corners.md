# Crossed corners

<!-- written by scripts/crossed_record.tcl from make crossed; do not edit -->

These corners cross the specification's supply, temperature and process ranges beyond the four locked corners. They are run outside CI on each block's shortest benches. signoff labels every figure below as schematic. A missed plan budget gates nothing.

78 of 117 runs simulate fl_ladder (extracted by Magic) from its layout, capacitance only, and every other block from its schematic.

Run: `signoff sim benches/crossed.toml startup loop openloop ron bw feedthrough ipd func wake --corner ss_cold_high,ss_hot_high,ff_hot_low,ff_cold_high,ff_cold_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs,ff_cold_wcs,sf_cold_low,sf_hot_low,fs_cold_low,fs_hot_low --samples 0 -j 8 --out build/crossed/run`, finished 2026-12-20 05:50 UTC at commit 3556b41, exit status 0.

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

166 of 169 values met their limits, 3 missed and 0 gave no value.

Rows over mismatch samples are left out: bias_startup_mismatch.

| row | limit | unit | ss_cold_high | ss_hot_high | ff_hot_low | ff_cold_high | ff_cold_low | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs | ff_cold_wcs | sf_cold_low | sf_hot_low | fs_cold_low | fs_hot_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| feedthrough_code0 | <= -54 | dBc | -66.75 | -66.94 | -65.2 | -65.02 | -65.02 | -65.2 | -65.01 | -66.95 | -66.75 | -65.93 | -66.11 | -65.93 | -66.11 |
| bandwidth | >= 4 | MHz | 11.32 | 10.35 | 14.83 | 16.29 | 16.03 | 14.93 | 16.38 | 10.25 | 11.09 | 13.41 | 12.31 | 13.12 | 12.07 |
| wake_time | <= 2 | us | 1.809 | 1.822 | 1.821 | 1.808 | 1.805 | 1.809 | 1.777 | 1.827 | 1.815 | 1.792 | 1.803 | 1.796 | 1.807 |
| pd_current | <= 1 | uA | 0.001661 | 0.007711 | 0.07239 | 0.023 | 0.005662 | 0.004452 | 0.0004279 | 0.1207 | 0.023 | 0.001009 | 0.02503 | 0.002735 | 0.0167 |
| function | <= 0.75 | LSB | 0.1019 | 0.05035 | 0.03978 | 0.1058 | 0.07479 | 0.1028 | 0.103 | 0.04056 | 0.1102 | 0.06556 | 0.05715 | 0.07571 | 0.05331 |
| stability_pm | >= 45 | degrees | 76.59 | 72.59 | 61.04 | 66.98 | 66.31 | 65.39 | 68.96 | 69.46 | 73.63 | 71.87 | 68.34 | 70.4 | 66.49 |
| stability_gm | >= 10 | dB | 26.52 | 31.29 | 32.37 | 28.97 | 29.63 | 32.51 | 28.57 | 31.57 | 27.95 | 28.3 | 31.94 | 28.91 | 32.7 |
| bias_startup | >= 0.9 | ratio | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| switch_ron (plan budget) | <= 150 | ohm | 51.66 | 80.57 | 102.8 | 44.31 | 70.62 | 136.8 | 101.1 | 69.55 | 44.31 | 91.27 | 126 | 76.26 | 109.3 |
| switch_leg_shift (plan budget) | >= -100, <= 100 | ohm | -28.58 | -1.364 | 35.75 | -21.35 | 4.967 | 69.78 | 35.49 | -12.38 | -35.94 | 18.31 | 51.56 | 3.312 | 34.79 |
| opamp_a0_low (plan budget) | >= 60 | dB | 69.24 | 61.22 | 60.3 | 69.25 | 69.21 | 60.43 | 67.48 | 60.36 | 70.06 | 64.1 | **58.25** missed | 70.51 | 61.93 |
| opamp_a0_high (plan budget) | >= 60 | dB | 72.08 | 65.26 | **59.73** missed | 71.82 | 71.77 | 65.14 | 71.3 | **59.14** missed | 72.23 | 69.93 | 64.05 | 72.4 | 62.68 |
| opamp_ugb (plan budget) | >= 24 | MHz | 63.15 | 42.85 | 45.11 | 69.53 | 64.26 | 52.3 | 73.56 | 36.5 | 53.32 | 63.13 | 44.69 | 56.76 | 39.84 |

## Failures

| row | corner | value | limit | kind |
|---|---|---|---|---|
| opamp_a0_low | sf_hot_low | 58.25 | >= 60 | plan budget |
| opamp_a0_high | ff_hot_low | 59.73 | >= 60 | plan budget |
| opamp_a0_high | ff_hot_wcs | 59.14 | >= 60 | plan budget |

The run's log reports:

```
row opamp_a0_low, missed on the schematic: 58.25025 dB (at least 60) at sf_hot_low; 13 values from 58.25 to 70.514, 1 outside
row opamp_a0_high, missed on the schematic: 59.14008 dB (at least 60) at ff_hot_wcs; 13 values from 59.14 to 72.399, 2 outside
```
