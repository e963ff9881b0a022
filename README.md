# fulcrum-ladder

fulcrum-ladder is an 8-bit transmit attenuator, linear in code, for the baseband of a sub-GHz IoT radio ahead of its upconversion mixer. It is a hard macro on IHP SG13G2 at 1.2 V. A current-mode R-2R ladder of rppd resistors takes the baseband input, NMOS switches steer each leg into the op-amp's virtual ground or into the common level, and a two-stage Miller op-amp with a matched feedback resistor turns the summed current back into a voltage:

    VOUT = VCM - (VIN - VCM) x CODE / 256

Its main figure is linearity at low supply: at least 38 of 40 mismatch samples keep |INL| within 0.75 LSB at ss, 1.08 V. The macro powers down to leakage and wakes in a defined time under a small SystemVerilog sequencer.

```
                +------------------------------ fulcrum_ladder --------------------------------+
 PD, CLK,       |  fl_seq (SV) --D[7:0]--> fl_drivers --S/SB[7:0]--> fl_switches (9 NMOS pairs)  |
 WAKE[3:0], --->|     | CLAMP                                          |  legs L[7:0], LT       |
 CODE[7:0]      |     v                                                v                         |
 VIN ---------->|  fl_clamp        VIN --> fl_ladder (R-2R, Rfb, Cf) --IOUT--> fl_opamp (-)       |--> VOUT
 VCM ---------->|  (VOUT-VCM)      VCM --> off legs, dummy leg, op-amp (+), clamp                |
 VDD, VSS       |  PD -----------> fl_bias (beta multiplier, start-up, PD) --IB--> fl_opamp      |
                +-------------------------------------------------------------------------------+
```

## Results

Figures of the sign-off runs quoted below, every row at every corner it names. The ladder core is drawn, and every bench that contains it simulates its extracted netlist (capacitance only). The other blocks are simulated on their schematics, so each row says which netlist it ran on. model_agreement compares the Verilog-A model with the transistors, im3_two_tone runs the model alone, and the seq rows come from the sequencer's RTL and its routed layout. The datasheet, [doc/datasheet.md](doc/datasheet.md), adds supply rejection, the code-change glitch, the output offset over mismatch, relative bits and area.

<!-- results: written by scripts/results_table.tcl from a signoff run; do not edit -->
Run: `signoff run signoff/fl_ladder.toml` and `signoff run signoff/fulcrum_ladder.toml`, finished 2026-12-20 09:13 UTC.

Rows of the specification:

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| linearity_yield | >= 0.95 | share of samples |  | 1 | 1 |  | extracted ladder, other blocks schematic | met |
| feedthrough_code0 | <= -54 | dBc | -66.01 | -66.75 | -66.93 | -65.22 | extracted ladder, other blocks schematic | met |
| bandwidth | >= 4 | MHz | 12.74 | 11.14 | 10.2 | 14.97 | extracted ladder, other blocks schematic | met |
| thd_1mhz | <= -46 | dBc | -66.52 | -68.44 | -63.02 | -65.98 | extracted ladder, other blocks schematic | met |
| wake_time | <= 2 | us | 1.801 | 1.806 | 1.82 | 1.825 | extracted ladder, other blocks schematic | met |
| pd_current | <= 1 | uA |  |  |  | 0.1207 | extracted ladder, other blocks schematic | met |
| active_current | <= 0.4 | mA | 0.2413 |  |  |  | extracted ladder, other blocks schematic | met |
| im3_two_tone | <= -60 | dBc | -108.3 | -111.6 | -100.9 | -94.41 | model, from block runs on the extracted ladder and schematic blocks | met (stretch) |
| output_noise | <= 100 | uVrms | 58.58 | 52.03 | 67.14 | 63.26 | extracted ladder, other blocks schematic | met (stretch) |
| function_tt | <= 0.75 | LSB | 0.08999 |  |  |  | extracted ladder, other blocks schematic | met |
| function | <= 0.75 | LSB | 0.06707 | 0.07841 | 0.0734 | 0.03228 | extracted ladder, other blocks schematic | met |
| stability_pm | >= 45 | degrees | 69.61 | 75.75 | 72.07 | 62.55 | extracted ladder, other blocks schematic | met |
| stability_gm | >= 10 | dB | 30.29 | 27.32 | 31.39 | 32.52 | extracted ladder, other blocks schematic | met |
| bias_startup | >= 0.9 | ratio | 1 | 1 | 1 | 1 | schematic | met |
| model_agreement | <= 0.5 | LSB | 0.04994 | 0.003981 | 0.008191 |  | model against transistors, extracted ladder, other blocks schematic | met |
| seq_bench | <= 0 | count | 0 |  |  |  | RTL in Icarus | met |
| seq_reset | <= 0 | count | 0 |  |  |  | RTL in Icarus | met |
| seq_setup_slack | >= 0 | ns | 18.34 |  |  |  | routed layout of the stock OpenROAD flow | met |
| seq_hold_slack | >= 0 | ns | 0.1662 |  |  |  | routed layout of the stock OpenROAD flow | met |
| seq_route_violations | <= 0 | count | 0 |  |  |  | routed layout of the stock OpenROAD flow | met |

Rows of the project's own (the drawn core's configuration, the start-up mismatch run and the design plan's budgets):

| row | limit | unit | tt | ss_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| bias_startup_mismatch | >= 0.9 | ratio |  | 1 |  |  | schematic | met |
| switch_ron | <= 150 | ohm | 73.93 | 101.1 | 136.8 | 69.55 | schematic | met (stretch) |
| switch_leg_shift | >= -100, <= 100 | ohm | 0.2693 | 20.9 | 54.88 | 2.517 | schematic | met (stretch) |
| opamp_a0_low | >= 60 | dB | 65.33 | 68.57 | 61.43 | 59.64 | schematic | missed (stretch) |
| opamp_a0_high | >= 60 | dB | 68.49 | 71.85 | 65.47 | 60.03 | schematic | met (stretch) |
| opamp_ugb | >= 24 | MHz |  |  | 39.9 |  | schematic | met (stretch) |
| ladder_inl | <= 0.75 | LSB |  | 0.07849 | 0.1001 |  | extracted ladder, other blocks schematic | met |
| ladder_dnl | <= 0.5 | LSB |  | 0.1197 | 0.1805 |  | extracted ladder, other blocks schematic | met |
| ladder_leg_weight | <= 0.05 | percent | 0.005924 |  |  |  | extracted ladder, other blocks schematic | met |

Worst of the 40 mismatch samples at each corner of linearity_yield (extracted ladder, other blocks schematic):

| corner | largest \|INL\| (LSB) | largest \|DNL\| (LSB) |
|---|---|---|
| ss_cold | 0.196 | 0.214 |
| ss_hot | 0.206 | 0.263 |
<!-- end of results -->

## Why it holds at 1.08 V

Both ends of every 2R leg sit at 0.35 V: one end on the op-amp's virtual ground, the other on VCM. The switches therefore see a gate-source voltage of VDD - 0.35 V whatever the signal, 0.73 V at 1.08 V, and they stay in strong inversion at ss and -40 C. Their on-resistance does not move with the signal, so the ladder stays linear. Each switch is 24 um / 0.3 um, and L = 0.3 um is used because this kit's threshold falls with length. The ron bench measures 73.9 ohm at tt (schematic). The two rppd units of every leg are each shortened by half of that typical on-resistance (37 ohm), so a leg with its switch is exactly 2R at tt. In the same bench the leg moves by at most 54.9 ohm from 2R at the four corners (ss_hot), and by 69.8 ohm at the crossed corner of slow transistors and fast passives. The terminating leg has an identical dummy switch so that the R-2R ratio holds at every node.

## Drawn core

![fl_ladder layout](doc/fl_ladder.png)

The ladder core (`layout/fl_ladder.py`) is drawn from the kit's rppd and cap_cmim cells with straight metal between them. Its 26 units and 2 dummies stand unbent in one row. The two units of each leg are mirrored about the centre with the MSB leg innermost, and the series arms lie in the centre beside Rfb. Every ladder node, leg port and VIN leaves on the bottom edge, because each arm returns down a wide Metal2 strap. Cf sits above the array with its top plate on IOUT, and a Metal3 VSS shield lies between the leg wiring and the IOUT and VOUT wires. A ptap ring on VSS surrounds the core.

Extraction is capacitance only, so no simulation sees the resistance of a leg's wiring. The script therefore sizes each leg's top run so that every leg has the same wiring resistance, and prints it. Each leg has 12.61 to 12.73 ohm at the typical sheet resistance, and the script stops if the spread exceeds 1 ohm. The core is 28,562 um2 (fl_ladder.area_um2, about 118 um x 242 um), is DRC clean and matches its schematic in LVS. In the extracted netlist no capacitor joins VIN to IOUT directly, and IOUT couples to the ladder nodes by 0.2 fF at most.

The drawn core has its own configuration, signoff/fl_ladder.toml. Its bench loads the extracted ladder with the switch schematic and holds IOUT and VCM at 0.35 V. The IOUT current over all codes gives INL and DNL over 10 mismatch samples at both ss corners. At tt with mismatch off it gives the largest error of a leg weight against binary, which catches a leg shortened by the whole on-resistance instead of half (0.18%) or one unit drawn at the wrong length (0.09%).

## Using it

| pin | direction | range | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog and logic |
| VIN | in | 0.35 V +/- 0.2 V | baseband input |
| VCM | in | 0.35 V | common level, driven from 10 ohm or less (it carries up to 10 uA of off-leg current and 20 uA of load return) |
| VOUT | out | 0.15 to 0.55 V | into up to 2 pF parallel to 10 kohm to VCM |
| CODE[7:0] | in | logic | gain = CODE / 256, applied without a clock once awake |
| PD | in | logic, asynchronous | 1 powers down and clamps VOUT to VCM |
| CLK | in | 10 MHz | counts the wake-up only |
| WAKE[3:0] | in | 3 to 15 | clocks from PD falling to release |

After PD falls, the outputs are released WAKE + 1 to WAKE + 2 clock periods later, depending on the phase of PD against CLK. WAKE must lie from 3 to 15: below 3 the bias and op-amp may not have settled at release, and 15 with the later phase still meets the 2 us wake-up limit at every corner (wake bench).

## Commands

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice with its XSPICE and Icarus co-simulation, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, tclsh 8.6, KLayout with its Python module, Magic, Netgen and `signoff`, the sign-off tool of this project. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in signoff/pending.

- `make tb` runs the whole macro with its sequencer at the typical corner: wake-up, a 1 MHz tone and all 256 codes at both DC inputs.
- `make test` builds the sequencer and the layout, runs the project's own tests, then `signoff run` on signoff/fl_ladder.toml and signoff/fulcrum_ladder.toml, and prints signoff/pending. CI runs `.ci/run`, which calls it.
- `make mc CORNER=ss VDD=1.08 T=85` runs 40 fixed-seed mismatch samples of the code sweep and prints INL, DNL and relative bits for each, and the yield. `CORNER` is tt, ss or ff (or a named corner), and VDD and T must lie in the specified range.
- `make layout` writes build/gds/fl_ladder.gds and prints the leg wiring. `make drc` and `make lvs` run signoff's checks of it, `make pex` writes its extracted netlist with `signoff extract`, and `make layout-png` redraws doc/fl_ladder.png.
- `make model CORNER=ss_cold` runs the model's two command benches at one corner. Each simulates the ladder core with its switches, the op-amp's open-loop bench and the whole macro's wake-up, fits the model's parameters, compiles model/fl_model.va with OpenVAF and then runs it. model compares its DC output with the transistors' over all 256 codes, and im3 drives it with two tones. The model and its parameters are described in the datasheet.
- `make seq` runs the sequencer's self-checking testbench and its reset test in Icarus. `make flow` takes rtl/fl_seq.sv through the stock OpenROAD flow for ihp-sg13g2 into build/flow and times the routed block at the slow and fast Liberty corners with a 5% derate.
- `make datasheet`, after `make test` or `make signoff`, runs the psrr, glitch and twotone benches and 40 mismatch samples at tt and ff_hot with signoff sim into build/datasheet/, draws doc/*.png with gnuplot (the Debian package gnuplot-nox, which CI does not need) and writes the generated sections of doc/datasheet.md from those runs and the sign-off runs.
- `make crossed` runs each block's shortest benches at 13 corners that cross the specified supply, temperature and process ranges, outside CI, and records every figure, failures too, in doc/crossed_corners.md. It exits with an error when any value misses its limit, which the op-amp's gain budget does at three of those corners.

Benches are plain ngspice decks in benches/, the leaf blocks are in ip/ (fl_analog.sp joins them), the layout script is in layout/, the sequencer is rtl/fl_seq.sv with its testbenches in benches/seq/ and its flow in flow/, and the model is in model/. The datasheet, doc/datasheet.md, is the user guide of the macro. The design review is in doc/design_review.rst and the failures met during design, with their causes and fixes, are in doc/failures/.
