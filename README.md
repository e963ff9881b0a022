# fulcrum-ladder

fulcrum-ladder is an 8-bit transmit attenuator, linear in code, for the baseband of a sub-GHz IoT radio ahead of its upconversion mixer. It is a hard macro on IHP SG13G2 at 1.2 V. A current-mode R-2R ladder of rppd resistors takes the baseband input, NMOS switches steer each leg into the op-amp's virtual ground or into the common level, and a two-stage Miller op-amp with a matched feedback resistor turns the summed current back into a voltage:

    VOUT = VCM - (VIN - VCM) x CODE / 256

Its main figure is linearity at low supply: at least 38 of 40 mismatch samples keep |INL| within 0.75 LSB at ss, 1.08 V. The macro powers down to leakage and wakes in a defined time under a small SystemVerilog sequencer.

```
                +------------------------------- fulcrum_ladder ---------------------------------+
 PD, CLK,       |  fl_seq (SV) --D, DN[7:0]--> fl_drivers --S/SB[7:0]--> fl_switches (9 NMOS     |
 WAKE[3:0], --->|     | CLAMP                       ^ VDRV             pairs, 8 charge dummies) |
 CODE[7:0], DB  |     v                             |                    |  legs L[7:0], LT      |
 VIN ---------->|  fl_clamp   VDD --> fl_rail (RC)   VIN --> fl_ladder (R-2R, Rfb, Cf) --IOUT-->  |--> VOUT
 VCM ---------->|  (VOUT-VCM)                        VCM --> off legs, dummy leg, fl_opamp (+)    |
 VDD, VSS       |  PD ---------> fl_bias (beta multiplier, start-up, PD) --IB--> fl_opamp (CLAMP) |
                +--------------------------------------------------------------------------------+
```

## Results

Figures of the sign-off runs quoted below, every row at every corner it names. The ladder core is drawn, and every bench that contains it simulates its extracted netlist (capacitance only). The other blocks are simulated on their schematics, so each row says which netlist it ran on. model_agreement compares the Verilog-A model with the transistors, im3_two_tone runs the model alone, and the seq rows come from the sequencer's RTL and its routed layout. The datasheet, [doc/datasheet.md](doc/datasheet.md), adds the operating conditions, the supply current of each block at every corner, supply rejection, the code-change glitch, the code rate that the drivers' supply sustains, the output offset and carrier leak over mismatch, the gain of every dB-linear step, relative bits and area.

<!-- results: written by scripts/results_table.tcl from a signoff run; do not edit -->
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

## Why it holds at 1.08 V

Both ends of every 2R leg sit at 0.35 V: one end on the op-amp's virtual ground, the other on VCM. The switches therefore see a gate-source voltage of VDD - 0.35 V whatever the signal, 0.73 V at 1.08 V, and they stay in strong inversion at ss and -40 C. Their on-resistance does not move with the signal, so the ladder stays linear. Each switch is 24 um / 0.3 um, and L = 0.3 um is used because this kit's threshold falls with length. The ron bench, whose gates come from the drivers on the filtered driver supply, measures 74.1 ohm at tt (schematic). The two rppd units of every leg are each shortened by half of that typical on-resistance (37 ohm), so a leg with its switch is exactly 2R at tt. In the same bench the leg moves by at most 55.0 ohm from 2R at the four corners (ss_hot). The terminating leg has an identical dummy switch so that the R-2R ratio holds at every node.

## Code changes, supply and wake

A switch that turns on draws channel and overlap charge from the virtual ground, and Cf integrates it before the loop can answer. Beside every bit's IOUT switch a charge dummy of half its width, with drain and source on IOUT and its gate on SB, gives that charge back. The sequencer drives D and DN from flops of their own on the same clock edge, so CODE is loaded at each rising edge of CLK, and each driver bit is one inverter from each phase. The routed sequencer puts at most 34.5 ps between D and DN (slow Liberty corner), and the glitch bench runs every step with DN aligned, 35 ps late and 35 ps early. The inverters are sized so that the gate that turns on leads the one that turns off: the switches turn near VCM + VTH, well above VDRV/2, and the IOUT switch must take the leg before the VCM switch lets go. The skew bench prints that advance at VDRV/2 (lead_ps and lead_max_ps), 219 to 360 ps over the bits, both edges and the four corners (schematic), and no row holds it, because the glitch rows judge the hand-over. With Cf at 0.94 pF the worst of eighteen code steps (0 to 255 and back at VIN = VCM, 127 to 128 and back at VCM and VCM - 0.2 V, each with DN aligned, late and early) is 0.63 nV s and 24.6 mV at ff_hot, with DN early, against 6 nV s and 205 mV without dummies. Cf of 0.65 pF, enough with D and DN aligned, let the step from 0 to 255 peak at 43.3 mV at ff_hot with DN late (doc/failures/glitch-dn-skew.md).

The gate capacitance of every switch that is on couples its driver's supply into the virtual ground. The drivers and the terminator's gate therefore run from VDRV, made by fl_rail from VDD through 104 to 127 kohm of rppd with 72 to 91 pF of PMOS gate in accumulation, a corner of 17 to 18 kHz. VDD to VOUT at 1 MHz and code 255 is -53.7 dB at worst (ss_hot). After the supply comes up, keep PD high for 40 us so that VDRV settles. Code changes draw their gate charge from VDRV faster than the resistor refills it: a gain ramp from 0 to 255 at one code every 100 ns droops VDRV by 116 to 157 mV, and the output at the end of each step stays within 0.32 LSB of its static value (code_ramp at ss_cold and ss_hot). The datasheet gives the charge per change and the rate of full-scale changes that the rail sustains.

While the sequencer counts the wake-up, CLAMP holds the op-amp's stage1 and both output devices off and parks its Miller capacitor on VCM, so VOUT stays within 1.4 mV of VCM until release. The op-amp then starts and settles within the 2 us at the top legal WAKE of 15.

## dB-linear mode

With DB = 1 the sequencer reads CODE[5:0] as an attenuation step k from 0 to 63 and drives the ladder with D = round(256 x 2^(-k/12)), held at 255 for k = 0, so each step is 1/12 octave (0.5017 dB). A 12-entry table of 1024 x 2^(-m/12) in quarters of a code, shifted right by k div 12 with rounding, gives every one of the 64 codes exactly, and seq_bench checks them against the formula. The mode needs no analog change. Eight bits resolve the steps well down to code 34 (k = 35); from k = 51 some codes repeat, so those steps attenuate by nothing.

The db bench wakes the whole macro in this mode and steps k from 0 to 63 on the clock grid, with VIN alternating between VCM - 0.2 V and VCM + 0.2 V within each step. The gain of each step, taken on the swing relative to k = 0, stays within 0.05 dB of 20 log10(D_k / D_0) up to k = 35 (db_gain_error), and no step raises the gain (db_rising_steps). Most of what remains comes from the 10 ohm VCM source, whose off-leg and load current offset the swing by about 0.2 mV. The datasheet lists every k with its code, its quantisation against the 0.5017 dB grid and its measured gain error at each corner.

## Drawn core

![fl_ladder layout](doc/fl_ladder.png)

The ladder core (`layout/fl_ladder.py`) is drawn from the kit's rppd and cap_cmim cells with straight metal between them. Its 26 units, Rfb and 2 dummies stand unbent in one row at a 4 um pitch. The two units of each leg are mirrored about the centre with the MSB leg innermost, and the series arms lie in the centre beside Rfb. One dummy at each end is tied to VSS, and a ptap ring on VSS surrounds the core.

No wire crosses a resistor body. Every gap between units, and the space outside each dummy, holds a side wire of Metal2 and Metal3, 1.4 um wide and 0.3 um from the bodies on either side. Each arm returns down the side wire on its right to the next ladder node at the bottom, Rfb returns VOUT down the one on its left, and every other side wire is a dummy on VSS. Every unit therefore has the same metal beside it and none over it. The script measures, for each unit, the share of its body (its PolyRes area) under each layer from Metal1 to TopMetal2 and the share of a 1 um strip along each side, prints both, and stops if any layer differs between two units by more than 0.1 percentage points. Every unit reads 0.00% over its body on every layer, and 70.00% of Metal2 and 70.00% of Metal3 beside it.

Every port leaves on the bottom edge, on Metal2, and VSS is labelled on the Metal1 ring. Rfb's IOUT head is at the bottom, so the long wire along Rfb is VOUT. Cf lies in the band below the array, left of Rfb and above the L drops, and its top plate reaches the IOUT drop on TopMetal1. A Metal4 sheet on VSS covers that whole band, under Cf and over the node runs and port drops, and a Metal3 sheet on VSS covers the leg runs above the array. The side wire between Rfb and arm 7 continues on VSS to the edge between the IOUT and VIN drops. The ports are placed as follows, with x measured from the left edge of the left dummy's body (the cell's origin); each port stub ends at y = -32.33 um.

| port | x (um) | port | x (um) |
|---|---|---|---|
| LT | 5 | L7 | 37 |
| L0 to L6 | 9 to 33, every 4 um | VOUT | 39 |
| IOUT | 41 | VIN | 45 |

Extraction is capacitance only, so no simulation sees the resistance of a leg's wiring. The script therefore sizes each leg's top run so that every leg has the same wiring resistance, and prints it. Each leg has 12.78 to 12.91 ohm at the typical sheet resistance, and the script stops if the spread exceeds 1 ohm. An arm's wiring, side wire included, is 6.43 ohm, half of a leg's, so the wiring keeps the 1:2 ratio of arm to leg.

The core is 25,660 um2 (fl_ladder.area_um2, 118 um x 217 um), is DRC clean and matches its schematic in LVS. Its extracted netlist (`make pex`, capacitance only) gives:

| coupling | extracted |
|---|---|
| VIN to IOUT | 0.06 fF |
| IOUT to any ladder node, largest | 0.002 fF (n6) |
| IOUT in all, Cf aside | 21.1 fF (14.0 fF to VSS, 6.5 fF to VOUT) |
| VOUT in all, Cf aside | 92.6 fF |

Because 16 fF from VIN to IOUT alone would give -54 dBc, the core's own coupling lies far below the feedthrough that the macro shows (feedthrough_code0 in the results table, on the extracted core).

The drawn core has its own configuration, signoff/fl_ladder.toml. Its bench loads the extracted ladder with the switch schematic and holds IOUT and VCM at 0.35 V. The IOUT current over all codes gives INL and DNL over 10 mismatch samples at both ss corners. At tt with mismatch off it gives the largest error of a leg weight against binary, which catches a leg shortened by the whole on-resistance instead of half (0.18%) or one unit drawn at the wrong length. In the sign-off run above the clean core reads 0.0059%, the planted unit-length fault 0.092%, and the worst of the 20 samples 0.100 LSB of INL and 0.180 LSB of DNL (ss_hot, sample 7). Note that a sample's mismatch follows the order in which the extraction lists the devices, so a redrawn core can move the worst sample even with the same seeds.

## Using it

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog and logic |
| VIN | in | 0.35 V +/- 0.2 V | baseband input |
| VCM | in | 0.35 V | common level, driven from 10 ohm or less (it carries up to 10 uA of off-leg current and 20 uA of load return) |
| VOUT | out | 0.15 to 0.55 V | into up to 2 pF parallel to 10 kohm to VCM |
| CODE[7:0] | in | logic | gain = CODE / 256 with DB = 0, loaded at each rising edge of CLK once awake |
| DB | in | logic, static | 1 selects the dB-linear decoding of CODE, where CODE[5:0] is the attenuation in steps of 1/12 octave (0.5017 dB). Change it only while PD is high. |
| PD | in | logic, asynchronous | 1 powers down and clamps VOUT to VCM |
| CLK | in | 10 MHz | counts the wake-up, then loads CODE, and may stop between code changes |
| WAKE[3:0] | in | 3 to 15 | clocks from PD falling to release |

After PD falls, the outputs are released WAKE + 1 to WAKE + 2 clock periods later, depending on the phase of PD against CLK, and VOUT is held at VCM until then. WAKE must lie from 3 to 15: below 3 the bias may not have settled at release, 3 is run at every corner by the wake_low bench, and 15 with the later phase still meets the 2 us wake-up limit at every corner (wake bench). After VDD comes up, keep PD high for at least 40 us (ramp bench).

## Commands

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice with its XSPICE and Icarus co-simulation, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, tclsh 8.6, KLayout with its Python module, Magic, Netgen and `signoff`, the sign-off tool of this project. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make tb` runs the whole macro with its sequencer at the typical corner: wake-up at WAKE = 8, a 1 MHz tone and all 256 codes at both DC inputs. It prints signoff's line of figures and then a summary with units (see below).
- `make db CORNER=ss_cold` runs the dB-linear bench at one corner: every step k through the sequencer at both DC inputs, with the gain error of each step against its decoded code.
- `make test` builds the sequencer and the layout, runs the project's own tests, then `signoff run` on signoff/fl_ladder.toml and signoff/fulcrum_ladder.toml, and prints signoff/pending. CI runs `.ci/run`, which calls it.
- `make mc CORNER=ss VDD=1.08 T=85` runs 40 fixed-seed mismatch samples of the code sweep and prints INL, DNL and relative bits for each, and the yield. `CORNER` is tt, ss or ff (or a named corner), and VDD and T must lie in the specified range.
- `make layout` writes build/gds/fl_ladder.gds and prints the leg wiring and the metal cover of every unit. `make drc` and `make lvs` run signoff's checks of it, `make pex` writes its extracted netlist with `signoff extract`, and `make layout-png` redraws doc/fl_ladder.png.
- `make model CORNER=ss_cold` runs the model's two command benches at one corner. Each simulates the ladder core with its switches, the op-amp's open-loop bench and the whole macro's wake-up, fits the model's parameters, compiles model/fl_model.va with OpenVAF and then runs it. model compares its DC output with the transistors' over all 256 codes, and im3 drives it with two tones. The model and its parameters are described in the datasheet.
- `make seq` runs the sequencer's self-checking testbench and its reset test in Icarus. `make flow` takes rtl/fl_seq.sv through the stock OpenROAD flow for ihp-sg13g2 into build/flow and times the routed block at the slow and fast Liberty corners with a 5% derate.
- `make datasheet`, after `make test` or `make signoff`, runs the twotone, iact and code_charge benches at every corner, ipd at tt, ss_cold and ss_hot, code_ramp at tt and ss_hot, and 40 mismatch samples at tt and ff_hot with signoff sim into build/datasheet/, DATASHEET_JOBS (3) at a time. It then draws doc/*.png with gnuplot (the Debian package gnuplot-nox, which CI does not need) and writes the generated sections of doc/datasheet.md from those runs and the sign-off runs.
- `make crossed` runs each block's shortest benches at 13 corners that cross the specified supply, temperature and process ranges, outside CI, and records every figure, failures too, in doc/crossed_corners.md. It exits with an error when any value misses its limit. Every row of the specification holds there; the misses are the project rows that stand in signoff/pending (the first stage's saturation, the systematic offset and the gain budget).

### Run times

These wall times were taken on this project's 8-core machine, so take them as a guide. The rows that name the CI run come from `.ci/run` on a clean clone of commit 6e94dcc, which had the machine to itself, and a bench's time there is read from the time stamps of its run folder. The other rows were timed on their own and name their commit. JOBS is the number of simulations that ran at once.

| command | wall time | JOBS | taken from |
|---|---|---|---|
| `make tb` | 4.8 min | 1 | the tb bench of the CI run |
| `make mc CORNER=ss_cold SAMPLES=40 JOBS=2` | 4.7 min | 2 | timed at c18336c (9.1 core-minutes, 14 s a sample); the CI run took 12 s a sample |
| `make model CORNER=tt` | 35 s | 2 (model and im3) | timed at c18336c, layout and sequencer included |
| `make seq` | 1 s | 1 | timed |
| `make db` | 1.2 min | 1 | the db bench of the CI run, one corner (4.9 core-minutes for the four) |
| `make flow` | 3.2 min | 2 cores in OpenROAD | the seq_flow bench of the CI run, with other benches running beside it (1.6 min at 64f2ccc) |
| `make layout` | 1 s | 1 | timed |
| `make drc`, `make lvs`, `make pex` | 10 s, 3 s, 3 s | 1 | timed |
| `make datasheet DATASHEET_JOBS=8` | 5.7 min | 8 | timed in the CI run's clone after it finished (22.4 core-minutes) |
| `make crossed JOBS=7` | 5.9 min | 7 | timed at bd51136 (39.4 core-minutes, 156 runs), ending with the error that the recorded misses give |
| `make test` | 10.4 min | signoff's default (no -j) | the CI run, from installing packages to the end of signoff/pending (624 s) |

### CI time

CI must also finish on a 2-core machine within its 120-minute limit, so the design plan budgets user time in core-minutes, at most 200 in all and no single run longer than 10 minutes, on a slower machine than this one. The table gives each part of the CI run of 6e94dcc on this machine: `time` around `.ci/run` gave 10 min 27 s of wall time and 56.2 core-minutes of user time. A later run of commit b145c7d, which changed only documents, gave every figure again but took 12 min 51 s and 70.6 core-minutes, so expect a spread of that size on the same machine. A part's figure is the sum of its run folders' times, one core a run (seq_flow uses two). No run was made on the slower machine or on 2 cores. By the design plan, an earlier .ci/run took 105 core-minutes of user time on the slower machine, when it took 595 to 728 s of wall time here.

| part | this machine, CI run of 6e94dcc | budget of the design plan |
|---|---|---|
| mc, 80 samples of the code sweep | 15.9 core-minutes (12 s a sample) | 40 core-minutes |
| tb at tt | 4.8 min, one run, the longest single run | under 10 min |
| supply ramp (ramp) at four corners | 5.3 core-minutes | 10 core-minutes |
| func, glitch, wake, wake_low, startup, thd, db and the other benches | 15.9 core-minutes (db 4.9, func 2.5, glitch 2.4, startup 1.7, thd 1.0, wake_low 0.9, wake 0.8, the other ten 1.7) | 25 core-minutes |
| model, im3, logic bench, reset test and flow | 5.5 to 8.7 core-minutes (model 1.4, im3 0.9, seq_sim under 0.1, seq_flow 3.2 min on up to 2 cores) | 10 core-minutes |
| faults, seven | 6.9 to 8.4 core-minutes, 138 s wall (dummy_gate_phase 4.4, seq_dn_inverter 1.5 min on up to 2 cores, the other five 1.0) | 10 core-minutes |
| code ramp at ss_cold and ff_hot | 2.8 core-minutes | 10 core-minutes |
| the fully differential configuration | not built | 80 core-minutes |

The ten smaller benches of the fourth part took, in core-minutes: openloop 0.48, loop 0.27, skew 0.27, psrr 0.18, feedthrough 0.17, noise 0.13, bw 0.10, ipd 0.08, iact 0.03 and ron 0.02.

A working `make tb` ends like this (the `make tb` run of commit 93961f2, typical corner, extracted ladder and the other blocks schematic):

```
tb tt: clamp_v=3.4054e-08, bias_avg=-1.0742e-05, bias_ua=10.742, sample=0.15352..0.54846, inl_lsb=0.1385, dnl_lsb=0.029437, rel_bits=10.852, max_err_lsb=0.1385, pass=1, inl_se_lsb=0.45087, offset_span_mv=0.73705, gain_fs_db=-0.11043, t_wake_us=1.0978, thd_dbc=-65.57, h2_dbc=-65.877, h3_dbc=-81.944, fund_vpk=0.19705
row function_tt, met on the schematic: 0.138501 LSB (at most 0.75) at tt
Not a sign-off. Schematic of fl_switches, fl_drivers, fl_rail, fl_opamp, fl_bias and 1 more; runs in build/tb/spec
whole macro with its sequencer, woken at WAKE 8 with CLK at 10 MHz
  wake-up: VOUT within 1 LSB of its final value 1.098 us after PD falls (code 255, VIN at VCM - 0.2 V)
  1 MHz tone, 0.2 V peak, code 255: -65.6 dBc THD, -65.9 dBc second and -81.9 dBc third harmonic, 197.0 mV peak out
  all 256 codes at VIN of VCM +/- 0.2 V: largest INL 0.139 LSB, largest DNL 0.029 LSB, 10.85 relative bits
  full-scale gain: -0.110 dB, against -0.120 dB from 255/256 and the 200 ohm source
```

signoff labels the row "met on the schematic" because some blocks of the bench are schematics, while the ladder core in it is extracted. The wake-up here is taken at WAKE = 8. The specification's wake_time is taken by the wake bench at the top legal WAKE of 15.

Benches are plain ngspice decks in benches/, the leaf blocks are in ip/ (fl_analog.sp joins them), the layout script is in layout/, the sequencer is rtl/fl_seq.sv with its testbenches in benches/seq/ and its flow in flow/, and the model is in model/. The datasheet, doc/datasheet.md, is the user guide of the macro. The design review is in doc/design_review.rst and the failures met during design, with their causes and fixes, are in doc/failures/.
