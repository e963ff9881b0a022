Design review
=============

The plan was reviewed before any circuit work by readers who had only the specification and the
plan. They worked each case by hand or with nodal models. The table keeps every fault they showed,
with the fix taken and the run that now covers it. A second reading of the plan added W1. The first
cut on transistors was then read with its netlists, benches and waveforms (C1 to C6), the plan's
drawn core and CI time were reviewed again (D1 to D5), and each block's shortest benches were run
at crossed corners of the specified ranges (X1). The model's runs added M1 and M2. The built macro
was then read again as a user and a radio designer would (L1 to L10), the plan for code changes,
supply, the dB-linear mode and the drawn core was reviewed (P1 to P9),
and the work on them added G1 and O1. The quiet macro was read again with the code edges, carries
and rates that a radio's digital side produces (T1 to T5), and the fixes with the differential plan
were read once more by hand calculation (V1 to V7). Status is taken from the sign-off runs quoted in
the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 18 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At code 255 with VIN = VCM - 0.2 V the output must source about 33 uA at 0.548 V. A 30 uA
       class-A stage starves, A0 falls by 30 dB and the output clips 35 mV short.
     - serious
     - The output stage carries about 18 times IB: 187 uA at tt, 172 uA at ss_cold and 208 uA at
       ff_hot (openloop bench, schematic). The openloop bench gives A0 of 61.7 to 77.3 dB at both
       swing ends with the load current at tt, ss_cold and ss_hot, and 59.9 dB (0.15 V) and
       61.3 dB (0.55 V) at ff_hot (schematic).
     - mc and func at VIN = VCM - 0.2 V, thd at every corner, iact
     - met
   * - R2
     - The ladder shows 15.2 kohm at full scale, so the feedback factor is 0.43. A 12 MHz UGB gives
       14 dB of loop gain at 1 MHz and THD on the limit.
     - serious
     - The op-amp's UGB is 54.7 MHz at ss_hot in the openloop bench (schematic). The loop bench
       prints the loop gain at 1 MHz, 24.6 dB at ss_hot.
     - loop (lg_1mhz_db) and thd at every corner
     - met
   * - R3
     - At code 0 the feedback factor is 1 and 0.17 to 0.4 pF on IOUT puts a pole inside the loop.
       The phase margin is 29 to 38 degrees without a capacitor across Rfb.
     - serious
     - Cf of 0.5 pF cap_cmim across Rfb is part of fl_ladder.
     - loop at code 0 and full scale at every corner, bw
     - met
   * - R4
     - A dead macro (no bias, PD stuck high) is a passive divider that passes bw, thd,
       feedthrough and iact. A wake measured against its own end value passes with the clamp stuck.
     - serious
     - Every bench first checks the bias block's current window, the full-scale gain (within
       0.1 dB) and, with the sequencer, that the clamp has fallen, and prints a failing figure
       otherwise. The wake bench compares with a reference macro held awake. The start-up bench
       divides by a separate forced-start run that must lie in its window.
     - fault bias_pd_high against the bandwidth row, and fault startup_sense_gate against
       bias_startup
     - met
   * - R5
     - Long switches with fast drivers leak 0.6 to 1.2 uA at ff_hot in power-down.
     - serious
     - Switch L = 0.3 um, minimum drivers at L = 0.13 um, short-L series devices in every path
       that is off in power-down.
     - ipd at ff_hot, per block
     - met
   * - R6
     - WAKE at the top of its range can break 2 us, and a low WAKE can release before the bias is
       ready.
     - minor
     - The legal WAKE range is 3 to 15. The wake bench runs WAKE = 15, and wake_low and func run
       WAKE = 3.
     - wake, wake_low, func at every corner
     - met
   * - R7
     - A 50 ohm bound on the leg resistance shift would need an 80 ohm switch.
     - minor
     - 24u/0.3u switches give 74.1 ohm at tt and a 55.0 ohm leg shift at ss_hot against 100 ohm
       allowed, in the ron bench with the gates on the filtered driver supply (schematic).
     - mc at ss_cold and ss_hot, ron at every corner
     - met
   * - R8
     - The unit mismatch and the percentile in the linearity budget were optimistic.
     - minor
     - Each unit resistor is its own instance. The budget is held at the 99th percentile.
     - mc, 40 samples at each ss corner, on the extracted ladder
     - met
   * - R9
     - The VCM pin carries the load return as well as the off-leg current. The feedthrough budget
       left it out.
     - minor
     - The datasheet requires VCM from 10 ohm or less and the benches use 10 ohm. The drawn core
       has no capacitor from VIN to IOUT in its extraction.
     - feedthrough at every corner, on the extracted ladder
     - met
   * - W1
     - PD is asynchronous to the clock. Release comes WAKE + 1 to WAKE + 2 clocks after PD falls.
       A bench that lets PD fall just before an edge sees the shorter delay and can pass a WAKE
       that misses 2 us on the chip.
     - minor
     - The wake and func benches let PD fall 1 ns after a clock edge, the longer delay. The top
       legal WAKE is taken from that run.
     - wake at every corner
     - met
   * - C1
     - The mismatch bench's DC code sweep fell back to gmin stepping on 100 to 423 of its 512
       points a sample, so 80 samples cost about 200 core-minutes against the 40 of the CI time
       table. The kit's PSP models take unlimited Newton steps, and a driver flipping while the
       legs carry current, or a point that stops near a driver's threshold, defeats Newton.
     - serious
     - The code changes only with VIN at VCM, and the changing bit's input steps over its
       threshold at 0.4 and 0.6 of VDD. Only the first operating point of a sample falls back
       (one point in each of two samples at ss_cold and at ss_hot), a sample takes about 8 s,
       and the INL and DNL of those samples moved by 1.4e-4 LSB at most (``signoff sim`` of mc
       with 2 samples, before and after, schematic).
     - mc at ss_cold and ss_hot, and the CI wall time
     - met
   * - C2
     - A major-carry code change throws a glitch of 6.0 nV s and 205 mV (128 to 127) at tt.
     - minor
     - Charge dummies and drivers on both phases (L1). The glitch rows hold it at every corner.
     - glitch_impulse and glitch_peak
     - met
   * - C3
     - Supply ripple reaches VOUT through the switch gates, -21 dB at 1 MHz at full scale.
     - minor
     - The drivers run from fl_rail's filtered VDRV (L2). The datasheet still advises stopping CLK
       once awake.
     - supply_rejection at every corner
     - met
   * - C4
     - The op-amp's offset times a code-dependent noise gain moves the output's mid level by up
       to 5.3 mV over the mismatch samples at ss.
     - minor
     - None in the circuit. mc prints offset_span_mv and inl_se_lsb, and the datasheet reports
       their spread over the samples at both ss corners. Its systematic part is L6.
     - mc, with the datasheet
     - reported
   * - C5
     - The switch's on-resistance and the op-amp's open loop were quoted from design runs that
       the project does not hold.
     - minor
     - The ron and openloop benches run at every corner of the sign-off configuration, with
       stretch rows that print the plan's budgets. The README and this table quote them.
     - ron, openloop
     - met, except A0 at ff_hot (X1)
   * - C6
     - The start-up bench divided runs of three separate bias instances, so under mismatch the
       ratio spread from 0.94 to 1.06 with no start-up fault.
     - minor
     - One instance is run three times in one control block, and its reference is a forced start
       of that same instance. Over the same 20 samples at ff, 1.32 V, -40 C the ratio now lies
       within 1e-5 of 1 (``signoff sim`` of startup, schematic).
     - bias_startup_mismatch, 20 samples at ss_cold, and the fault startup_sense_gate against
       bias_startup
     - met
   * - D1
     - Extraction is capacitance only, so wire resistance in the legs is seen by no run. Legs
       leaving on the far edge would carry about 35 ohm more in alternate legs.
     - serious
     - Every arm returns down a side wire in the gap beside it, so every leg port leaves on the
       bottom edge. The layout script sizes each leg's top run for equal resistance and prints
       it: 12.78 to 12.91 ohm, and it stops past a 1 ohm spread.
     - ``make layout``, and the ladder rows of fl_ladder.toml
     - met
   * - D2
     - A ladder row with ideal ends measures a ladder that is unbalanced on purpose and passes a
       leg shortened by the whole on-resistance.
     - serious
     - The ladder bench loads the extracted core with the switch schematic. At tt with mismatch
       off the largest leg-weight error is 0.006% on the clean core, 0.18% with a leg shortened
       by the whole on-resistance and 0.09% with one unit at full length, against a 0.05% bar.
     - ladder_leg_weight, ladder_inl, ladder_dnl, and the fault ladder_unit_length
     - met
   * - D3
     - A fault reruns its row at every corner, so a fault aimed at a long row costs as much as
       that row.
     - minor
     - bias_pd_high aims at bandwidth, startup_sense_gate at bias_startup, miller_cap_length at
       stability_pm (one AC run a corner), seq_single_sync at seq_bench (Icarus) and
       ladder_unit_length at ladder_leg_weight (tt only), dummy_gate_phase at glitch_impulse (one
       transient a corner). None aims at mc, tb or a full sweep.
     - the CI wall time
     - met
   * - D4
     - With Cf at Rfb's VOUT end, the IOUT wire would run beside the arms at about three quarters
       of VIN and couple 3.5 to 5.8 fF.
     - minor
     - Cf sits at Rfb's IOUT end on the bottom edge beside the leg ports, with its top plate on
       IOUT, so the long wire beside Rfb is VOUT. A Metal4 VSS sheet covers the bottom band and a
       VSS side wire lies between the IOUT and VIN drops. The extraction (``make pex``) gives
       0.06 fF from VIN to IOUT and at most 0.002 fF from IOUT to a ladder node.
     - feedthrough at every corner, on the extracted ladder
     - met
   * - D5
     - Cf above 0.95 pF leaves too little bandwidth at ss_hot with slow passives.
     - minor
     - Cf is 0.94 pF (25 um x 25 um), raised from 0.5 pF and then 0.65 pF to hold the code-change
       glitch (L1, T1). Bandwidth is 6.1 MHz at ss_hot, and the op-amp's own compensation holds the
       margin at code 0.
     - bw and loop at every corner
     - met
   * - X1
     - At crossed corners the op-amp's open-loop gain falls under the plan's 60 dB: 58.5 dB at
       OUT = 0.15 V at sf, 1.08 V, 85 C, as at ff_hot (59.9 dB). The first stage's output window
       narrows at 85 C (L5). The glitch peak reaches 33.4 mV at ff, 1.32 V, -40 C. Every row of
       the specification holds at all 13 crossed corners (``make crossed``,
       doc/crossed_corners.md).
     - minor
     - None yet for the gain (L5). The glitch peak at the crossed fast cold corner is recorded, not
       cured; it meets 30 mV at the four sign-off corners.
     - ``make crossed``, opamp_a0_low, opamp_a0_high, glitch_peak
     - open, listed in signoff/pending
   * - M1
     - The model holds the op-amp's DC curve and one pole. Its two-tone IM3 is 7 to 15 dB below
       that of the same stimulus on transistors (twotone bench, extracted ladder) at every corner,
       -108.3 against -93.7 dBc at tt and -94.4 against -87.4 dBc at ff_hot, and thd gives a
       second harmonic of -66.6 dBc at 1 MHz at tt that the model lacks.
     - minor
     - None. Both figures are far below the stretch limit of -60 dBc. The datasheet quotes the
       transistor figure beside the model's and says which distortion the model leaves out.
     - im3 (model) and twotone (transistors) at every corner (``make datasheet``)
     - recorded
   * - M2
     - The model's agreement row compares the DC output only. The wake-up time constant, the
       gain-bandwidth and the clamp are extracted or fixed, but no run compares them with the
       transistors, so a wrong dynamic parameter would pass.
     - minor
     - None yet. The datasheet states what is compared. The planted fault miller_cap_length moves
       f_gbw from about 50 MHz to about 330 MHz at tt and is caught by stability_pm on the
       transistors, not by the model.
     - model_agreement at tt, ss_cold and ss_hot
     - recorded, stated in the datasheet
   * - L1
     - Any code change throws up to a quarter of full scale at VOUT, 205 mV at tt from 128 to 127
       and 251 mV from 0 to 255 with VIN at VCM, because the IOUT-side switches' charge is
       integrated on Cf.
     - serious
     - A charge dummy of half a switch on IOUT, gate on SB, beside every bit's switch. The
       sequencer gives D and DN, and each driver bit is one inverter from each, sized so that the
       gate that turns on leads (G1). Cf is 0.94 pF (T1). The worst of the eighteen steps is
       0.63 nV s and 24.6 mV (ff_hot), and the loop bench gives at least 73.5 degrees of phase
       margin with the dummies on IOUT.
     - glitch_impulse and glitch_peak at every corner, the fault dummy_gate_phase, stability_pm
     - met
   * - L2
     - Supply ripple reaches VOUT at -21 dB at 1 MHz at code 255, all through the drivers' supply.
     - serious
     - fl_rail: 104 to 127 kohm of rppd and 72 to 91 pF of PMOS gate in accumulation, a corner of
       16.8 to 18.2 kHz. VDD to VOUT at 1 MHz and code 255 is -53.7 to -59.0 dB.
     - supply_rejection at every corner, the skew bench's rail figures
     - met
   * - L3
     - IOUT leaves the ladder core on the edge opposite the switches, so a 216 um virtual-ground
       wire would run past the array, unseen by any extraction.
     - serious
     - IOUT, Cf and Rfb's IOUT head sit on the bottom edge beside the leg ports, and the long wire
       beside Rfb is VOUT (D4).
     - feedthrough on the extracted core, ``make pex``
     - met
   * - L4
     - Only the arms lie under metal, 97.7% under their return straps, so arms and legs shift by an
       amount that no model sees.
     - serious
     - No metal crosses any resistor body. Every gap between units holds an identical stacked
       Metal2 and Metal3 wire, used or tied to VSS, and the layout script prints every unit's
       cover and stops if two units differ by more than 0.1 percentage points.
     - ``make layout``
     - met
   * - L5
     - The op-amp's first stage leaves saturation at ff_hot, Xcascode_nn by 97 mV and the mirror by
       25 mV, and the netlist's comments said otherwise.
     - serious
     - Four attempts, the last a folded stage that met the margin but multiplied the random offset
       five times (O1). The telescopic stage is kept and its comments corrected. The smallest
       margin is -97 mV at ff_hot and 1.6 mV at ss_cold.
     - opamp_saturation (openloop), opamp_a0_low and opamp_a0_high
     - open, listed in signoff/pending
   * - L6
     - The output's mid level moves with code, up to 4.8 mV over the mismatch samples at ss_hot,
       and a systematic part comes from the first stage's offset.
     - minor
     - The systematic part is held by the offset_span row on the func bench, mismatch off. It
       spans 0.61 mV at tt and 2.67 mV at ff_hot against 0.5 mV, set by the saturation loss of L5.
       The datasheet gives the leak over the 40 mismatch samples at each ss corner against code,
       off(c) = mid(c) - mid(0). At worst it is -33.7 dBc against a full-scale tone (ss_hot, code
       235) and +0.5 dBc against the signal at code 1, because the noise gain already steps from 1
       to 1.33 at code 1 (sign-off run of commit 64f2ccc, extracted ladder, op-amp schematic).
     - offset_span at every corner, mc's offset_span_mv, and the datasheet's carrier-leak table
       from mc's code sweeps (``make datasheet``), whose reader is checked by
       tests/test_datasheet.tcl
     - open, listed in signoff/pending
   * - L7
     - VOUT rises up to 156 mV above VCM during the wake count at ss_cold, while the op-amp starts
       against the clamp, and the datasheet said that VOUT was held.
     - serious
     - CLAMP enters fl_opamp. While it is high, both output devices are off behind drain-side
       switches, stage1 is tied to the mirror's diode node and Cc's output plate is parked on INP.
       VOUT stays within 1.36 mV of VCM at every corner and WAKE = 3 or 15, and within 1.18 mV
       after a supply ramp. wake_time stays 1.78 to 1.80 us at WAKE = 15, so the top legal WAKE
       stays 15. The datasheet's power-down text is corrected (SB stays high, VIN sees 20 kohm).
     - wake_hold, wake_hold_low and ramp_wake_hold at every corner, wake_time
     - met
   * - L8
     - The review table was stale, and func was credited with showing that WAKE = 3 has settled.
     - minor
     - C2 to C4 are updated. The wake_low bench wakes the whole macro at WAKE = 3 at every corner:
       0.57 to 0.60 us to 1 LSB.
     - wake_time_low at every corner
     - met
   * - L9
     - ``make tb``, ``make mc`` and ``make model`` stop on a fresh clone with no layout, the
       README gives no run times, and a model deck wired D7 first silently runs as code 1,
       because the datasheet lists D[7:0] without the model's port order.
     - serious
     - Every simulating target depends on the layout and the sequencer it simulates. The README
       gives each command's run time with the run and the JOBS it came from, and what a working
       ``make tb`` prints. The datasheet gives the model's port order by position, the paths
       where ``make model`` leaves the compiled model and its card, and a deck that was run
       exactly as printed.
     - .ci/run from a clean clone, and tests/test_model_ports.tcl, which holds the datasheet's
       port table and deck to the module's port list
     - met
   * - L10
     - The datasheet leaves out the operating temperature range, a definition of the corners
       that every table names, the test conditions beside the results, the active current at
       any corner but tt and any limit on the logic pins.
     - minor
     - An operating-conditions section gives the supply, temperature, input, common-level and
       load conditions, the 40 us of settled supply before PD falls, the testbenches' source
       impedances and edges, and the rules for CODE, DB, PD, CLK and WAKE. The corners are
       defined once, in a table written from the locked corners. The supply-current table gives
       the active and power-down current with each block's share at every corner.
     - the datasheet's corners and supply-current tables (``make datasheet``: iact at every
       corner, ipd at tt, ss_cold and ss_hot, ipd at ff_hot from the sign-off run), checked by
       tests/test_datasheet.tcl
     - met
   * - P1
     - A full-scale step with signal can never meet a peak limit taken against the settled value.
     - serious
     - The full-scale steps run with VIN at VCM, and the major carry at VCM and VCM - 0.2 V.
     - glitch bench
     - met
   * - P2
     - In the dB-linear mode, "every step attenuating" fails on a perfect circuit, because
       D = round(256 x 2^(-k/12)) repeats from k = 51 (13 at k = 51 and 52, 8 at k = 59 to 61), and
       the gain at k = 0 is -0.12 dB (255/256 and the 200 ohm source), outside 0.1 dB of 0 dB.
     - serious
     - seq_bench checks the decoder against the formula exactly, at every k with each value of
       CODE[7:6]. The db bench wakes the whole macro in the dB mode and holds the gain at k = 0 to
       35, relative to k = 0, within 0.05 dB of 20 log10(D_k / D_0), and counts steps whose swing
       grows by more than 0.01 LSB. Most of the error comes from the 10 ohm VCM source, whose
       off-leg and load current offset the swing by about 0.2 mV: the db deck at tt gave 0.037 dB,
       and a copy of it with Rcm at 0.01 ohm gave 0.003 dB (design runs, extracted ladder, other
       blocks schematic).
     - db_gain_error and db_rising_steps at every corner, seq_bench
     - met
   * - P3
     - Holding the output stage alone lets stage1 slew open loop and Cc carry it into VOUT.
     - serious
     - CLAMP holds stage1 and both output devices and parks Cc (L7).
     - wake_hold
     - met
   * - P4
     - fl_rail's capacitor was sized from the wrong side: 255 to 0 draws about 1.6 pC.
     - serious
     - 72 to 91 pF. A PMOS gate in inversion tunnelled 0.33 uA at ff_hot and dropped VDRV by
       157 mV, so the gate sits in accumulation: 14.0 nA at ff_hot. A change from 255 to 0 draws
       0.57 to 0.96 pC (code_charge bench) and droops VDRV by 8.0 to 10.5 mV (skew bench,
       schematic). The first 35 to
       45 pF behind 230 kohm drooped 198 mV under a gain ramp at one code every 100 ns and missed
       the static output by 0.76 LSB at ss_cold, so R halved and C doubled: 115 mV and 0.29 LSB.
     - rail_tunnelling at ff_hot, pd_current, code_ramp_error at ss_cold and ff_hot
     - met
   * - P5
     - Two inverters in a chain put S about 1 ns after SB.
     - serious
     - The sequencer gives D and DN, and each driver bit is one inverter from each.
     - seq_bench (DN is the complement of D), glitch rows
     - met
   * - P6
     - A mantissa table of 8-bit entries rounds twice and decodes 86, 61 and 9 where the formula
       gives 85, 60 and 8.
     - minor
     - The entries carry two fraction bits (quarters of a code), so every k decodes to the formula.
     - seq_bench; fault seq_mantissa_entry (one entry rounded to a whole code) against it
     - met
   * - P7
     - The terminator's VCM device had no supply port.
     - minor
     - fl_switches takes VDRV.
     - ron, ladder
     - met
   * - P8
     - After a supply ramp VDRV lags by several RC.
     - minor
     - The datasheet requires VDD settled for 40 us before PD falls. The ramp bench ramps VDD over
       10 us and takes PD low 40 us later: VDRV lies 2.5 to 23 mV under VDD then, and the wake-up
       takes 1.77 to 1.80 us.
     - ramp_wake_time and ramp_wake_hold at every corner
     - met
   * - P9
     - The ron row drove the gates from an ideal VDD.
     - minor
     - ron drives the gates from the drivers on fl_rail. The rail drops 0.1 to 18 mV under the
       drivers' and switches' leakage, Ron is 74.1 ohm at tt and the leg shift 55.0 ohm at ss_hot.
     - switch_ron, switch_leg_shift
     - met
   * - G1
     - Drivers whose S and SB cross VDRV/2 within 50 ps leave each leg floating for about 100 ps,
       because the switches turn near VCM + VTH, well above VDRV/2. The glitch peak was 36.6 mV at
       tt and 63.9 mV at ff_hot.
     - serious
     - The gate that turns on leads by 219 to 360 ps at VDRV/2, so the IOUT device takes the leg
       before the VCM device lets go. Nine driver and dummy sizes were run
       (doc/failures/glitch-gate-crossing.md). The advance alone does not set the glitch, because two
       recorded sizes that led by 324 and 373 ps peaked at 66 and 45 mV at ff_hot, so the plan's
       50 ps budget was dropped. The skew bench prints the smallest and largest advance (lead_ps and
       lead_max_ps), and no row holds them.
     - glitch rows
     - met
   * - T1
     - The glitch rows held only for D and DN edges that arrive together. The sequencer made D
       through an AND-type path and DN through a NAND-type path, and the routed block put up to
       49.0 ps between them (slow Liberty corner, bit 7).
     - serious
     - D and DN leave the sequencer from flops of their own on the same clock edge, each through
       one two-input gate of two stages and an output buffer of the same cell, so CODE is loaded at
       the rising edge of CLK. The flow gives at most 34.5 ps (slow corner, bit 5) and 12.3 ps at
       the fast corner. The glitch bench runs its six steps with DN aligned, 35 ps late and 35 ps
       early. With DN late the step from 0 to 255 still peaked at 43.3 mV at ff_hot, so Cf was
       raised to 0.94 pF and the rising S inverter's PMOS to 0.7 um (doc/failures/glitch-dn-skew.md,
       six recorded attempts). The worst of the eighteen steps is then 24.6 mV and 0.63 nV s at
       ff_hot, and at most 25.7 mV at the crossed corners (doc/crossed_corners.md).
     - glitch_impulse and glitch_peak at every corner, dn_skew_cover, the fault seq_dn_inverter,
       seq_bench
     - met
   * - T2
     - A gain ramp at one code a clock period drains VDRV, and no row or datasheet line says which
       code rate the rail supports.
     - minor
     - The code_ramp bench steps the analog core from 0 to 255 at one code every 100 ns with VIN at
       VCM - 0.2 V and compares VOUT at the end of each step with the static VOUT of that code.
       With the rail of 230 kohm and 35 to 45 pF it missed at ss_cold (0.757 LSB, 198 mV of droop),
       so the resistor was halved and the capacitor doubled (doc/failures/rail-code-rate.md). The
       datasheet gives the charge per code change, the droop at every corner and the sustained rate
       of full-scale changes.
     - code_ramp_error at ss_cold and ff_hot, ``make datasheet`` (code_ramp at tt and ss_hot,
       code_charge at every corner)
     - met
   * - T3
     - The op-amp's first stage is out of saturation at three of the four corners, and its
       systematic offset moves the output by 0.54 to 2.67 mV over the codes.
     - serious
     - A fifth attempt, the folded stage with its mirror built from series-connected 0.13 um
       fingers, met the saturation, systematic offset, gain, noise and stability rows in its last
       step, but missed THD at 1 MHz at ss_hot and ff_hot and raised the largest random offset over
       40 samples at ss_cold from 3.50 to 6.21 mV, so it was not kept
       (doc/failures/opamp-stage1-window.md). The telescopic stage stays.
     - opamp_saturation, offset_span, opamp_a0_low at every corner
     - open, listed in signoff/pending with five recorded attempts
   * - T4
     - The plan's 50 ps budget for S and SB was wrong, because the switches and the dummies turn
       near VCM + VTH.
     - minor
     - The driver_skew row was dropped. The skew bench prints the advance of the gate that turns on
       (lead_ps and lead_max_ps, 219 to 360 ps over the bits, both edges and the four corners), and
       the glitch rows judge the hand-over.
     - glitch_impulse and glitch_peak at every corner
     - met
   * - T5
     - The macro is not signed off, because the op-amp's two project rows are gating and missed.
     - minor
     - None beyond T3. The last line of ``signoff run`` on the macro's configuration stays
       SIGNOFF OPEN, and the README says so.
     - ``signoff run signoff/fulcrum_ladder.toml``
     - open, listed in signoff/pending
   * - V1
     - A plain pair into a mirror cannot give the first stage's gain: A0 would be about 45 to 49 dB.
     - serious
     - The gain path stays cascoded. The telescopic stage is kept, and the fifth attempt was a
       folded cascode stage.
     - opamp_a0_low and opamp_a0_high at every corner
     - opamp_a0_high met, opamp_a0_low 59.9 dB at ff_hot, listed in signoff/pending
   * - V2
     - A long-L mirror at the output NMOS's density sits below the saturation floor at ff_hot.
     - serious
     - The fifth attempt built the mirror from series-connected 0.13 um fingers. A stack needs
       about 0.25 V at its drain against 0.18 V for one finger, so it kept its margin only when
       the PMOS cascodes were dropped and the output NMOS narrowed, which cost THD.
     - openloop's sat_margin_mv, recorded in doc/failures/opamp-stage1-window.md
     - recorded, not kept (T3)
   * - V3
     - A large mirror or output gate adds a pole near the loop's crossover.
     - serious
     - In the fifth attempt the loop bench gave the mirror's pole at 3.3 times the crossover at
       code 0 at ss_cold and 4.8 times at ff_hot. The kept telescopic stage has no such mirror, and
       its output device stays short.
     - stability_pm and stability_gm at every corner; the fifth attempt's loop runs as recorded
     - met for the kept stage
   * - V4
     - The glitch rows leave a window of about 20 ps either way for a D-to-DN difference.
     - serious
     - As T1. The flow prints every bit's difference at both Liberty corners, and the glitch bench
       applies the largest, rounded up, in both directions at every corner. The wires from the
       sequencer to the drivers belong to the analog top, which is not assembled yet.
     - glitch rows, dn_skew_cover
     - met
   * - V5
     - The plan's CI time did not close on a slower machine.
     - serious
     - The README's CI time table gives each part's core-minutes of user time from the final CI
       run against the plan's budgets. The code ramp runs at two corners.
     - the CI time table in the README
     - met on this machine; no 2-core run was made
   * - V6
     - The code-rate row has little margin at ss_cold.
     - minor
     - The row missed with the first rail (0.757 LSB at ss_cold), and the rail's resistor halved
       and its capacitor doubled, as planned (T2).
     - code_ramp_error at ss_cold and ff_hot
     - met
   * - V7
     - A window on the drivers' advance would pass recorded bad drivers.
     - minor
     - The advance is printed, not held (T4).
     - glitch rows
     - met
   * - O1
     - A folded first stage with a 3.6 um / 0.13 um mirror met the saturation margin and cut the
       systematic offset to 0.1 mV, but the span of the output's mid level over 40 mismatch
       samples at ss_cold reached 24.1 mV, and the output noise rose to 126 uVrms.
     - serious
     - The folded stage is not kept (L5). The mismatch sweep keeps VIN's return to VCM between
       its two levels, which the folded stage needed to converge.
     - mc's offset_span_mv, output_noise
     - recorded
