Design review
=============

The timephase architecture was read against the timephase specification by reviewers who had no part in it. They worked each case by hand and with the kit's model parameters, and no circuit was simulated for the review itself. A second reading of the architecture added cases 10 and 11.

The first transistor cut changed the architecture in five places: the PTAT mirror's diode side (case 10), self-cascoded PMOS branches in the PTAT source and the DAC in place of LV cascodes with a separate bias, a start-up released by a copy of the mirror current, a clamp that compares a DAC sense current with a PTAT pull-up, and the core's common-gate stages, cascode replica and follower sizing. A reviewer who had no part in the cut read the specification, the changed architecture and the cells, and ran every testbench on the schematic at tt, slow_cold, fast_hot and eight crossing corners (ss at 1.14 V and 85 C, ff at 1.26 V and 0 C, ff at 1.14 V and 85 C, ss at 1.26 V and 0 C, ss with bcs passives, ff with wcs passives, sf and fs at 1.14 V and 0 C). Cases 12 to 15 come from that review. No serious fault was found, and no locked row failed at any of those corners.

A second review of the first cut read the cells and testbenches and ran them at the three corners and at crossings. Its cases 16 to 21 each became a repair with a project row, and the servo hold and servo compliance changed the architecture, so they were reviewed again. A reviewer who had no part in the repairs read the specification, the changed architecture and the cells, and ran the testbenches with the core extracted at the three corners and at crossings, with IB2 swept, stepped and ramped at codes 0 and 15 (cases 22 to 26).

The plan beyond the specification (range mode, drawn macro and quadrature generator) was read by a reviewer who had no part in it, against the specification and the built cells, with the measured figures (cases 27 to 31). Its findings on the macro and the quadrature generator are kept here with the fix that the plan adopted, and their rows come with that work.

A third review ran the landed circuit with the core extracted at the three corners and at five crossings (ff at 1.14 V and 85 C, ss at 1.26 V and 0 C, ss MOS with bcs passives and wcs npn at 1.14 V and 0 C, ff MOS with wcs passives and bcs npn at 1.26 V and 85 C, ss at 1.14 V and 85 C), over all 16 codes (cases 32 to 34). The fix of case 32 changed the core's bias mirror, so it was reviewed again by a reviewer who had no part in it (cases 35 onwards).

Two changes were made to the core after the four blocks were drawn: a 20 fF lead capacitor from in to out with R retrimmed for 2.00 MHz at tt, and a second 1 pF decoupling capacitor on biasf. A reviewer who had no part in them read the specification, the architecture, the earlier reviews, the core's cell and the design notes, and worked cases 39 to 49 in a copy of the project. The layouts were built, DRC, LVS and extraction were run on the core and the macro, and signoff sim was run 20 times. Those runs covered the ac response with the lead and with the lead cancelled by an ideal replica at tt, slow_cold, fast_hot and one crossing, tuning at two crossings, the whole macro in range_high, supply ripple, the model, start-up, the bias faults, a code step and noise. The testbenches written for the review are not committed. Figures marked as the project's last run were read from its report and run folders and were not rerun. Cases 39 to 49 come from that review, and the fixes of cases 39, 40, 41, 43 and 45 were made after it.

A fourth review ran the drawn macro and its range mode from a copy of the project, with all four blocks extracted, at the three corners and at five crossings, and the whole extracted macro with its straps in range_high (cases 50 to 53). Its fixes changed the core twice. The first change gave the common-gate bias stack its headroom and filtered the cascode gates, and a reviewer who had no part in it ran the startup, headroom, bias_fault, ac, ripple and tuning testbenches and review decks of its own on the extracted core at the three corners and at the 1.14 V crossings, against the commit before it (cases 54 to 58). The second change, made after that review, replaced the cascode filter, switched a second lead in with range_high and moved capacitance between the fixed and first capacitor sections, and a second reviewer who had no part in it ran the whole extracted macro at six crossings, tuning, ripple, start-up and bias faults on the extracted leaves at the corners and two crossings, and a tuning run with both range pins high, against the commit before the change (cases 59 to 67). The fixes of cases 60 and 62 were made after that review, together with a PMOS in parallel with the cascode filter's NMOS pair, because the NMOS pair alone let the supply current peak at 2.41 times its value during the fast IB2 ramp at fast_hot (doc/design_notes.md, section Margins at 1.14 V). A PMOS that shorts the second lead's capacitor outside range_high came last, because lead_high, held by leakage alone, made operating points fail in the release run. Those last changes were checked by the runs named in the design notes and were not reviewed again.

Each fix below is in the circuit or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At tt and code 5 with R = 41 kOhm, the 90 degree crossing sits 6 to 11 % below the ideal pole (common delays, source leak, junctions on X, base currents), so f_o lands at 1.79 to 1.88 MHz against the 1.90 MHz floor.
     - serious
     - R is trimmed on the whole circuit for a measured crossing of 2.00 MHz at tt.
     - ``ac`` at tt, row main_typical
   * - 2
     - A 10 MOhm source from a 0.65 V input pin draws 65 nA, 5 % of Io at code 5 and 10 % at code 0, which moves the code-0 pole and the drift.
     - serious
     - The bench source is a cascoded current output, 100 MOhm and 30 fF, leaking 0.5 %.
     - ``tuning`` and ``drift``
   * - 3
     - Above f_o the gain is near +1, so ripple on any bias net that feeds both the follower bias and the DC source reaches the output twice. The planned bias nets summed to 3.4 to 6 uA/V against 3 uA/V.
     - serious
     - The bias-mirror and PTAT mirror gates are decoupled to vdd by about 1 pF, C_BC of Q1 and Q2 faces a ground-referred node, and a weighted budget of 20 fF keeps 5 fF for wire.
     - ``ripple`` at every corner, row supply_ripple
   * - 4
     - At fast_hot the pole is near 2.45 MHz and the PMOS are slowest. A direct mirror at L = 0.8 um and the Miller term of C_BC put the phase at 2 f_o at 48.6 to 49.9 degrees against 49.
     - serious
     - The delay budget is set at fast_hot, with short mirrors, a common-gate stage under Q1 and Q2, and a direct path no slower than the integrator path.
     - ``ac`` at fast_hot, row phase_2fo
   * - 5
     - A transient at the deck's own f_o reads 90 degrees whatever f_o is, so a 33 % error of R at one corner passed every corner row.
     - serious
     - The ``tran`` bench runs at a fixed 2.0 MHz carrier, and its phase must lie within 65 to 115 degrees.
     - ``tran`` at every corner, row main_corners
   * - 6
     - With ibias open the servo turns off and I_PTAT flows into the base of Q4g, which then asks for about 1 mA. The PMOS copies saturate near 0.3 mA from the supply shared with the decimator.
     - serious
     - A bias-present clamp holds B3 at vss while IB2 is missing, and is off in operation.
     - ``bias_fault``, rows bias_open and bias_half
   * - 7
     - VBE was taken as 0.80 V, where the kit gives 0.72 V at slow_cold and 0.58 V at fast_hot for 1.3 uA.
     - minor
     - Pin levels and headroom use the kit's values.
     - operating point in ``ac``
   * - 8
     - With a signed maximum, a drift of -5 % passes a limit of 4 %.
     - minor
     - drift_pct is the largest absolute deviation from the 27 C value.
     - measurement tests with a negative deviation, ``drift``
   * - 9
     - The mismatch estimate left out the PMOS mirrors, which add 3.7 % each at W L = 1.2 um2.
     - minor
     - The estimate includes them. gain_flatness_mismatch is still predicted unmet and stays on the pending list with its figure.
     - ``ac`` with 30 samples, row gain_flatness_mismatch
   * - 10
     - With the PTAT mirror's diode on the 1-unit side, a 1 % rise of the current in the 8-unit device raises the base by VT (1 + ln 8) / 100 and the 1-unit current by 3.1 %, so the loop gain is +3.1 and the operating point cannot hold, although .op finds it.
     - serious
     - The PMOS diode sits on the collector of the 8-unit device with R, and the 1-unit device is diode-connected and drives the common base, which gives a loop gain near 0.32.
     - ``startup`` at every corner
   * - 11
     - Codes 0, 5 and 15 read the same IB1 with code[0] and code[2], or code[1] and code[3], swapped, so a wrongly wired DAC passes every locked row.
     - serious
     - The ``tuning`` bench also holds f_o at codes 1, 2, 4 and 8 to 0.5 + 0.1 code times f_o at code 5. A planted swap of code[0] and code[1] must fail it.
     - ``tuning``, rows tuning_code1 to tuning_code8, and the planted code-swap fault
   * - 12
     - At slow_cold and code 15 the startup bench stopped with timestep too small near 9.8 us. While vdd is below about 1.0 V, Q4g saturates and holds the core's bias node at 7 mV, and the core then snaps on within 0.1 us. The locked start-up row runs code 5 only, so the case was not seen.
     - minor
     - A 5 ns step in the startup bench. A project row holds codes 0 and 15 as well.
     - ``startup``, rows startup and startup_code_ends
   * - 13
     - With the host sink off and its 10 MOhm left on ibias, 59 to 102 nA still flow, while the clamp released at 30 to 60 nA. Io stayed at 99.8 % and the shifter drew 0.84 of its current in operation.
     - minor
     - The clamp's compare device is 2x the sense diode instead of 8x, which puts the threshold near 0.1 to 0.2 IB2 and keeps a margin of 2.6 at 0.5 IB2.
     - ``bias_fault``, row bias_leak
   * - 14
     - The loop bench built ptat_source without the top-level trim of R, so Io was 2.2 % high in the circuit whose margin was judged. A model bench that runs the blocks alone would inherit a 1 degree error at 2 f_o.
     - minor
     - The trimmed length is the default of the subcircuit, and no instance overrides it.
     - ``loop``
   * - 15
     - With one unit per follower device, the phase at 2 f_o at fast_hot was 51.1 degrees and the worst mismatch sample 5.71 dB. Two units gave 50.7 degrees and 4.32 dB in the review's run, against a 49 degree floor.
     - minor
     - Two units per follower device, as the architecture has it, kept as the second recorded attempt on gain_flatness_mismatch.
     - ``ac`` at fast_hot and the 30-sample run
   * - 16
     - With the host sink removed the clamp holds B3 at 2 mV. When IB2 then ramps from 0 to 1.3 uA over 100 us, the clamp lets go at 0.10 to 0.15 IB2 while the servo gate is near 0.38 V. Q4g conducts 34 to 63 uA and the supply peaks at 244 uA (slow_cold) and 410 uA (tt) against 22 to 25 uA in operation.
     - serious
     - A servo hold (an inverter on the clamp's pull-up net and a PMOS on the servo gate) pulls the servo gate to vdd while the clamp holds, so the loop leaves the clamp from low Io. The 10 us ramp peaks at 1.09 to 1.28 times the current in operation and the 100 us ramp at 1.00.
     - ``bias_fault``, rows bias_ramp_fast and bias_ramp_slow
   * - 17
     - At ss, 1.14 V and 85 C, code 0, the 0.4/1 um servo needs a 0.97 V gate to carry 3.17 uA at 45 mV, and the IB2 source falls into triode. The loop gain at 1 kHz drops to 5.3 dB with typical passives and -0.6 dB with res bcs, and the code 0 tuning error reaches +3.2 and +5.7 %.
     - serious
     - Servo 0.8/1 um. Its gate stays at 0.39 to 0.65 V, the IB2 source keeps 0.49 V, and the loop gain at 1 kHz is 46 dB or more at that crossing.
     - ``loop``, rows loop_gain and loop_gain_hot
   * - 18
     - Over 30 samples at tt, f_o at code 5 spans 1.16 to 3.66 MHz, the phase at the 2.0 MHz carrier 59 to 123 deg with 5 samples outside 65 to 115 deg, and the DC output current -864 to +745 nA.
     - serious
     - Qa:Qb of 4:32 and a loop of 4, 32, 32 and 4 units in common centroid, which cut the chain's share of Io to a sigma of 7.4 %. The core's own path-gain mismatch still leaves 2 of 30 samples outside, so the row stays pending with three attempts. The DC output spread is stated in the README.
     - ``tran`` with 30 samples, row main_mismatch, and iout_dc_na of ``ac``
   * - 19
     - At fast_hot the diode-side cascodes of the core's mirrors run in triode (0.118 V against a VDSAT of 0.178 V at code 5), and at slow_cold the gate-stack source xmgatebias does (0.107 V against 0.120 V at code 5, -17 % of current at code 15).
     - minor
     - Replica 0.3/0.5 um and gate-stack NMOS 32/0.4 um, which put xmgatebias in saturation and raise the worst margin from -121 to -45 mV. A margin of 50 mV is out of reach on the diode side, where the main device and its cascode share one VSG of 0.31 V at fast_hot against VDSAT of 0.145 and 0.14 V. The row stays pending with three attempts.
     - ``headroom``, row headroom
   * - 20
     - ``make`` on a fresh clone ended in an error, because the ac run included the pending 30-sample row.
     - minor
     - The main job runs the ac testbench at tt without the mismatch run.
     - ``make`` from a fresh clone
   * - 21
     - Codes 0 to 15 span 0.82 to 3.22 MHz at slow_cold and 1.25 to 4.89 MHz at fast_hot, as the RC product moves by -18 and +24 %.
     - moderate
     - None in the circuit, because the ratio law of the code is specified. The range at each corner is stated in the README.
     - ``tuning`` at every corner, stretch rows tuning_range_low and tuning_range_high
   * - 22
     - With the core extracted, the operating point at fast_hot failed at codes 4 and 15, on the first op and after a reset, with a singular matrix at the Q3g bases. The tuning, bias_fault and headroom testbenches gave no figure there. A 1 Tohm shunt on every node only moved the failure to other codes. The same netlist without the four zero-current dummy npn13G2 converged.
     - serious
     - A .nodeset on the PTAT mirror gate, the common base and B3 in the fixtures, in place of the shunt. The ac testbench then converges at every code 0 to 15 at tt, slow_cold and fast_hot, and a whole run gives every figure.
     - ``ac`` over codes 0 to 15 at each corner, and every row at fast_hot
   * - 23
     - The headroom row misses at every corner (-35.6 mV at tt, -45.3 mV at slow_cold, -36.5 mV at fast_hot), and the comment on xmgate claimed 0.2 V for xmgatebias where it keeps 0.093 to 0.157 V at slow_cold.
     - moderate
     - The row is listed in signoff/pending with its best figure and three attempts, and the comment gives the real margin.
     - ``headroom``, row headroom
   * - 24
     - Over 30 samples at tt the carrier phase spans 62.4 to 113.3 deg with 2 samples outside 65 to 115 deg. Io spreads by 7.3 %, worth 4.1 deg, and the rest tracks the gain error (r = 0.63), so the core's path-gain mismatch sets it.
     - moderate
     - Listed in signoff/pending as unmet, with three attempts in doc/design_notes.md. Only better matching in the core would reach it, as for gain_flatness_mismatch.
     - ``tran`` with 30 samples, row main_mismatch
   * - 25
     - At code 15, after the clamp has held, IB2 returning over 3 us gives a supply peak of 2.22 times the current in operation at tt and 2.35 times at ss with bcs passives, 1.14 V and 0 C. The 10 us ramp of bias_fault gives 1.95 at tt and 2.80 at slow_cold at code 15. The peak lies above twice the operating current for 22 to 32 ns and carries 3.5 to 3.8 pC, B3 overshoots by at most 13 mV and Io by at most 1.7 times.
     - minor
     - None in the circuit. The excess is the charge that the core's bias and cascode decoupling take as the core turns on, not a runaway, and it is over within 0.1 us. The locked project rows hold code 5, where the 10 us ramp peaks at 1.28 times at most.
     - ``bias_fault`` at code 15, run by hand (``signoff sim signoff/timephase.toml bias_fault --at code=0,15``)
   * - 26
     - The README and signoff/pending still described the first cut, with no block drawn and schematic figures.
     - minor
     - Both describe the extracted core, with the figures of the whole run.
     - README results table, signoff/pending
   * - 27
     - A range made by cutting IB2 raises Io. slow_cold needs range_high for 4 MHz, and at codes 13 to 15 Io reaches 3.0 to 3.3 uA, where the supply ripple extrapolates to 3.5 to 3.85 uA/V and the gate-stack source's margin to -63 to -70 mV.
     - serious
     - The range pins switch capacitance at X (about 2.5, 4.0 and 6.4 pF), so Io, ripple, headroom and power stay where they were judged. The phase at 2 f_o is judged over every in-band setting.
     - ``tuning`` over 48 settings, rows band_low_end, band_high_end, band_phase_low, band_phase_high, band_gain, range_low_ratio and range_high_ratio
   * - 28
     - Section A's DC output error moves section B's pole with section A's code. A one-sigma chip (360 nA at code 5) trimmed at code 5 reads +12.9 deg of quadrature error at code 15 and -7.8 deg at code 0, and at 1 MHz some chips cannot be trimmed.
     - serious
     - A slow DC servo holds section B's input at its Io by steering section A's DC source, and the trim absorbs the residual.
     - servo stability and start-up, and quadrature error after trim at codes 0, 5 and 15 of section A, with the quadrature generator (pending key quadrature)
   * - 29
     - Trim coverage or step, not both. A 1 MHz carrier on a fast_hot chip and a 4 MHz carrier on a slow_cold chip need 15.4 : 1, where code and an IB2 range give 7.4 and a trim of 20 % gives 1.5.
     - serious
     - Capacitor ranges of 0.625 and 1.6 (10 : 1 with the code) and a trim of 0.8 to 1.2 on section B's IB2 in 2.5 % steps.
     - trim search at 1, 2 and 4 MHz at every corner, with the quadrature generator (pending key quadrature)
   * - 30
     - The PTAT resistor fault escapes once the source is drawn. The patch edits only the schematic's leg length, and LVS does not compare resistor bodies, so model_fo stays at 2.004 MHz.
     - serious
     - The layout takes the leg length from the same value as the schematic, the fault rebuilds the layout, and a small own check holds the extracted R to the schematic's.
     - ``make layout`` builds the legs from the schematic's lres. The planted fault ptat_resistor_length rebuilds the layout and fails model_fo, ptat_leg_uncorrected fails the row ptat_resistor of signoff/ptat_source.toml (benches/resistor.py), and the pending row ptat_resistor_body, whose reason starts with 'tool:', says why that row stands in for LVS
   * - 31
     - Section B's power was under-counted. It adds the I path (2 Io), IB1, IB2 with its sense, its DAC reference and a PTAT copy, about 46 uW at code 15, so the generator draws about 92 uW, not 78 uW.
     - serious
     - Each section is budgeted at about 11 Io + IB1 + 4.5 uA, and a power row of 120 uW holds the generator.
     - power row of the quadrature generator (pending key quadrature)
   * - 32
     - The ripple row names no code, so it holds at every code. At code 15 the ripple to out reached 2.81 uA/V at slow_cold and 4.01 uA/V with ss MOS, bcs passives and wcs npn at 1.14 V and 0 C (3.02 uA/V already at code 11), peaking near 5 MHz. Io itself carried 1.3 uA/V at 1 MHz and 2.0 uA/V at 5 MHz there, and above f_o the core passes bias ripple to out twice.
     - serious
     - The copies of the bias mirror take their gate through a 0.3/2 um PMOS resistor into the 1 pF decoupling capacitor, so ripple on Io (the PTAT source's and the current through Q4g's collector capacitance) no longer reaches them. The worst of codes 5 and 15 fell to 2.00 uA/V at slow_cold and to 2.91 uA/V at that crossing, where the PTAT source's share fell from 1.74 to 0.19 uA/V. The rest is the extracted core's own, mainly the capacitance of biasf and the cascode net to vss.
     - ``ripple`` at codes 5 and 15 and at the band ends, rows supply_ripple, ripple_codes and ripple_band_ends. ``ripple_path`` and ``ripple`` at the crossings (doc/crossings.md)
   * - 33
     - The phase at 2 f_o sits 1.8 to 3.3 deg below the ideal 53.13 deg at every code, corner and crossing: 50.25 to 51.04 deg at tt, 49.82 deg at fast_hot and code 15, and 49.80 deg at code 15 with ss MOS, bcs passives and wcs npn at 1.14 V and 0 C. In range_high at fast_hot the lowest in-band setting gives 49.07 deg.
     - moderate
     - Three attempts on the direct path gained 0.01 to 0.8 deg each, at a cost in mismatch, gain flatness or f_o, and none was kept (doc/design_notes.md, section "Attempts on unmet limits"). Removing the bench's source capacitance or the next stage's follower gave about 0.5 deg each, so most of the excess lies in the node poles that the specified source and load set at in and out. The stretch row stays on the pending list.
     - ``ac`` at codes 0, 5 and 15, stretch row phase_2fo_codes. ``tuning``, rows band_phase_low and band_phase_high
   * - 34
     - ``signoff run --release`` on signoff/timephase.toml ended in SIGNOFF FAIL on gain_flatness_mismatch, headroom and main_mismatch, and only the first carried out_of_reach.
     - moderate
     - A fourth headroom attempt, a direct mirror whose diode side shares no VSG with a cascode, gave -34.5 mV on the schematic but broke the direct path's gain (1.9 to 3.0 dB) and was not kept. headroom and main_mismatch carry out_of_reach with three records each in doc/attempts/.
     - ``signoff run signoff/timephase.toml --release``
   * - 35
     - The gate filter's resistance follows the overdrive of its PMOS, so it spans 0.44 MOhm at slow_cold and code 15 to 0.11 MOhm at fast_hot and code 0, and its pole 0.32 to 1.52 MHz. At fast_hot and code 0 the pole lies above f_o (1.26 MHz), where the filter no longer cuts the ripple on Io.
     - moderate
     - The cell comment and doc/design_notes.md give the range. A longer device would triple the gate capacitance to vss on biasf, which costs more ripple than it saves, so only a larger decoupling capacitor would lower the pole. The ripple rows held at every corner with the filter as it was. Once the four blocks were drawn, a second 1 pF on biasf (2 pF in all) was added for case 37, and it lowers the pole to 0.16 to 0.75 MHz, below f_o at fast_hot and code 0 as well.
     - ``ripple`` at codes 5 and 15 and at the band ends, rows supply_ripple, ripple_codes and ripple_band_ends
   * - 36
     - The core's copies now lag the diode after a code step. For code 0 to 15 the DC source's copy settles to 2 % in 1.66 us at slow_cold, 0.79 us at tt and 0.56 us at fast_hot, against 0.57, 0.43 and 0.35 us for the diode. The real-number model applies Io to the DC source and the integrator feed at once, so its code-step record no longer describes the transistors.
     - moderate
     - The model leaves the gate filter out, as the README states, and the record of ``make model-settle`` holds for the model alone. The code is static in use, and no row judges a code step.
     - signoff/pending (model_gate_filter)
   * - 37
     - biasf, the node of high impedance, carries the long Metal4 route (about 38 um) from the filter, right of the replica, back to the decoupling capacitor, while bias carries only 22 um. Extracted, biasf has 4.8 fF to vss, of which about 2 fF is that route, worth roughly 0.1 to 0.15 uA/V at slow_cold and code 15. At ss MOS, bcs passives and wcs npn, 1.14 V and 0 C the ripple is 2.91 against 3.0 uA/V.
     - moderate
     - The route stays where it is: the filter belongs beside the decoupling capacitor, with bias on the long route, but the well there leaves no room without moving the cascode capacitor. With all four blocks drawn the case reached 3.07 uA/V at that crossing (``make crossings``). A second 1 pF decoupling capacitor on biasf, above the cascode capacitor, brought it to 2.78 uA/V, although biasf now has 9.05 fF to vss extracted against 4.8 fF, because the larger capacitance to vdd outweighs it (doc/design_notes.md, section Drawn blocks and the macro).
     - ``ripple`` at slow_cold, ``ripple_path`` and ``ripple`` at the crossings (doc/crossings.md)
   * - 38
     - Start-up, a dead state of the filtered copies, leakage into biasf at 85 C, the bias faults and the filter's noise were worked. The slowest filter time constant is 0.48 us against 20 us. The filter pulls biasf down to its own threshold, so the copies keep a VSG of at least 0.59 V. Leakage moves biasf by at most 2.2 uV at fast_hot, a copy error of 0.004 %, shared by both copies. The bias-fault ratios at slow_cold were 0.368, 0.339, 0.910, 1.180, 1.112 and 1.000. The output noise from 0.1 to 20 MHz at fast_hot fell from 14.85 to 13.72 nA at code 5 and from 23.29 to 20.73 nA at code 15, since the filter also cuts the noise carried on Io.
     - none found
     - None needed.
     - ``startup``, ``bias_fault`` and the operating point of every testbench
   * - 39
     - The lead was sized on signoff/timephase.toml, which extracts the four leaves without the macro's straps. The macro's Metal4 channel runs in, out, range_low and range_high side by side at 1.2 um pitch to the right edge. Extracted, the straps add 17.5 fF to in and 20.3 fF to out against the core alone, with 9.2 fF between in and out and 8.5 fF between out and range_low. At fast_hot in range_high the whole extracted macro reads 48.62 deg at 2 f_o at code 5 (f_o 3.82 MHz), 48.73 deg at code 4 and 48.86 deg at code 3, against 49 deg. The leaves alone give 49.10 deg at code 5. These figures come from the macro's ac testbench with its range pins driven and codes 3 to 6, run by ``signoff sim`` at fast_hot on a copy of signoff/macro.toml. The row macro_phase_2fo judges only code 5 of the nominal range, which reads 50.16 deg.
     - serious
     - in and out leave to the macro's left edge, 38 and 70 um from their pads, clear of the range tracks, which alone gave 48.95 deg. The lead was raised to 40 fF (5.11 um square) and R retrimmed for 2.00 MHz at tt (lres 34.96 um). The macro then reads 49.14 deg at fast_hot in range_high at code 5 (30 fF gave 49.05 deg), and band_phase_low on the four blocks reads 49.28 deg.
     - ``macro_ac`` of signoff/macro.toml, rows macro_phase_2fo and macro_phase_2fo_high (range_high at code 5, the lowest in-band setting at fast_hot)
   * - 40
     - With the four leaves extracted and no straps, band_phase_low misses at two crossings that the specified ranges allow. At ss MOS, bcs passives, wcs npn, 1.14 V and 0 C the lowest in-band setting is range_high at code 5 (f_o 3.75 MHz), which reads 48.93 deg. At ss MOS with bcs passives, 1.14 V and 85 C the same setting (f_o 3.77 MHz) reads 48.95 deg. Both come from ``signoff sim`` of the tuning testbench on the crossing corners of benches/blocks/crossings.toml, at ss_bcs_wcs_1v14_0c and ss_bcs_1v14_85c. At the first crossing the lead gains 0.17 deg, with 48.76 deg when it is cancelled, and twice its value would give 49.08 deg. make crossings runs no whole-circuit ac testbench, so doc/crossings.md does not show the miss.
     - serious
     - The fix of case 39 raises the lead to 40 fF. ``make crossings`` now runs the tuning testbench at every crossing with the rows whole_band_phase_low, whole_band_phase_high, whole_band_gain, whole_band_low_end and whole_band_high_end, and doc/crossings.md records its figures.The lowest in-band phase at the crossings is then 49.06 deg at ss_bcs_wcs_1v14_0c and 49.13 deg at ss_bcs_1v14_85c.
     - ``tuning`` at the ten crossings of ``make crossings`` (doc/crossings.md), outside CI
   * - 41
     - The second decoupling capacitor was judged at code 15 of the nominal range. At the crossing of ss MOS, bcs passives, wcs npn, 1.14 V and 0 C the review's run confirms 2.78 uA/V there, but that setting's f_o (4.61 MHz) lies above the band. The in-band setting with the highest Io and the lowest f_o is code 15 in range_low (f_o 2.93 MHz), where H stays near +1 over more of the ripple's peak. At that crossing it reads 3.58 uA/V at 3.9 MHz against 3 uA/V (``signoff sim benches/blocks/crossings.toml ripple --corner ss_bcs_wcs_1v14_0c --at range_low=1 --at code=15``), and the whole extracted macro reads 3.57 uA/V. At slow_cold it reads 2.39 uA/V against 1.89 uA/V at nominal code 15 (``signoff sim signoff/timephase.toml ripple --corner slow_cold --at range_low=1 --at code=15``). An ideal capacitor from biasf to vdd was added at the crossing to give 1, 2, 3 and 4 pF in all, and the ripple read 4.38, 3.58, 3.34 and 3.22 uA/V. Decoupling alone therefore does not reach 3 uA/V.
     - serious
     - The ripple testbench also measures code 15 in range_low, and the rows ripple_codes and whole_supply_ripple take the largest of code 5, code 15 and code 15 in range_low, which reads 2.43 uA/V at slow_cold. At the crossings it reads 3.12 uA/V at ss_bcs_1v14_0c and 3.63 uA/V at ss_bcs_wcs_1v14_0c, which stand on the pending list (crossing_ripple_range_low) with no attempt made yet.
     - ``ripple`` at every corner, row ripple_codes, and at the crossings of ``make crossings``, row whole_supply_ripple
   * - 42
     - The testbench biases the next stage's follower at 1.3 uA, and there the lead gains 0.21 deg in range_high at code 5 at fast_hot. Both that phase and the lead's gain follow the load's bias. The phase reads 48.58 deg with the follower at 0.65 uA and 48.91 deg at 0.98 uA, which is the Io of a second section at code 0 at fast_hot. It reads 49.10 deg at 1.3 uA and 49.50 deg at 3.4 uA. At 0.98 uA the lead gains 0.29 deg. These figures come from the ac testbench over settings and load currents, with the lead and with it cancelled, run by ``signoff sim`` at fast_hot. At code 5 of the nominal range the phase stays at 50.09 deg or more, so phase_2fo holds.
     - moderate
     - The quadrature generator loads section A with section B's follower at section B's own Io. Its testbench should judge the in-band phase with that load at section B's lowest code at 85 C. The single-section testbenches keep 1.3 uA, as the architecture states.
     - not covered. The quadrature generator is pending (key quadrature)
   * - 43
     - main_mismatch was taken off the pending list, and its out_of_reach removed, in the change that added xdecouple2. That capacitor changes no DC, but each cap_cmim instance draws its own mismatch and reorders the draws of every later instance. The run before it read 54.0 and 115.6 deg in two of 30 samples, and the run after reads 71.9 to 107.9 deg. The 30 values of the project's last run have a mean of 92.7 deg and a sigma of 10.7 deg. That puts 2.3 % of samples outside 65 to 115 deg, so a fresh set of 30 draws passes about one time in two. This was computed from the tran run folders of that run. doc/design_notes.md (section Attempts on unmet limits) and case 34 still say that the row carries out_of_reach.
     - moderate
     - out_of_reach with its three records is kept on main_mismatch while it is met, and the README and the datasheet say that a set of 30 draws passes about one time in two. The row reads 66.99 to 110.49 deg in the run with the 40 fF lead.
     - ``tran`` with 30 samples, row main_mismatch
   * - 44
     - The model leaves the lead out, and the model testbench at fast_hot gives a phase error at 2 f_o of 0.004, 0.001 and 0.017 deg in the nominal range, range_low and range_high (``signoff sim signoff/timephase.toml model --corner fast_hot``). The fit to the extracted core takes the lead into k_direct and tau_direct. Away from code 5 the model's fixed delay does not follow the transistors, with or without the lead. The offsets were computed from the model's equations with the parameter files of the model testbench. The phase at 2 f_o is off by -2.0 deg at code 15 of the nominal range at tt (f_o 4.0 MHz, in band) and by +1.5 deg at code 0 of range_high. At code 15 of range_high it is off by -3.1 to -3.8 deg at the three corners (f_o 5.0 to 7.5 MHz, above the band). With the lead cancelled, the offsets at fast_hot are -2.16, +1.59 and -3.72 deg.
     - minor
     - None yet. The model's delay is fitted at code 5 of each range, where model_agreement judges it, and the offsets at other codes stay as stated here.
     - ``model``, row model_agreement, at code 5 only. Other codes are not covered
   * - 45
     - With 2 pF the filtered copies lag Io further after a code step, and signoff/pending (model_gate_filter) says that this was not measured again. At slow_cold, after a step from code 0 to 15, Io settles to 2 % in 0.18 us and the copies settle in 4.26 us by the startup testbench's estimate. After the step back the figures are 0.50 and 3.43 us. The two copies share biasf, so the output's DC current moves by at most 0.42 uA and returns within 2 % of Io in 1.26 and 2.96 us. These figures come from a transient with the code pins stepped at 5 us, run by ``signoff sim`` at slow_cold. For the step from 15 to 0, the model's record at tt shows 4.37 uA and 0.66 us, since the model applies Io to the DC source at once.
     - minor
     - The pending row model_gate_filter gives these figures.
     - signoff/pending (model_gate_filter)
   * - 46
     - The lead's effect on gain flatness, on the transfer at 20 MHz and on feedthrough above 5 f_o was compared against the same circuit with the lead cancelled. The comparison covered tt, slow_cold, fast_hot and the cold crossing of case 40, all three ranges, and load currents of 0.65, 0.98, 1.3 and 3.4 uA. The gain error at code 5 of the nominal range changes by at most 0.02 dB, and it reads 0.287 dB either way at slow_cold. At in-band settings the lead raises the gain error by at most 0.10 dB, and the largest in-band error is 0.46 dB. From 5 f_o to 200 MHz the gain stays at or below +0.15 dB, with or without the lead, so the lead adds no feedthrough peak. At 20 MHz it lowers the gain by 0.31 dB where f_o lies far below (range_low at code 0 at slow_cold, -1.26 against -0.95 dB). At range_high code 15 with the 0.65 uA load at fast_hot (f_o 7.2 MHz) it lowers the gain by 0.45 dB.
     - none found
     - None needed.
     - ``ac`` and ``tuning``, rows gain_flatness and band_gain
   * - 47
     - The slower gate filter was checked in start-up and the bias faults at code 15, where the filter's resistance is highest. At ss MOS, bcs passives, wcs npn, 1.14 V and 0 C the startup testbench settles in 13.54 us from the start of the supply ramp, against 20 us. This is ``signoff sim`` of the startup testbench on the crossing corners of benches/blocks/crossings.toml with ``--at code=15``. The project's last run gives 13.76 us at slow_cold and code 15, and 13.07 us at the range_high band end. At slow_cold and code 15, bias_fault gives ratios of 0.923 at half IB2, 1.155 at double, 0.260 with the sink off, 0.225 with ibias open, and 1.001 and 1.000 for the 10 and 100 us ramps (``signoff sim signoff/timephase.toml bias_fault --corner slow_cold --at code=15``). The 10 us ramp at code 15, which case 25 recorded at 2.80, now stays at the current in operation. The range pins do not change Io, so code 15 also bounds the band ends.
     - none found
     - None needed.
     - ``startup`` and ``bias_fault``, rows startup_code_ends, startup_band_ends and bias_ramp_fast
   * - 48
     - The kit models cap_cmim mismatch as 1 % divided by the square root of the area in um2. For the 13.3 um2 lead that is a sigma of 0.27 %, or 0.05 fF, worth about 0.001 deg at 2 f_o. The lead's value follows the cap corner (18 fF at bcs), which the corners already run. DRC and LVS pass on the core and the macro (``signoff run signoff/allpass_core.toml --only drc,lvs,pex``, and signoff/macro.toml with lef added). With c_lead set to 5 um in a copy of layout/allpass_core.tcl, LVS fails with an area of 25 against 13.322 um2, so signoff compares the capacitor's size. Extracted, biasf has 9.05 fF to vss, as stated, and the core alone has 0.74 fF of wiring from in to out beside the lead.
     - none found
     - None needed.
     - lvs of signoff/allpass_core.toml and signoff/macro.toml
   * - 49
     - At fast_hot the output noise from 0.1 to 20 MHz is 13.54 nA at code 5 and 20.56 nA at code 15 with the lead, against 13.62 and 20.80 nA with it cancelled. These figures come from .noise of the whole circuit, run by ``signoff sim`` at fast_hot. Both are no higher than the 13.72 and 20.73 nA that case 38 gave with 1 pF on biasf.
     - none found
     - None needed.
     - not covered. The specification has no noise row
   * - 50
     - Supply ripple at 1.14 V. In range_low at code 15 at ss MOS with bcs passives and wcs npn at 0 C, the ripple to out read 3.63 uA/V at 1.14 V, 2.08 at 1.17 V, 1.62 at 1.20 V and 1.58 at 1.26 V, and 2.99 and 3.30 uA/V at codes 13 and 14. The steep rise as vdd falls marks a device leaving saturation, and every code kept about 1.3 uA/V at 20 MHz.
     - serious
     - xmgatebias, the copy that feeds the common-gate bias stack, was in triode, because the drawn stack NMOS needed 55 mV more VGS than its schematic. It now carries Io/2 and the stack is 16 devices of 8/0.8 um. The cascode gates take the replica's voltage through a filter. The crossing reads 1.46 uA/V from 10 kHz to 20 MHz and 0.96 uA/V up to 10 MHz. The 20 MHz floor was not brought to 1.3 uA/V, and its row stands on the pending list with three attempts (doc/design_notes.md, section Attempts on unmet limits).
     - ``ripple``, rows ripple_codes, section_ripple and section_ripple_20meg at the three corners, and whole_supply_ripple, whole_section_ripple and whole_section_ripple_20meg in ``make crossings``
   * - 51
     - In-band phase on the whole macro. In range_high at code 5 (f_o 3.72 MHz) at the same crossing, the extracted macro with its straps read 48.94 deg at 2 f_o against 49 deg, and the four leaves without straps 49.05 deg. The 40 fF lead was sized at fast_hot (49.14 deg).
     - serious
     - range_high switches in a second lead of about 85 fF, and the fixed and first capacitor sections were resized so that range_high keeps its ratio. The macro's lowest in-band phase in range_high reads 49.56 deg at fast_hot, 49.67 deg at tt and 49.80 deg at slow_cold.
     - ``macro_tuning``, rows macro_phase_high_inband and macro_phase_high_inband_stretch of signoff/macro.toml, and macro_phase_high_inband of benches/blocks/macro_crossings.toml in ``make crossings``
   * - 52
     - Headroom. The headroom row's out_of_reach records said that its miss costs no row, and case 50 shows that at 1.14 V it cost ripple.
     - moderate
     - The fix of case 50 gives the stack its margin. The row was run again and its records and pending row carry the new figure. It is still missed on the diode side of the LV-cascoded mirrors, so out_of_reach stays.
     - ``headroom``, row headroom
   * - 53
     - Above the band. range_high at code 15 (f_o 4.9 to 7.4 MHz) read 48.45 to 49.56 deg at 2 f_o.
     - minor
     - None needed, since no setting outside 1 to 4 MHz is judged. The datasheet states the phase there.
     - the datasheet, from ``macro_tuning``
   * - 54
     - Start-up with the first cascode filter. Its PMOS with the gate on vss kept a VSG of about 0.40 V against a threshold of 0.51 V at 1.14 V and 0 C, so it read 36 MOhm at slow_cold and 111 MOhm at ss_bcs_wcs_1v14_0c (code 15, schematic operating point). The startup testbench gave 19.22 us at slow_cold and code 15, and 20.22, 20.33 and 19.71 us at ss_bcs_wcs_1v14_0c, ss_bcs_1v14_0c and ss_1v14_0c, against 20 us, with the core extracted (13.58 to 13.79 us before the change).
     - serious
     - The filter is two NMOS of 0.3/10 um in series with their gates on vdd, 0.36 to 1.0 MOhm over tt, slow_cold, fast_hot and ss_bcs_wcs_1v14_0c on the schematic. Start-up reads 14.9 us at slow_cold and code 15.
     - ``startup``, rows startup_code_ends and startup_band_ends, and whole_startup at code 15 in ``make crossings``
   * - 55
     - The new project row section_ripple_20meg missed at tt and fast_hot (1.336 and 1.332 uA/V at code 15 in range_low, extracted) and was not on the pending list, so ``signoff run signoff/timephase.toml`` would fail.
     - serious
     - The row stands on the pending list with its best figure after three recorded attempts.
     - ``ripple``, row section_ripple_20meg
   * - 56
     - After a code step from 5 to 15 at ss_bcs_wcs_1v14_0c, the cascode node was still 65, 34, 15 and 7 mV above the replica 5, 15, 35 and 60 us later (review transient, extracted). The output's DC moved by at most 0.17 uA.
     - minor
     - The NMOS filter of case 54 is at most 1.0 MOhm against 111 MOhm, a time constant near 0.5 us with the 0.5 pF capacitor. The code-step transient was not run again.
     - not covered, no row judges a code step
   * - 57
     - Records left stale by the change: the pending rows headroom and crossing_ripple_range_low, the README and the datasheet still gave -48.0 mV and 3.63 uA/V.
     - minor
     - Updated with the figures of the final runs.
     - the documents
   * - 58
     - The schematic operating point failed at ff MOS, wcs passives and bcs npn at 1.26 V and 85 C at code 5 after a reset from code 0, in a review deck.
     - minor
     - With the final core, an operating-point deck over all 48 settings converged at that crossing, at ss_bcs_wcs_1v14_0c, ss_1v14_0c and ff_1v14_85c and at the three corners on the schematic, and every whole-circuit testbench runs with the blocks extracted.
     - every testbench's bias check
   * - 59
     - The second lead does not reach 49.5 deg at the cold crossings with bcs passives. On the whole extracted macro the lowest in-band phase in range_high reads 49.15 deg at ss_bcs_wcs_1v14_0c (code 5, against 48.93 deg before the lead) and 49.29 deg at ss_bcs_1v14_0c, while the hot crossings gain more (ss_1v14_85c 49.19 to 49.73 deg). The lead is largest in effect where the margin was already largest.
     - serious
     - The row of 49 deg holds at every corner and crossing with 0.15 deg to spare, and the stretch row of 49.5 deg at the three corners. A larger lead would cost the gain flatness of finding 61 at the hot crossings, and the node poles at in and out were not cut in this change, so 49.5 deg at the cold crossings stays open and is stated in doc/crossings.md.
     - macro_phase_high_inband in signoff/macro.toml and in ``make crossings``, macro_phase_high_inband_stretch at the corners
   * - 60
     - The whole macro's operating point failed in range_high at ss_bcs_1v14_85c (codes 0, 2 and 11) and at ss_1v14_85c (codes 2, 11 and 14), with a singular matrix at the gain cell's loop npn. The circuit has an operating point there, found with the fixture's starting guess for the PTAT cell. benches/macro_tuning.sp also let a failed operating point pass its bias check, because the check read the previous code's supply current.
     - moderate
     - benches/macro_tuning.sp and benches/macro_ac.sp carry the fixture's starting guess by the net names of the flat extracted macro, and the supply current is set to -1 before each operating point, so a failed one ends the run. All 16 codes converge at both crossings (49.40 and 49.73 deg).
     - macro_tuning in ``make crossings``
   * - 61
     - The range_high gain error about doubles with the lead, as a droop near 2 f_o. On the extracted macro the highest in-band setting reads 0.64 to 0.65 dB at ff_wcs_bcs_1v26_85c and ss_1v14_85c (0.23 and 0.29 dB before), and at fast_hot range_high code 5 reads 0.38 dB against 0.09 dB on the extracted leaves.
     - moderate
     - Kept as the cost of the phase. Every in-band setting stays within 0.8 dB at the corners and crossings, and doc/design_notes.md records the trade. The gain error in range_high with mismatch is not run.
     - band_gain, whole_band_gain
   * - 62
     - Both range pins high no longer gave the nominal range, as the pin tables state, since the lead's driver took range_high alone. At tt code 5 read 1.909 against 1.992 MHz and code 15 a gain error of 0.615 against 0.305 dB, with the leaves extracted.
     - moderate
     - The lead is enabled by lead_on, a nor of range_low and high_n in the range_high inverter's well. With both pins high code 5 reads 1.983 against 1.992 MHz and code 15 a gain error of 0.305 dB, as in the nominal range, at tt (tuning testbench with both pins high, not committed).
     - not covered by a row
   * - 63
     - The supply ripple at 20 MHz rose by about 0.1 uA/V at fast_hot in the nominal range and range_low (code 5 from 1.205 to 1.321 uA/V), and out's capacitance to vdd from 0.83 to 1.18 fF.
     - moderate
     - The filter's gate line on vdd was moved away from the out pad's drop and a Metal2 shield on vss put under the out line, before this review. The rest is recorded among the attempts on section_ripple_20meg, which stays on the pending list.
     - section_ripple_20meg, whole_section_ripple_20meg
   * - 64
     - The nominal range moves although its lead is off. The off switch node and the added wiring on in and out lower the phase at 2 f_o by 0.12 to 0.19 deg at fast_hot, lower f_o by 0.2 to 0.5 % and raise the gain error by up to 0.05 dB.
     - minor
     - The recorded nominal figures are those of the final runs. The stretch row phase_2fo_codes moves further from 51 deg.
     - phase_2fo, phase_2fo_codes (stretch)
   * - 65
     - The switch's well on out, about 2.1 x 4.4 um, carries no capacitance in the extraction or the device models. The kit's deep-well figures put it near 5 fF at out.
     - minor
     - Not modelled. At 0.03 deg per fF on out at fast_hot (design notes, Drawn blocks and the macro) 5 fF would cost about 0.15 deg, the whole margin at ss_bcs_wcs_1v14_0c, so the margin there is stated as unproven in doc/crossings.md.
     - not covered
   * - 66
     - The code law in range_high is compressed further. At fast_hot f_o at code 15 over code 5 reads 1.845 against 1.907 before, and code 0 over code 5 +5.4 % against +3.2 %.
     - minor
     - Stated in the datasheet. The code law is judged in the nominal range, where it is unchanged.
     - tuning_code rows, nominal range only
   * - 67
     - Checked and found sound: the switch and its driver (lead_gate at 3 nV in range_high, the switch at 7.8 kOhm, lead_high 0.23 mV from out when off, the off switch's leakage of 4.4 pS to 37 nS against the lead's 1.07 uS at 2 MHz), start-up (13.82 us at ss_bcs_wcs_1v14_0c), bias faults at slow_cold, the 48 settings' operating points, range ratios and in-band phase at four corners, and DRC, LVS and LEF of the core and the macro. Mismatch on the range_high phase, THD, drift and the macro at four of the crossings were not run in that review.
     - none found
     - None needed.
     - startup, bias_fault, tuning, drc, lvs, lef
