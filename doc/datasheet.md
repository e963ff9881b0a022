# fulcrum-ladder datasheet

fulcrum-ladder is an 8-bit multiplying DAC that you use as a transmit attenuator, linear in code, in the baseband of a sub-GHz radio ahead of its upconversion mixer. It is a hard macro on IHP SG13G2 and runs from one 1.2 V supply. An R-2R ladder of rppd resistors takes your baseband input, NMOS switches steer each leg into the virtual ground of an op-amp or into the common level, and the op-amp's matched feedback resistor turns the summed current back into a voltage. The output is inverted about VCM:

    VOUT = VCM - (VIN - VCM) x CODE / 256

A small sequencer powers the analog blocks down and wakes them up in a set number of clock periods. Once awake, the macro needs a rising edge of the clock only to load a new code.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the sequencer |
| VIN | in | 0.35 V +/- 0.2 V | baseband input, from a source of 200 ohm |
| VCM | in | 0.35 V | common level of input and output, from a source of 10 ohm or less |
| VOUT | out | 0.15 to 0.55 V | output, for a load of up to 2 pF parallel to 10 kohm returned to VCM |
| CODE[7:0] | in | logic | gain setting, CODE / 256 with DB = 0, loaded at the rising edge of CLK |
| DB | in | logic, static | 1 selects the dB-linear decoding of CODE, where CODE[5:0] is the attenuation in steps of 1/12 octave (0.5017 dB). Change it only while PD is high. |
| PD | in | logic, asynchronous | 1 powers the macro down and clamps VOUT to VCM |
| CLK | in | 10 MHz | counts the wake-up, and loads CODE once awake |
| WAKE[3:0] | in | 3 to 15 | clock periods from PD falling to release |

## Operating conditions

The macro is specified within these conditions, and every figure in this datasheet is simulated within them.

| condition | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| VIN | 0.15 | 0.35 | 0.55 | V |
| source resistance of VIN | | 200 | | ohm |
| VCM | | 0.35 | | V |
| source resistance of VCM | | | 10 | ohm |
| load capacitance, VOUT to VCM | | | 2 | pF |
| load resistance, VOUT to VCM | 10 | | | kohm |
| VDD settled before PD falls | 40 | | | us |
| CLK during the wake count | | 10 | | MHz |
| WAKE | 3 | | 15 | clock periods |

Every testbench drives VIN from 200 ohm, drives VCM from an ideal 0.35 V source through 10 ohm, loads VOUT with 2 pF in parallel with 10 kohm returned to VCM, and takes VDD from an ideal source at the corner's supply.

VIN sees the ladder's input resistance of 20 kohm at every code, so the source resistance of VIN scales the gain by 20 kohm / (20 kohm + Rsource). With 200 ohm the full-scale gain is 255/256 x 20/20.2 (-0.12 dB). VCM carries up to 10 uA of current from the legs that are steered off and up to 20 uA of load current returned from VOUT, and its source resistance appears in series with both. Within the VIN range, VOUT stays from 0.15 to 0.55 V at every code.

### Logic pins

CODE[7:0], DB, PD, CLK and WAKE[3:0] are inputs of the sequencer's standard cells. Drive them between VSS and VDD. In the testbenches each is driven through 1 kohm with 0.5 ns edges and sampled at VDD/2 by an ideal bridge, so the thresholds of the cells themselves are not simulated.

- CODE is loaded at each rising edge of CLK and reaches the switch drivers one edge later, every bit at once. Launch it from a rising edge of CLK, as your own 10 MHz logic would. The sequencer is timed for CODE arriving up to 20 ns after that edge.
- DB is static. Change it only while PD is high.
- PD is asynchronous and may change at any phase of CLK.
- CLK must run at 10 MHz from PD falling until release. Once awake, each rising edge loads CODE, and CLK may stop between code changes.
- WAKE must stay steady from PD falling until release.

### Corners

Every table in this datasheet names its columns after these four sign-off corners. Each sets the MOS process, the supply, the temperature and the kit's corner of the rppd resistors and MIM capacitors (wcs and bcs are the kit's worst-case and best-case models).

<!-- datasheet corners: written by scripts/datasheet.tcl; do not edit -->
From the corners of signoff/fulcrum_ladder.limits.toml.

| corner | MOS | VDD (V) | temperature (C) | resistors | capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | typical |
| ss_cold | ss | 1.08 | -40 | wcs | wcs |
| ss_hot | ss | 1.08 | 85 | wcs | wcs |
| ff_hot | ff | 1.32 | 85 | bcs | bcs |
<!-- end of corners -->

`make crossed` runs each block's shortest testbenches at 13 further corners that cross the supply, temperature and process ranges. That run is made outside CI, its figures (misses included) are recorded in doc/crossed_corners.md, and none of them appears in the tables here.

## Normal operation

While PD is high, the bias and the op-amp are off and VOUT is clamped to VCM. The sequencer holds every D low and every DN high, so the drivers stay powered from the filtered driver supply and keep SB high: every leg is steered to VCM, and VIN still sees the ladder's 20 kohm to VCM. The macro then draws the leakage of its devices and the gate current of the switches that are on and of the driver supply's capacitor (see Supply current).

To wake the macro, set WAKE, run CLK at 10 MHz and take PD low. A two-flop synchroniser passes the fall of PD to a counter that counts WAKE clock periods, and the sequencer then releases the clamp and applies CODE. During the count the bias starts, while the clamp input of the op-amp holds its first stage and both output devices off, so VOUT stays at VCM. The op-amp starts at release. Release comes WAKE + 1 to WAKE + 2 clock periods after PD falls, depending on the phase of PD against CLK. If PD rises during the count, the macro powers down again and the next fall starts a new count.

Once awake, each rising edge of CLK loads CODE, and D and DN follow that edge together. A change of CODE therefore takes effect at the next rising edge, up to one clock period after you apply it. Between code changes you can stop CLK, and you should, because clock activity on VDD reaches VOUT (see Supply rejection). To change the gain with CLK stopped, apply the new CODE and then give one rising edge.

### WAKE range

WAKE must lie from 3 to 15.

- At 3, release comes 0.4 to 0.5 us after PD falls, and the bias has settled by then. The wake_low testbench wakes the whole macro at WAKE = 3 at every corner and checks the time to 1 LSB and the clamp's hold (wake_time_low and wake_hold_low in the results table), and the func testbench checks the major-carry codes after a wake-up at WAKE = 3.
- At 15, release comes at most 1.7 us after PD falls. The op-amp is held until release, so it must start and settle VOUT within 1 LSB of its final value in the 0.3 us that remain of the specification's 2 us. The wake testbench runs at WAKE = 15 at every corner (wake_time and wake_hold in the results table).

### Timing of PD and CLK

The synchroniser absorbs the phase of PD against CLK as the one period of spread in the release time. Before PD falls and after release, CLK may stop in either state. Once awake, a code change waits for the next rising edge.

### Power-up

Keep PD high for at least 40 us after VDD has settled. The switch drivers run from VDRV, a copy of VDD filtered by an RC low-pass inside the macro, and VDRV needs that time to come within a few millivolts of its final level. The ramp testbench ramps VDD from 0 V over 10 us, takes PD low 40 us after the ramp and checks the wake-up time against the same 2 us at every corner (ramp_wake_time in the results table).

## Results

The table gives every row of the specification and of the project's own checks at each corner where it is run, under the conditions of the testbenches given in Operating conditions. The ladder core is drawn and every testbench that contains it simulates its extracted netlist (capacitance only). The other blocks are simulated on their schematics, so each row says which netlist it ran on.

<!-- datasheet results: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fl_ladder.toml` and `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC.

Rows of the specification:

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| linearity_yield | >= 0.95 | share of samples |  | 1 | 1 |  | extracted ladder, other blocks schematic | met |
| feedthrough_code0 | <= -54 | dBc | -65.86 | -66.55 | -66.72 | -65.09 | extracted ladder, other blocks schematic | met |
| bandwidth | >= 4 | MHz | 7.745 | 6.494 | 6.114 | 9.502 | extracted ladder, other blocks schematic | met |
| thd_1mhz | <= -46 | dBc | -66.28 | -59.77 | -58.71 | -65.69 | extracted ladder, other blocks schematic | met |
| wake_time | <= 2 | us | 1.789 | 1.811 | 1.814 | 1.769 | extracted ladder, other blocks schematic | met |
| pd_current | <= 1 | uA |  |  |  | 0.1627 | extracted ladder, other blocks schematic | met |
| active_current | <= 0.4 | mA | 0.2628 |  |  |  | extracted ladder, other blocks schematic | met |
| im3_two_tone | <= -60 | dBc | -109.4 | -109.4 | -112.3 | -95.42 | model, from block runs on the extracted ladder and schematic blocks | met (stretch) |
| output_noise | <= 100 | uVrms | 58.55 | 51.99 | 67.07 | 63.23 | extracted ladder, other blocks schematic | met (stretch) |
| function_tt | <= 0.75 | LSB | 0.1138 |  |  |  | extracted ladder, other blocks schematic | met |
| function | <= 0.75 | LSB | 0.06047 | 0.1049 | 0.1028 | 0.04569 | extracted ladder, other blocks schematic | met |
| stability_pm | >= 45 | degrees | 83.2 | 93.03 | 89.53 | 73.5 | extracted ladder, other blocks schematic | met |
| stability_gm | >= 10 | dB | 27.14 | 20.28 | 25.15 | 29.39 | extracted ladder, other blocks schematic | met |
| bias_startup | >= 0.9 | ratio | 1 | 1 | 1 | 1 | schematic | met |
| model_agreement | <= 0.5 | LSB | 0.04963 | 0.00406 | 0.008425 |  | model against transistors, extracted ladder, other blocks schematic | met |
| seq_bench | <= 0 | count | 0 |  |  |  | RTL in Icarus | met |
| seq_reset | <= 0 | count | 0 |  |  |  | RTL in Icarus | met |
| seq_setup_slack | >= 0 | ns | 18.42 |  |  |  | routed layout of the stock OpenROAD flow | met |
| seq_hold_slack | >= 0 | ns | 0.1426 |  |  |  | routed layout of the stock OpenROAD flow | met |
| seq_route_violations | <= 0 | count | 0 |  |  |  | routed layout of the stock OpenROAD flow | met |

Rows of the project's own (the drawn core's configuration, the start-up mismatch run, the design plan's budgets and the rows of the design review):

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| bias_startup_mismatch | >= 0.9 | ratio |  | 1 |  |  | schematic | met |
| switch_ron | <= 150 | ohm | 74.04 | 101.2 | 136.9 | 70.46 | schematic | met |
| switch_leg_shift | >= -100, <= 100 | ohm | 0.3836 | 20.92 | 54.96 | 3.422 | schematic | met |
| rail_attenuation | <= -34 | dB | -35.59 | -35.02 | -35.38 | -35.55 | schematic | met |
| opamp_a0_low | >= 60 | dB | 65.66 | 69.08 | 61.73 | 59.9 | schematic | missed (stretch) |
| opamp_a0_high | >= 60 | dB | 69.67 | 77.28 | 69.16 | 61.26 | schematic | met |
| opamp_saturation | >= 50 | mV | -11.25 | 1.632 | -42.8 | -96.92 | schematic | missed, pending |
| opamp_ugb | >= 24 | MHz |  |  | 54.71 |  | schematic | met |
| glitch_impulse | <= 2 | nV s | 0.5547 | 0.3538 | 0.3056 | 0.6337 | extracted ladder, other blocks schematic | met |
| glitch_peak | <= 30 | mV | 14.46 | 14.61 | 12.94 | 24.56 | extracted ladder, other blocks schematic | met |
| supply_rejection | <= -40 | dB | -56.61 | -54.1 | -53.71 | -59.04 | extracted ladder, other blocks schematic | met |
| rail_tunnelling | <= 0.2 | uA |  |  |  | 0.01395 | extracted ladder, other blocks schematic | met |
| wake_hold | <= 2 | mV | 0.626 | 1.479 | 1.084 | 0.448 | extracted ladder, other blocks schematic | met |
| wake_time_low | <= 2 | us | 0.5857 | 0.6068 | 0.6098 | 0.5657 | extracted ladder, other blocks schematic | met |
| wake_hold_low | <= 2 | mV | 0.626 | 1.479 | 1.084 | 0.4465 | extracted ladder, other blocks schematic | met |
| ramp_wake_time | <= 2 | us | 1.786 | 1.807 | 1.81 | 1.766 | extracted ladder, other blocks schematic | met |
| ramp_wake_hold | <= 2 | mV | 0.6072 | 1.295 | 1.086 | 0.4474 | extracted ladder, other blocks schematic | met |
| offset_span | <= 0.5 | mV | 0.5989 | 0.5129 | 1.069 | 2.64 | extracted ladder, other blocks schematic | missed, pending |
| db_gain_error | <= 0.05 | dB | 0.03727 | 0.0342 | 0.02898 | 0.03751 | extracted ladder, other blocks schematic | met |
| db_rising_steps | <= 0 | count | 0 | 0 | 0 | 0 | extracted ladder, other blocks schematic | met |
| dn_skew_cover | >= 0 | ps | 0.5 |  |  |  | routed layout of the stock OpenROAD flow | met |
| code_ramp_error | <= 0.5 | LSB |  | 0.3146 |  | 0.1399 | extracted ladder, other blocks schematic | met |
| ladder_inl | <= 0.75 | LSB |  | 0.07673 | 0.09839 |  | extracted ladder, other blocks schematic | met |
| ladder_dnl | <= 0.5 | LSB |  | 0.1349 | 0.1788 |  | extracted ladder, other blocks schematic | met |
| ladder_leg_weight | <= 0.05 | percent | 0.005924 |  |  |  | extracted ladder, other blocks schematic | met |

Worst of the 40 mismatch samples at each corner of linearity_yield (extracted ladder, other blocks schematic):

| corner | largest \|INL\| (LSB) | largest \|DNL\| (LSB) |
|---|---|---|
| ss_cold | 0.186 | 0.201 |
| ss_hot | 0.199 | 0.253 |
<!-- end of results -->

## Supply current

The testbenches feed fl_opamp, fl_bias and the switch drivers from three separate sources, so each block's share is measured on its own. The drivers, the switch gates that are on and fl_rail's capacitor all draw through fl_rail's resistor, on the driver source. The iact testbench averages the active current from 8 to 10 us at full-scale code with VIN at VCM - 0.2 V, then steps VIN to VCM + 0.2 V to check the full-scale gain on the swing. The ipd testbench runs the macro for 5 us, raises PD, and averages the power-down current from 20 to 25 us after PD rises, taken from a transient. The sequencer is not in either testbench, so its current is not included. The specification's limits apply to the totals, the active current at tt and the power-down current at ff_hot (active_current and pd_current in the results table).

<!-- datasheet current: written by scripts/datasheet.tcl; do not edit -->
Active, full-scale code, DC input. Run: `signoff sim signoff/fulcrum_ladder.toml iact --corner tt,ss_cold,ss_hot,ff_hot -j 8 --out build/datasheet/iact`, finished 2026-12-20 23:14 UTC (tt, ss_cold, ss_hot, ff_hot). Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| total | uA | 262.8 | 240.3 | 260.9 | 294.1 |
| fl_opamp | uA | 252.1 | 230.6 | 250.5 | 281.9 |
| fl_bias | uA | 10.7 | 9.8 | 10.3 | 12.1 |
| fl_drivers, fl_switches and fl_rail (VDRV) | uA | 0.0057 | 0.0004 | 0.0014 | 0.0926 |

Power-down, averaged from 20 to 25 us after PD rises. Run: `signoff sim signoff/fulcrum_ladder.toml ipd --corner tt,ss_cold,ss_hot -j 8 --out build/datasheet/ipd`, finished 2026-12-20 23:14 UTC (tt, ss_cold, ss_hot), and `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC (ff_hot). Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| total | nA | 9.01 | 0.77 | 4.74 | 162.68 |
| fl_opamp | nA | 1.29 | 0.25 | 2.94 | 44.80 |
| fl_bias | nA | 0.11 | 0.01 | 0.17 | 6.97 |
| fl_drivers, fl_switches and fl_rail (VDRV) | nA | 7.61 | 0.52 | 1.63 | 110.91 |
| of which fl_rail's capacitor | nA | 0.86 | 0.08 | 0.29 | 13.95 |
<!-- end of current -->

## Relative accuracy

The relative accuracy of a sample is 8 - log2(INL), in bits, where INL is its largest endpoint INL in LSB over the 256 codes, taken on the swing between VIN = VCM + 0.2 V and VCM - 0.2 V. A sample with 0.25 LSB of INL has 10 relative bits. Each row names the run it comes from. `make datasheet` takes the ss corners from the mismatch samples of the sign-off run and runs 40 samples of its own at tt and ff_hot.

<!-- datasheet bits: written by scripts/datasheet.tcl; do not edit -->
| corner | worst (bits) | median (bits) | samples | run | netlist |
|---|---|---|---|---|---|
| tt | 10.37 | 10.90 | 40 | `signoff sim signoff/fulcrum_ladder.toml mc --corner tt,ff_hot --samples 40 -j 8 --out build/datasheet/mc`, finished 2026-12-20 23:14 UTC | extracted ladder, other blocks schematic |
| ss_cold | 10.42 | 10.88 | 40 | `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC | extracted ladder, other blocks schematic |
| ss_hot | 10.33 | 10.80 | 40 | `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC | extracted ladder, other blocks schematic |
| ff_hot | 10.47 | 10.91 | 40 | `signoff sim signoff/fulcrum_ladder.toml mc --corner tt,ff_hot --samples 40 -j 8 --out build/datasheet/mc`, finished 2026-12-20 23:14 UTC | extracted ladder, other blocks schematic |
<!-- end of bits -->

## Supply rejection

The psrr testbench applies a small signal to VDD (to the supplies of all blocks together) with the code static, PD low, the clamp off and VIN at VCM through 200 ohm. The table gives the gain from VDD to VOUT. Ripple on the switch gates reaches VOUT through the gate capacitance of every switch that is on, which couples it into the op-amp's virtual ground, where the feedback resistor turns that current into output. The switch drivers therefore run from VDRV, a copy of VDD filtered by an RC low-pass with its corner at 17 to 18 kHz, so the gates see VDD ripple at 1 MHz about 35 dB down.

After VDD ramps up, VDRV follows with a time constant of 8 to 10 us. When PD falls 40 us after a 10 us ramp, VDRV lies 2.3 to 15 mV below VDD in the ramp testbench, up to 14 mV of it (at ff_hot) the steady drop under the leakage of the drivers and switch gates, and the wake-up still meets 2 us.

The sequencer's clock activity on VDD takes the same path. Once the macro is awake, run CLK only to load a code, and keep VDD quiet while you transmit.

<!-- datasheet psrr: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC. Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| code 0, 100 kHz | dB | -63.5 | -61.8 | -62.0 | -65.4 |
| code 0, 1 MHz | dB | -60.3 | -57.8 | -57.0 | -61.2 |
| code 255, 100 kHz | dB | -57.9 | -56.2 | -56.3 | -59.9 |
| code 255, 1 MHz | dB | -56.6 | -54.1 | -53.7 | -59.0 |
<!-- end of psrr -->

## Code-change glitch

The glitch testbench steps the code pins of the analog core, each through 1 kohm with the sequencer's 0.2 ns edges, in three pairs: from 127 to 128 and back with VIN at VCM - 0.2 V, the same with VIN at VCM, and from 0 to 255 and back with VIN at VCM. It runs the six steps three times: with DN aligned with D, with DN 35 ps late and with DN 35 ps early. The 35 ps is the largest arrival difference of D and DN that the routed sequencer shows at either Liberty corner, rounded up (see Sequencer). At VIN = VCM the intended step is zero, and at VCM - 0.2 V it is 0.77 mV. The impulse of a step is the integral of |VOUT - Vsettled| over 1 us from the code edge, where Vsettled is the mean of VOUT over the last 100 ns of that window. The peak is the largest |VOUT - Vsettled| in the same window, and the settled step is the change of VOUT across the code step.

A switch that turns on draws its channel charge from the virtual ground, where it is integrated on the feedback capacitor. A charge dummy beside each IOUT-side switch returns that charge, and the drivers let the switch that turns on take its leg before the other lets go, so the glitch left is set by how the switches hand each leg over. It is largest at ff_hot. The results table holds the worst impulse and peak of the eighteen steps to 2 nV s and 30 mV at every corner (glitch_impulse and glitch_peak). The feedback capacitor is 0.94 pF and the S inverter's PMOS 0.7 um, so that the switch that turns on still leads when DN arrives 35 ps late. The worst step at ff_hot is then 255 to 0 with DN early, and with 0.65 pF and 0.6 um the step from 0 to 255 with DN late peaked at 43.3 mV there (doc/failures/glitch-dn-skew.md). The routed sequencer puts DN ahead of D on every bit when D rises, so the late pass applies the difference in the direction that the flow does not show on those edges. If you change the gain during a burst, change it where the signal is small, or expect spectral splatter.

<!-- datasheet glitch: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC. Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| impulse, 128 to 127, VIN at VCM - 0.2 V, DN aligned | nV s | 0.12 | 0.20 | 0.12 | 0.19 |
| impulse, 127 to 128, VIN at VCM - 0.2 V, DN aligned | nV s | 0.30 | 0.05 | 0.07 | 0.37 |
| impulse, 128 to 127, VIN at VCM, DN aligned | nV s | 0.19 | 0.15 | 0.07 | 0.09 |
| impulse, 127 to 128, VIN at VCM, DN aligned | nV s | 0.26 | 0.08 | 0.04 | 0.39 |
| impulse, 255 to 0, VIN at VCM, DN aligned | nV s | 0.19 | 0.09 | 0.09 | 0.47 |
| impulse, 0 to 255, VIN at VCM, DN aligned | nV s | 0.23 | 0.12 | 0.02 | 0.04 |
| impulse, 128 to 127, VIN at VCM - 0.2 V, DN late | nV s | 0.43 | 0.04 | 0.09 | 0.31 |
| impulse, 127 to 128, VIN at VCM - 0.2 V, DN late | nV s | 0.29 | 0.06 | 0.11 | 0.24 |
| impulse, 128 to 127, VIN at VCM, DN late | nV s | 0.49 | 0.04 | 0.13 | 0.41 |
| impulse, 127 to 128, VIN at VCM, DN late | nV s | 0.29 | 0.03 | 0.08 | 0.28 |
| impulse, 255 to 0, VIN at VCM, DN late | nV s | 0.22 | 0.04 | 0.04 | 0.28 |
| impulse, 0 to 255, VIN at VCM, DN late | nV s | 0.55 | 0.07 | 0.18 | 0.54 |
| impulse, 128 to 127, VIN at VCM - 0.2 V, DN early | nV s | 0.23 | 0.35 | 0.31 | 0.63 |
| impulse, 127 to 128, VIN at VCM - 0.2 V, DN early | nV s | 0.26 | 0.13 | 0.04 | 0.50 |
| impulse, 128 to 127, VIN at VCM, DN early | nV s | 0.15 | 0.30 | 0.24 | 0.53 |
| impulse, 127 to 128, VIN at VCM, DN early | nV s | 0.21 | 0.16 | 0.10 | 0.50 |
| impulse, 255 to 0, VIN at VCM, DN early | nV s | 0.10 | 0.14 | 0.16 | 0.60 |
| impulse, 0 to 255, VIN at VCM, DN early | nV s | 0.16 | 0.27 | 0.20 | 0.57 |
| peak, 128 to 127, VIN at VCM - 0.2 V, DN aligned | mV | 5.8 | 7.8 | 5.6 | 7.3 |
| peak, 127 to 128, VIN at VCM - 0.2 V, DN aligned | mV | 9.4 | 8.9 | 6.6 | 14.5 |
| peak, 128 to 127, VIN at VCM, DN aligned | mV | 6.1 | 6.3 | 4.9 | 8.1 |
| peak, 127 to 128, VIN at VCM, DN aligned | mV | 7.9 | 9.3 | 7.6 | 15.1 |
| peak, 255 to 0, VIN at VCM, DN aligned | mV | 9.4 | 11.4 | 10.3 | 19.2 |
| peak, 0 to 255, VIN at VCM, DN aligned | mV | 7.1 | 5.9 | 5.4 | 11.0 |
| peak, 128 to 127, VIN at VCM - 0.2 V, DN late | mV | 11.6 | 7.6 | 5.9 | 9.6 |
| peak, 127 to 128, VIN at VCM - 0.2 V, DN late | mV | 9.5 | 5.3 | 4.4 | 9.3 |
| peak, 128 to 127, VIN at VCM, DN late | mV | 13.2 | 6.6 | 5.4 | 12.9 |
| peak, 127 to 128, VIN at VCM, DN late | mV | 8.9 | 6.3 | 5.5 | 10.6 |
| peak, 255 to 0, VIN at VCM, DN late | mV | 6.9 | 8.3 | 7.8 | 11.1 |
| peak, 0 to 255, VIN at VCM, DN late | mV | 14.5 | 7.0 | 6.7 | 16.7 |
| peak, 128 to 127, VIN at VCM - 0.2 V, DN early | mV | 6.6 | 9.8 | 7.0 | 20.3 |
| peak, 127 to 128, VIN at VCM - 0.2 V, DN early | mV | 8.8 | 12.3 | 8.9 | 19.3 |
| peak, 128 to 127, VIN at VCM, DN early | mV | 7.1 | 7.4 | 5.3 | 16.7 |
| peak, 127 to 128, VIN at VCM, DN early | mV | 9.6 | 12.1 | 9.7 | 19.2 |
| peak, 255 to 0, VIN at VCM, DN early | mV | 13.1 | 14.6 | 12.9 | 24.6 |
| peak, 0 to 255, VIN at VCM, DN early | mV | 8.3 | 6.2 | 6.3 | 17.2 |
| settled step, 128 to 127, VIN at VCM - 0.2 V | mV | -0.673 | -0.648 | -0.475 | -0.318 |
| settled step, 127 to 128, VIN at VCM - 0.2 V | mV | 0.659 | 0.627 | 0.455 | 0.356 |
<!-- end of glitch -->

## Code rate

Every code change charges the gates of the switches that turn on, and the charge comes from VDRV, the drivers' supply inside the macro. fl_rail refills VDRV through its resistor with a time constant of about 9 us, so changes that come faster than that add up. At a sustained rate f, VDRV sags on average by the mean charge per change times f times the rail's resistance, and each change steps it down once more. A lower VDRV leaves the switches less overdrive, which raises their on-resistance and lowers the gain. The effect is largest at ss_cold, where the overdrive is smallest.

The code_charge testbench holds VDRV at its settled value and integrates the current that the analog core draws from it for 95 ns after every bit changes at once, from 255 to 0 and back, with VIN at VCM - 0.2 V and DN 35 ps after D, the routed sequencer's largest difference. The same changes on the unheld rail give VDRV's step, and a second fl_rail with its output held 0.2 V below VDD gives the rail's resistance.

The code_ramp testbench steps the code from 0 to 255, one code every 100 ns (the sequencer's clock period), with the sequencer's 0.2 ns edges and DN 35 ps late, and VIN at VCM - 0.2 V. It compares VOUT at the end of each step with the static VOUT at the same code, taken from a DC sweep of the same deck with VDRV settled. The error is given in LSB of the swing between VIN = VCM + 0.2 V and VCM - 0.2 V, |swing(255) - swing(0)| / 255, about 1.55 mV, as the linearity rows take it. The results table holds this error within 0.5 LSB at ss_cold and ff_hot (code_ramp_error).

The last table is derived, not simulated. It gives the rate of full-scale changes (255 to 0 and back, over and over) at which the mean droop plus one step reaches the ramp's own droop, (droop - step) / (mean charge x resistance). Below that rate VDRV stays above the lowest level it reached in the ramp, where the output kept within the ramp's error, which is below 0.5 LSB at every corner. A ramp of one code per clock period keeps within the error in the table. Note that a step across a carry, such as 127 to 128, changes every bit as a full-scale change does, so count steps back and forth across it as full-scale changes. If you change the code by such steps more often than the derived rate, the output can stray by more than the ramp's error until VDRV recovers, which takes about 50 us.

The derived rate holds VDRV to the ramp's droop at the clock rate, which leaves margin. At ss_cold the ramp was also run at one code every 70 ns and every 50 ns (`signoff sim signoff/fulcrum_ladder.toml code_ramp --corner ss_cold --at period=70n,50n`, extracted ladder, other blocks schematic). It drooped VDRV by 147 mV with a largest error of 0.54 LSB, and by 181 mV with 0.87 LSB, where the shorter steps also leave less time to settle (run at commit 6e94dcc). At ss_cold the output therefore keeps 0.5 LSB for a ramp at one code every 100 ns (116 mV of droop, 0.31 LSB) but not at one code every 70 ns, and a droop of about 140 mV is where the error reaches 0.5 LSB.

<!-- datasheet rate: written by scripts/datasheet.tcl; do not edit -->
Full-scale code changes, VIN at VCM - 0.2 V. Run: `signoff sim signoff/fulcrum_ladder.toml code_charge --corner tt,ss_cold,ss_hot,ff_hot -j 8 --out build/datasheet/code_charge`, finished 2026-12-20 23:17 UTC (tt, ss_cold, ss_hot, ff_hot). Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| charge drawn from VDRV, 255 to 0 | pC | 0.755 | 0.567 | 0.596 | 0.957 |
| charge drawn from VDRV, 0 to 255 | pC | 0.498 | 0.372 | 0.391 | 0.627 |
| step of VDRV, 255 to 0 | mV | 9.1 | 7.9 | 8.1 | 10.5 |
| step of VDRV, 0 to 255 | mV | 6.1 | 5.3 | 5.5 | 7.0 |
| fl_rail's resistance | kohm | 114.3 | 124.5 | 127.1 | 104.5 |

Gain ramp from 0 to 255, one code every 100 ns, VIN at VCM - 0.2 V. Run: `signoff sim signoff/fulcrum_ladder.toml code_ramp --corner tt,ss_hot -j 8 --out build/datasheet/code_ramp`, finished 2026-12-20 23:15 UTC (tt, ss_hot), and `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC (ss_cold, ff_hot). Netlist: extracted ladder, other blocks schematic.

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| largest droop of VDRV | mV | 140.3 | 115.6 | 122.9 | 157.2 |
| largest error at a step's end | LSB | 0.198 | 0.315 | 0.316 | 0.140 |
| code of the largest error |  | 245 | 245 | 245 | 127 |
| LSB | mV | 1.5495 | 1.5507 | 1.5492 | 1.5464 |

Derived from both tables, the rate at which full-scale changes droop VDRV as far as the ramp does:

| figure | unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| sustained rate of full-scale changes | MHz | 1.83 | 1.84 | 1.83 | 1.77 |
<!-- end of rate -->

## Two-tone intermodulation

The im3 row of the specification drives the model with two tones of 0.2 Vpp each at 0.9 and 1.1 MHz at full-scale code, and takes the larger third-order product (0.7 or 1.3 MHz) against the larger tone over a coherent 10 us record. The twotone testbench runs the same stimulus on transistors at every corner. Both are far below the stretch limit of -60 dBc, but the model's figure is the lower one at every corner, because the model holds only the op-amp's DC transfer curve and one pole and so leaves out distortion that rises with frequency. At tt the thd testbench gives a second harmonic of -66.6 dBc at 1 MHz, which the model does not reproduce. Use the transistor figure where the margin matters.

<!-- datasheet im3: written by scripts/datasheet.tcl; do not edit -->
Model: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC, the im3 row. Transistors: `signoff sim signoff/fulcrum_ladder.toml twotone --corner tt,ss_cold,ss_hot,ff_hot -j 8 --out build/datasheet/twotone`, finished 2026-12-20 23:12 UTC, extracted ladder, other blocks schematic.

| netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model | -109.4 dBc | -109.4 dBc | -112.3 dBc | -95.4 dBc |
| transistors | -97.1 dBc | -80.1 dBc | -87.3 dBc | -87.6 dBc |
<!-- end of im3 -->

## Output offset and carrier leak

The op-amp's offset appears at VOUT multiplied by the noise gain of the loop, which moves from about 1 at code 0 to about 2.3 at full scale. Under mismatch the output offset therefore changes with code. The INL of the specification is taken on the swing, where this cancels, but the offset is a DC level at VOUT, and your upconversion mixer turns it into carrier leak. The first table gives the span of the mid level (VOUT at VCM + 0.2 V and at VCM - 0.2 V, averaged) over the 256 codes for every mismatch sample at both ss corners, and the largest single-ended INL, in LSB of the single-ended step.

<!-- datasheet offset: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC. Netlist: extracted ladder, other blocks schematic.

| corner | samples | smallest (mV) | median (mV) | largest (mV) | largest single-ended INL (LSB) |
|---|---|---|---|---|---|
| ss_cold | 40 | 0.05 | 1.28 | 3.50 | 2.07 |
| ss_hot | 40 | 0.04 | 1.64 | 4.12 | 2.40 |
<!-- end of offset -->

A leak calibration taken once at code 0 removes the offset of that code only. What remains at code c is off(c) = mid(c) - mid(0), where mid is the mid level above. The second table gives it from the code sweeps of the same samples, as the largest |off(c)| over the samples at each code, in mV and as carrier leak in dBc against two references: a full-scale tone (0.2 V peak), 20 log10(|off(c)| / 0.2 V), and the signal at that code (0.2 V x c / 256 peak), 20 log10(|off(c)| / (0.2 V x c / 256)). The last row gives the worst code for each. The offset is a DC level that the mixer turns into carrier leak, it comes from the op-amp's mismatch, and these figures are taken on the schematic of the op-amp with the extracted ladder.

Note that off(c) does not grow from zero with code. As soon as one leg is steered to IOUT, the op-amp sees the ladder through it (3R at code 1), so its noise gain steps from 1 to about 1.33, and off(1) is already a quarter of off(255). At the lowest codes the leak is therefore about as large as the signal, and a leak calibration must follow the code to remove it.

<!-- datasheet leak: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC. Netlist: extracted ladder, other blocks schematic. Samples: 40 at ss_cold, 40 at ss_hot.

| code | ss_cold offset (mV) | ss_cold against full scale (dBc) | ss_cold against the signal (dBc) | ss_hot offset (mV) | ss_hot against full scale (dBc) | ss_hot against the signal (dBc) |
|---|---|---|---|---|---|---|
| 1 | 0.705 | -49.1 | -0.9 | 0.828 | -47.7 | 0.5 |
| 2 | 0.705 | -49.1 | -6.9 | 0.827 | -47.7 | -5.5 |
| 4 | 0.705 | -49.1 | -12.9 | 0.828 | -47.7 | -11.5 |
| 8 | 0.706 | -49.0 | -18.9 | 0.829 | -47.6 | -17.5 |
| 16 | 0.710 | -49.0 | -24.9 | 0.834 | -47.6 | -23.5 |
| 32 | 0.727 | -48.8 | -30.7 | 0.853 | -47.4 | -29.3 |
| 64 | 0.793 | -48.0 | -36.0 | 0.931 | -46.6 | -34.6 |
| 128 | 1.056 | -45.5 | -39.5 | 1.243 | -44.1 | -38.1 |
| 255 | 2.809 | -37.1 | -37.0 | 3.308 | -35.6 | -35.6 |
| largest, codes 1 to 255 | 3.504 (code 235) | -35.1 (code 235) | -0.9 (code 1) | 4.123 (code 235) | -33.7 (code 235) | 0.5 (code 1) |
<!-- end of leak -->

## dB-linear decoding

With DB = 1 the sequencer reads CODE[5:0] as an attenuation step k from 0 to 63 and ignores CODE[7:6]. It drives the ladder with the code D_k = round(256 x 2^(-k/12)), held at 255 for k = 0, so each step is 1/12 octave, 20 log10(2) / 12 = 0.5017 dB. The decoder is a 12-entry mantissa table shifted right by k div 12, and the sequencer's testbench checks all 64 codes against the formula exactly.

Eight bits resolve the 0.5 dB steps well down to code 34 (k = 35). Below it the steps are coarser, and from k = 51 codes repeat (13 at k = 51 and 52, 11 at 54 and 55, 10 at 56 and 57, 8 at 59 to 61, and 7 at 62 and 63), so the steps into a repeated code attenuate by nothing. The table gives, for every k, the code D_k, the nominal attenuation k x 0.5017 dB, the decoder's quantisation error against that grid, 20 log10(D_k / 256) + k x 0.5017 dB, and the measured gain error at each corner. The db testbench wakes the whole macro with its sequencer at DB = 1 and steps CODE[5:0] through k = 0 to 63, one step every six clock periods, each edge 2 ns after a rising edge of CLK. The sequencer loads each k at the next rising edge, 98 ns after it is applied. Within each step VIN spends 0.3 us at VCM - 0.2 V and 0.3 us at VCM + 0.2 V, and VOUT is sampled 20 ns before each change, so the sample after a code change comes 182 ns after the sequencer applies it. The gain of each k is taken from the swing between the two levels, relative to k = 0, and its gain error is that relative gain minus 20 log10(D_k / D_0), so the testbench holds the circuit to the decoded code, not to the nominal grid. Its rows hold the error within 0.05 dB for k up to 35 (0.2 LSB at code 34) and count every step whose swing grows by more than 0.01 LSB, which must be none (db_gain_error and db_rising_steps in the results table).

The gain error grows towards the deep steps at every corner, because the off legs' current and the load current return through the VCM source and offset the swing by about 0.2 mV, the same term that sets the code-0 feedthrough. In a design run of the db testbench at tt, the largest error up to k = 35 was 0.037 dB with the 10 ohm VCM source of the operating conditions and 0.003 dB with 0.01 ohm (extracted ladder, other blocks schematic). Drive VCM from a lower impedance if you need the deep steps closer to the code's own ratio.

<!-- datasheet db: written by scripts/datasheet.tcl; do not edit -->
Run: `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 23:05 UTC. Netlist: extracted ladder, other blocks schematic.

| k | code | nominal attenuation (dB) | quantisation error (dB) | gain error, tt (dB) | gain error, ss_cold (dB) | gain error, ss_hot (dB) | gain error, ff_hot (dB) |
|---|---|---|---|---|---|---|---|
| 0 | 255 | 0.00 | -0.034 | +0.000 | +0.000 | +0.000 | +0.000 |
| 1 | 242 | 0.50 | +0.013 | -0.001 | -0.002 | -0.002 | -0.002 |
| 2 | 228 | 1.00 | -0.003 | -0.002 | -0.003 | -0.003 | -0.002 |
| 3 | 215 | 1.51 | -0.011 | -0.004 | -0.004 | -0.005 | -0.005 |
| 4 | 203 | 2.01 | -0.008 | -0.005 | -0.005 | -0.006 | -0.005 |
| 5 | 192 | 2.51 | +0.010 | -0.003 | -0.005 | -0.005 | -0.002 |
| 6 | 181 | 3.01 | -0.001 | -0.006 | -0.007 | -0.007 | -0.007 |
| 7 | 171 | 3.51 | +0.007 | -0.007 | -0.008 | -0.009 | -0.008 |
| 8 | 161 | 4.01 | -0.015 | -0.007 | -0.009 | -0.009 | -0.007 |
| 9 | 152 | 4.52 | -0.012 | -0.008 | -0.009 | -0.009 | -0.007 |
| 10 | 144 | 5.02 | +0.020 | -0.008 | -0.010 | -0.010 | -0.006 |
| 11 | 136 | 5.52 | +0.025 | -0.009 | -0.011 | -0.011 | -0.007 |
| 12 | 128 | 6.02 | +0.000 | -0.009 | -0.011 | -0.011 | -0.006 |
| 13 | 121 | 6.52 | +0.013 | -0.011 | -0.010 | -0.007 | -0.010 |
| 14 | 114 | 7.02 | -0.003 | -0.012 | -0.011 | -0.008 | -0.010 |
| 15 | 108 | 7.53 | +0.029 | -0.012 | -0.012 | -0.009 | -0.011 |
| 16 | 102 | 8.03 | +0.035 | -0.014 | -0.013 | -0.011 | -0.012 |
| 17 | 96 | 8.53 | +0.010 | -0.013 | -0.014 | -0.011 | -0.011 |
| 18 | 91 | 9.03 | +0.047 | -0.016 | -0.015 | -0.012 | -0.015 |
| 19 | 85 | 9.53 | -0.044 | -0.017 | -0.016 | -0.014 | -0.017 |
| 20 | 81 | 10.03 | +0.039 | -0.017 | -0.017 | -0.014 | -0.016 |
| 21 | 76 | 10.54 | -0.012 | -0.018 | -0.018 | -0.015 | -0.017 |
| 22 | 72 | 11.04 | +0.020 | -0.019 | -0.019 | -0.016 | -0.017 |
| 23 | 68 | 11.54 | +0.025 | -0.020 | -0.020 | -0.017 | -0.018 |
| 24 | 64 | 12.04 | +0.000 | -0.020 | -0.021 | -0.018 | -0.017 |
| 25 | 60 | 12.54 | -0.059 | -0.022 | -0.019 | -0.013 | -0.020 |
| 26 | 57 | 13.04 | -0.003 | -0.024 | -0.021 | -0.015 | -0.023 |
| 27 | 54 | 13.55 | +0.029 | -0.025 | -0.022 | -0.016 | -0.024 |
| 28 | 51 | 14.05 | +0.035 | -0.027 | -0.023 | -0.018 | -0.026 |
| 29 | 48 | 14.55 | +0.010 | -0.027 | -0.024 | -0.019 | -0.025 |
| 30 | 45 | 15.05 | -0.049 | -0.030 | -0.026 | -0.020 | -0.029 |
| 31 | 43 | 15.55 | +0.058 | -0.031 | -0.027 | -0.022 | -0.031 |
| 32 | 40 | 16.05 | -0.069 | -0.032 | -0.029 | -0.023 | -0.031 |
| 33 | 38 | 16.56 | -0.012 | -0.034 | -0.031 | -0.025 | -0.034 |
| 34 | 36 | 17.06 | +0.020 | -0.035 | -0.032 | -0.027 | -0.035 |
| 35 | 34 | 17.56 | +0.025 | -0.037 | -0.034 | -0.029 | -0.038 |
| 36 | 32 | 18.06 | +0.000 | -0.039 | -0.036 | -0.031 | -0.037 |
| 37 | 30 | 18.56 | -0.059 | -0.041 | -0.035 | -0.026 | -0.042 |
| 38 | 29 | 19.07 | +0.148 | -0.043 | -0.037 | -0.029 | -0.043 |
| 39 | 27 | 19.57 | +0.029 | -0.046 | -0.039 | -0.031 | -0.048 |
| 40 | 25 | 20.07 | -0.137 | -0.050 | -0.043 | -0.035 | -0.050 |
| 41 | 24 | 20.57 | +0.010 | -0.051 | -0.044 | -0.036 | -0.052 |
| 42 | 23 | 21.07 | +0.142 | -0.054 | -0.046 | -0.038 | -0.055 |
| 43 | 21 | 21.57 | -0.147 | -0.058 | -0.051 | -0.043 | -0.061 |
| 44 | 20 | 22.08 | -0.069 | -0.061 | -0.054 | -0.045 | -0.062 |
| 45 | 19 | 22.58 | -0.012 | -0.064 | -0.056 | -0.048 | -0.067 |
| 46 | 18 | 23.08 | +0.020 | -0.067 | -0.060 | -0.051 | -0.069 |
| 47 | 17 | 23.58 | +0.025 | -0.071 | -0.063 | -0.055 | -0.074 |
| 48 | 16 | 24.08 | +0.000 | -0.074 | -0.067 | -0.058 | -0.076 |
| 49 | 15 | 24.58 | -0.059 | -0.079 | -0.068 | -0.056 | -0.083 |
| 50 | 14 | 25.09 | -0.156 | -0.085 | -0.073 | -0.062 | -0.087 |
| 51 | 13 | 25.59 | -0.298 | -0.091 | -0.079 | -0.067 | -0.097 |
| 52 | 13 | 26.09 | +0.203 | -0.091 | -0.080 | -0.068 | -0.095 |
| 53 | 12 | 26.59 | +0.010 | -0.097 | -0.086 | -0.074 | -0.103 |
| 54 | 11 | 27.09 | -0.244 | -0.107 | -0.094 | -0.082 | -0.112 |
| 55 | 11 | 27.59 | +0.257 | -0.106 | -0.093 | -0.081 | -0.114 |
| 56 | 10 | 28.10 | -0.069 | -0.117 | -0.104 | -0.092 | -0.123 |
| 57 | 10 | 28.60 | +0.433 | -0.116 | -0.103 | -0.091 | -0.124 |
| 58 | 9 | 29.10 | +0.020 | -0.130 | -0.115 | -0.103 | -0.137 |
| 59 | 8 | 29.60 | -0.502 | -0.144 | -0.129 | -0.117 | -0.154 |
| 60 | 8 | 30.10 | +0.000 | -0.145 | -0.130 | -0.118 | -0.152 |
| 61 | 8 | 30.60 | +0.502 | -0.144 | -0.129 | -0.117 | -0.154 |
| 62 | 7 | 31.11 | -0.156 | -0.165 | -0.146 | -0.130 | -0.175 |
| 63 | 7 | 31.61 | +0.345 | -0.165 | -0.145 | -0.129 | -0.178 |

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| largest absolute gain error, k 0 to 35 (dB) | 0.037 | 0.034 | 0.029 | 0.038 |
| steps that raise the gain, k 0 to 63 | 0 | 0 | 0 | 0 |
<!-- end of db -->

## Area

The ladder core is drawn, and its area is that of its layout. The other blocks are not drawn yet. For each of them the table gives the sum of its devices' own areas from the schematic (W x L times m for each MOS, where W is the total width of all fingers, and w x l for each rppd resistor and cap_cmim capacitor). That sum leaves out diffusion, spacing, wells and wiring, so it is an estimate from the schematic and not a layout, and the blocks will take more once drawn.

<!-- datasheet area: written by scripts/datasheet.tcl; do not edit -->
| block | area (um2) | from |
|---|---|---|
| fl_ladder | 25660.3 | drawn layout, `signoff run signoff/fl_ladder.toml`, finished 2026-12-20 22:58 UTC |
| fl_switches | 158.4 | estimate from the schematic (ip/fl_switches.sp), not a layout |
| fl_drivers | 2.4 | estimate from the schematic (ip/fl_drivers.sp), not a layout |
| fl_opamp | 1544.3 | estimate from the schematic (ip/fl_opamp.sp), not a layout |
| fl_bias | 416.0 | estimate from the schematic (ip/fl_bias.sp), not a layout |
| fl_clamp | 0.5 | estimate from the schematic (ip/fl_clamp.sp), not a layout |
| fl_rail | 7152.0 | estimate from the schematic (ip/fl_rail.sp), not a layout |
| all analog blocks | 34933.9 | drawn core plus the estimates, without wiring or the sequencer |
<!-- end of area -->

## Plots

Each plot names in its title the run that made it and the netlist it ran on (extracted ladder, other blocks schematic).

INL of every mismatch sample against code at ss_cold and ss_hot, from the samples' code sweeps:

![INL at ss_cold](inl_ss_cold.png)

![INL at ss_hot](inl_ss_hot.png)

Spectrum of a full-scale 1 MHz tone at code 255 and tt, from a DFT over the last four periods of the thd testbench's record:

![Spectrum at tt](thd_tt.png)

Wake-up at WAKE = 15 and every corner, with the 2 us limit and the 1 LSB band:

![Wake-up](wake.png)

The drawn ladder core (its layout, build/gds/fl_ladder.gds from `make layout`, drawn by `make layout-png`), 26 rppd units and 2 dummies in one row with the feedback capacitor above:

![Ladder core](fl_ladder.png)

## Model

model/fl_model.va is a Verilog-A model of the analog blocks for system simulation. It has no events, so OpenVAF compiles it and ngspice runs it through OSDI. Its pins are those of the analog core, and D[7:0], DN[7:0] and CLAMP are the sequencer's outputs, so in your simulation the sequencer (or your own logic) drives them. As in the drivers, a leg's IOUT switch is on while its DN is low and its VCM switch while its D is low, so DN must be the complement of D.

An N line connects its nodes by position, in the order in which the module declares its ports. Note that this order runs from D0 up to D7. A deck that lists D7 first runs without any error but reverses the code, so that D7 high alone runs as code 1.

| position | port | connect to |
|---|---|---|
| 1 | VIN | baseband input |
| 2 | VCM | common level |
| 3 | VOUT | output |
| 4 to 11 | D0 to D7 | the code, LSB first |
| 12 to 19 | DN0 to DN7 | the complement of the code, LSB first |
| 20 | CLAMP | 1 holds VOUT at VCM |
| 21 | PD | 1 powers down |
| 22 | VDD | supply |
| 23 | VSS | ground |

The model contains these parts:

- The ladder as a nodal R-2R network. Seven series arms of r_arm join the legs, each leg is a conductance g_leg0 to g_leg7 that includes its switch, and the terminator is g_term. A leg is steered to the virtual ground when its D input is above VDD / 2 and to VCM otherwise, with a smooth step 20 mV wide.
- The feedback resistor r_fb with c_fb across it, and c_iout on the virtual ground.
- The op-amp as an integrator with gain-bandwidth f_gbw that settles where its input difference equals a fourth-order polynomial of its output (vid0 to vid4, about v_mid = 0.35 V). This polynomial is the op-amp's DC transfer curve with its load, so it carries the finite gain, the systematic offset and the curvature at the swing ends. The output follows the integrator through g_out.
- A wake state that rises with the time constant tau_wake once PD and CLAMP are both low, as the op-amp starts at release, and scales the op-amp's drive, and the clamp, 1 kohm from VOUT to VCM while CLAMP is high.

| parameter | meaning | taken from |
|---|---|---|
| r_arm, g_leg0 to g_leg7, g_term | ladder arms and legs with their switches | the ladder core with its switches, ends held at 0.35 V, fitted to the eight leg currents and the input current |
| r_fb, c_fb, c_iout | feedback resistor, its capacitor, virtual-ground capacitance | the same run, driving VOUT at DC and at 1 MHz |
| vid0 to vid4, f_gbw | op-amp DC curve and gain-bandwidth | the openloop testbench, nine output levels from 0.15 to 0.55 V |
| tau_wake | wake-up time constant | the whole macro from its release (CLAMP falling), 63% of the op-amp's final supply current |
| r_clamp, v_width, g_out | clamp resistance, logic step width, output conductance | fixed values in the model, not extracted |

`make model CORNER=tt` (or ss_cold, ss_hot, ff_hot) runs the block simulations at that corner, fits the parameters, compiles the model and compares it with the transistors. It leaves the compiled model and the parameter card of the corner, a `.model fl_model_corner fl_model` card, in the model bench's run folder:

| file | path after `make model CORNER=tt` |
|---|---|
| compiled model | build/model/spec/model/tt/model/fl_model.osdi |
| parameter card | build/model/spec/model/tt/model/card.inc |

The im3 bench leaves an equal pair under build/model/spec/im3/tt/model/. For another corner, replace tt in both paths. This deck holds the model at code 96 with VIN 0.2 V above VCM and prints VOUT. Save it as model_check.sp in the project's root after `make model CORNER=tt`, and run `ngspice -b model_check.sp` there.

```
fl_model at code 96, VIN 0.2 V above VCM

.include build/model/spec/model/tt/model/card.inc
.param code=96
Nmodel vin vcm vout d0 d1 d2 d3 d4 d5 d6 d7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 clamp pd vdd 0
+ fl_model_corner

Vdd vdd 0 1.2
Vcm vcm 0 0.35
Vin vin 0 0.55
Rload vout vcm 10k
Vclamp clamp 0 0
Vpd pd 0 0

* D[7:0] is the code, DN[7:0] its complement
Vd0 d0 0 {1.2*(floor(code/1)-2*floor(code/2))}
Vd1 d1 0 {1.2*(floor(code/2)-2*floor(code/4))}
Vd2 d2 0 {1.2*(floor(code/4)-2*floor(code/8))}
Vd3 d3 0 {1.2*(floor(code/8)-2*floor(code/16))}
Vd4 d4 0 {1.2*(floor(code/16)-2*floor(code/32))}
Vd5 d5 0 {1.2*(floor(code/32)-2*floor(code/64))}
Vd6 d6 0 {1.2*(floor(code/64)-2*floor(code/128))}
Vd7 d7 0 {1.2*(floor(code/128)-2*floor(code/256))}
Bdn0 dn0 0 V=1.2-v(d0)
Bdn1 dn1 0 V=1.2-v(d1)
Bdn2 dn2 0 V=1.2-v(d2)
Bdn3 dn3 0 V=1.2-v(d3)
Bdn4 dn4 0 V=1.2-v(d4)
Bdn5 dn5 0 V=1.2-v(d5)
Bdn6 dn6 0 V=1.2-v(d6)
Bdn7 dn7 0 V=1.2-v(d7)

.control
pre_osdi build/model/spec/model/tt/model/fl_model.osdi
set num_threads=1
op
print v(vout)
.endc
.end
```

With the parameters of tt it printed `v(vout) = 2.757833e-01` (model, run after `make model CORNER=tt` at commit c18336c). The ideal output is VCM - 0.2 V x 96 / 256 = 0.275 V, and the fitted op-amp curve and ladder of the model put it 0.8 mV above. VIN is ideal in this deck, so the 200 ohm source of the testbenches is absent.

The model_agreement row in the results table is the largest difference between the model's output and the transistors' over all 256 codes at both DC input levels, in LSB, at tt, ss_cold and ss_hot. The transistor side is the mismatch testbench's code sweep without mismatch. Only the DC output is compared. The wake-up time constant, the dynamics and the clamp are not compared with the transistors, and the model has no supply current, noise, supply rejection or code-change glitch.

## Sequencer

rtl/fl_seq.sv is the wake sequencer, written in SystemVerilog. PD resets it asynchronously, holds CLAMP high, D at 0 and DN at 255. After PD falls a two-flop synchroniser releases a 4-bit counter that is loaded from WAKE and counts down on CLK, and at zero CLAMP falls and D takes CODE, with DN its complement. From then on each rising edge of CLK loads CODE. Every bit of D and of DN leaves a flop of its own on that edge and passes one two-input gate of two stages and an output buffer of the same cell, so D and DN change together. A gate path from CODE would give DN one inversion more than D.

With DB = 1, D comes from the segment decoder instead of CODE. It splits k = CODE[5:0] into a segment s = k div 12 and a position m = k mod 12, looks m up in a table of 1024 x 2^(-m/12) rounded to whole quarters of a code, and shifts that entry right by s + 2 bits, rounding half up. The entries carry two fraction bits because entries rounded to whole codes round twice and give 86, 61 and 9 at k = 19, 25 and 59, where the formula gives 85, 60 and 8. The one result of 256 (k = 0) is held at 255. The decoder sits ahead of the output flops, so a change of k is loaded at the next rising edge of CLK like any other code.

The sequencer is checked in three ways, each a row of the results table:

- seq_bench runs a self-checking testbench in Icarus around a behavioural model of the analog side. It covers release at WAKE + 1 to WAKE + 2 clock periods after PD falls at both phases of PD against CLK, WAKE from 0 to 15, PD raised during the count, CODE held back until release and loaded at each rising edge afterwards, with CLK stopped and restarted, and the clamp throughout power-down. It checks every CODE with DB = 0, and every k with each value of CODE[7:6] with DB = 1, against round(256 x 2^(-k/12)) computed in the testbench itself.
- seq_reset starts the sequencer with unknown inputs and counts every output bit that is still unknown once PD is high.
- seq_setup_slack, seq_hold_slack and seq_route_violations come from the stock OpenROAD flow for ihp-sg13g2 (`make flow`). The routed block is timed at the slow Liberty corner (1.08 V, 125 C) for setup and the fast corner (1.32 V, -40 C) for hold, with a 5% derate on cells and wires and parasitics extracted from the routed layout. The die is 105 um x 105 um with a core of 70 um x 70 um, mapped with the area script of ABC because the decoder more than tripled the cell area.

The flow also prints, for each bit and at both Liberty corners, the latest arrival of DN against D from their flops (D rising with DN falling, and the reverse), and the largest difference as d_dn_skew_ps. The charge dummies of the switches cancel best when D and DN reach the drivers together, so this difference is the one to keep small when you place the sequencer. In the `make flow` run of commit c9a857e it is 34.5 ps at the slow corner (bit 5, D rising with DN falling, DN first) and 12.3 ps at the fast corner, taken from the routed layout at the sequencer's pins. Before D and DN had flops of their own it was 49.0 ps (bit 7, D falling). The glitch testbench applies this difference, rounded up to 35 ps, to DN in both directions (see Code-change glitch). The flow prints the margin of that value over its own largest difference as dn_skew_cover_ps, which must not be negative (dn_skew_cover in the results table), so a change of the sequencer that grows the difference fails until the glitch testbench runs with the new one.

PD is timed as a bound of 20 ns on its reach in place of recovery and removal checks, because its fall may come at any phase of CLK and the synchroniser absorbs it. CODE, DB and WAKE are timed against CLK with up to 20 ns of input delay. Paths to every output are bounded at 20 ns, because no clock samples them and the analog side takes about 100 ns to settle after a code change (see Code-change glitch).
