# timephase

timephase is a current-mode first-order allpass phase shifter for IHP SG13G2 at 1.2 V. It sits in the receive path of an inductive position-sensor chip, where it turns the received carrier's phase to line up with the synchronous demodulator's reference. Its transfer is

    H(s) = i_out / i_in = (sC - gm) / (sC + gm),   gm = Io / VT

so the phase falls from 180 degrees through 90 degrees at f_o to 0 degrees, with a flat gain. The pole is tuned from 1 to 4 MHz by a static 4-bit code, and it is held over 0 to 85 C by translinear PTAT biasing: a delta-VBE source gives I_PTAT = VT ln(8) / R, and an alternating translinear loop scales it by IB1/IB2, so f_o = ln(8) (IB1/IB2) / (2 pi R C) and VT drops out. The code sets IB1/IB2 = 0.5 + 0.1 code, and code 5 is the nominal 2 MHz. Every figure is untrimmed.

```
 ibias ──► bias_dac ──IB1, IB2──► gain_cell ◄──I_PTAT── ptat_source (start-up)
 code[3:0] ──┘                       │ Io
                                     ▼
 ┌──────────────────────────── allpass_core ──────────────────────────────┐
 │ bias mirror: Io ► follower bias, DC source, common-gate and cascode bias│
 │ in ─► Q0 (diode) ─┬─► Q1 ─► feed mirror ─► X: Q3 (diode) ‖ C = 4 pF     │
 │                   │                          Q4 = 2 × Q3 ─► sinks 2(Io + i g)
 │                   └─► Q2 ─► direct mirror ─► out ◄── DC source Io       │
 └────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/timephase.toml --release` on the committed design, on the whole circuit with the allpass core simulated from its extracted layout and the PTAT source, gain cell and DAC from their schematics with junction areas and estimated wire loads. The worst corner of each row is given. Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res, cap and hbt wcs) and fast_hot (ff, 1.26 V, 85 C, bcs). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. `signoff run signoff/timephase.toml` ends in SIGNOFF OPEN, with every open item in signoff/pending. With `--release` it ends in SIGNOFF OPEN as well, not SIGNOFF PASS. The three rows that fail there (gain_flatness_mismatch, headroom and main_mismatch) each carry out_of_reach with three records in doc/attempts/, so report.json marks each as a row that may stand at a release, no other row fails, and every failing row is on the pending list. Without those three rows on the pending list the same release ends in SIGNOFF FAIL. SIGNOFF PASS would need the three rows met. signoff/allpass_core.toml ends in SIGNOFF PASS with and without `--release`.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f_o at code 5 (main_typical) | 1.90 to 2.10 MHz | 1.966 MHz | tt | met |
| f_o drift at code 5, 0 to 85 C | at most 4 % | 1.20 % | slow_cold | met |
| gain from f_o/20 to 5 f_o | at most 0.8 dB | 0.28 dB | slow_cold | met |
| gain, 30 mismatch samples | at most 0.8 dB | 6.45 dB (27 outside) | tt | out of reach, pending |
| phase at 2 f_o | 49 to 57 deg | 50.55 deg | fast_hot | met |
| supply ripple to output at code 5, 10 kHz to 20 MHz | at most 3 uA/V | 1.32 uA/V | fast_hot | met |
| THD at f_o, 0.1 uA peak (schematic core) | at most 3 % | 2.01 % | slow_cold | met |
| f_o at code 0 against half of code 5 | within 8 % | +1.18 % | tt | met |
| f_o at code 15 against twice code 5 | within 8 % | -1.80 % | tt | met |
| power over codes 0 to 15 | at most 80 uW | 47.7 uW | tt | met |
| phase at a 2.0 MHz carrier (main_corners) | 65 to 115 deg | 76.7 to 101.5 deg | slow_cold, fast_hot | met |
| servo phase margin, codes 0 and 15 | at least 45 deg | 76.7 deg | fast_hot | met |
| start-up, the core's copies of Io within 2 % from the start of a 10 us ramp | at most 20 us | 10.8 us | slow_cold | met |
| model against transistors, phase at 2 f_o | at most 3 deg | 0.0025 deg | slow_cold | met |
| drift, stretch | at most 2 % | 1.20 % | slow_cold | met |
| THD, stretch | at most 2 % | 2.01 % | slow_cold | missed, pending |

The THD row of the specification is judged on the schematic. Here it runs with the core extracted as well, which is the stricter case.

The project's own rows, from the same run, are in the table below. The range rows judge every one of the 48 settings (16 codes in 3 ranges) of the tuning testbench at each corner.

| row | limit | worst | where | status |
|---|---|---|---|---|
| lowest f_o over the 48 settings (band_low_end) | at most 1.0 MHz | 0.774 MHz | fast_hot | met |
| highest f_o over the 48 settings (band_high_end) | at least 4.0 MHz | 5.00 MHz | slow_cold | met |
| phase at 2 f_o over every setting with f_o in 1 to 4 MHz | 49 to 57 deg | 49.07 to 51.76 deg | fast_hot | met |
| gain from f_o/20 to 5 f_o over the same settings | at most 0.8 dB | 0.39 dB | slow_cold | met |
| f_o at code 5 in range_low against 0.625 times the nominal | within 3 % | +0.19 % | tt | met |
| f_o at code 5 in range_high against 1.6 times the nominal | within 3 % | -0.10 % | tt | met |
| supply ripple, larger of codes 5 and 15 | at most 3 uA/V | 2.00 uA/V | slow_cold | met |
| supply ripple at the two band ends | at most 3 uA/V | 1.38 uA/V | slow_cold, range_high | met |
| servo loop gain at 1 kHz at the band ends | at least 20 dB | 48.6 dB | slow_cold | met |
| servo phase margin at the band ends | at least 45 deg | 76.7 deg | fast_hot | met |
| start-up at the band ends | at most 20 us | 11.0 us | slow_cold, range_low | met |
| power over codes 0 to 15 in range_low and in range_high | at most 80 uW | 47.7 uW | tt | met |
| phase at 2 f_o at codes 0, 5 and 15 of the nominal range, stretch | 51 to 55 deg | 49.91 deg at code 15 (7 of 9 outside) | fast_hot | missed, pending |
| f_o at codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times f_o at code 5 | within 8 % | +0.92 % at code 1 | tt | met |
| start-up at codes 0 and 15 | at most 20 us | 11.1 us at code 15 | slow_cold | met |
| supply current with the host sink off and its 10 MOhm left on ibias, over that in operation | at most 0.5 | 0.37 | slow_cold | met |
| supply current with ibias open, over that in operation | at most 1 | 0.34 | slow_cold | met |
| supply current at 0.5 IB2, over that in operation | at most 1 | 0.94 | fast_hot | met |
| peak supply current while IB2 ramps from zero in 10 us, over that in operation | at most 2 | 1.39 | tt | met |
| the same for a 100 us ramp | at most 2 | 1.00 | every corner | met |
| servo loop gain at 1 kHz, codes 0 and 15 | at least 20 dB | 48.6 dB | slow_cold | met |
| the same at ss, 1.14 V and 85 C | at least 20 dB | 47.2 dB | slow_cold at 85 C | met |
| phase at a 2.0 MHz carrier, 30 mismatch samples | 65 to 115 deg | 64.5 deg (1 outside) | tt | out of reach, pending |
| smallest VDS - VDSAT of every MOS meant to saturate, codes 0, 5 and 15 | at least 50 mV | -45.3 mV | slow_cold | out of reach, pending |
| core alone, phase at 2 f_o (signoff/allpass_core.toml, extracted) | 49 to 57 deg | 50.62 deg | fast_hot | met |
| f_o of the real-number model at code 5 | 1.90 to 2.10 MHz | 1.970 MHz | tt | met |

The in-band phase at fast_hot keeps 0.07 deg above its floor. Its lowest setting is range_high at code 5 (3.87 MHz), where Io is 1.6 times lower than in the nominal range at the same pole, so the direct path's delay costs about 1.1 deg more. With the ranges, some setting reaches 1.0 and 4.0 MHz at every corner. The codes alone give 0.99 to 3.86 MHz at tt, and range_low at code 0 and range_high at code 15 widen that to 0.62 to 6.13 MHz at tt, 0.50 to 5.00 MHz at slow_cold and 0.77 to 7.50 MHz at fast_hot. The supply current at 2 IB2 is printed and not bound, because the DAC's own branches carry twice their current there while Io stays at its value.

Over the 30 mismatch samples at tt the carrier phase spans 64.5 to 108.5 deg. The spread comes from the core's npn13G2 units and PMOS mirrors, whose kit model draws 10 % of area per npn instance, and the DC error shifts the bias of the next follower, so a cascaded section sees its pole moved by the same ratio as its follower bias.

doc/datasheet.md gives the characteristics as minimum, typical and maximum over the corners, with the curves that `make plots` draws. The layout of the core (doc/allpass_core_layout.png) measures 11207 um2 with its capacitor sections. It passes the kit's DRC and the LVS match of signoff. layout/rules.py measures the largest distance from an N+ area outside a well to a substrate tie (LU.b) as 9.7 um against 20 um, and every wide-metal spacing rule as met. The block testbenches were run at seven crossings of the specified ranges and the whole-circuit ripple at ten, and doc/crossings.md records the results.

## Pins

| pin | kind | level | notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with the digital decimator |
| vss | ground | 0 V | substrate |
| in | current input | one VBE, 0.55 to 0.75 V | signal current into the pin |
| out | current output | set by the load, about one VBE | signal current out of the pin, zero nominal DC |
| ibias | bias input | vdd - VSG | IB2 = 1.3 uA drawn out of the pin by the host. With the pin open the integrator bias is clamped off |
| code[3:0] | static CMOS | 0 or vdd | tuning code, 5 nominal |
| range_low | static CMOS | 0 or vdd | low range, integrator capacitance 6.4 pF and f_o x 0.625, while range_high is low |
| range_high | static CMOS | 0 or vdd | high range, integrator capacitance 2.5 pF and f_o x 1.6, while range_low is low. Both pins at the same level select the nominal 4.0 pF |

## Design

| cell | file | contents |
|---|---|---|
| ptat_source | cells/ptat_source.spice | Qa (4 units, diode-connected, driving the common base) and Qb (32 units in common centroid around Qa) with rppd R of 38.0 kOhm in Qb's emitter, a self-cascoded 1:1 PMOS mirror with its diode on Qb's collector and its gate decoupled to vdd by 4 pF, a start-up released by a weak copy of the mirror current, and the I_PTAT copies |
| gain_cell | cells/gain_cell.spice, cells/gain_loop.spice | alternating loop of Q1g (4 units), Q2g (32), Q3g (32) and Q4g (4) in one common-centroid array, a 0.8/1 um NMOS servo on the shared emitter node compensated at Q2g's collector, the bias-present clamp, which grounds B3 while the DAC sense current is below about 0.1 to 0.2 IB2, and the servo hold, which pulls the servo gate to vdd while the clamp holds |
| bias_dac | cells/bias_dac.spice | PMOS diode at ibias and self-cascoded unit sources of 0.1 IB2: 10 for IB2, 5 fixed plus 1, 2, 4 and 8 switched for IB1, and one for the clamp sense |
| allpass_core | cells/allpass_core.spice, cells/integrator.spice, layout/allpass_core.tcl | follower (two units per device), integrator (Q3 two units, Q4 four) with its capacitance at X in a fixed part and two sections that NMOS switches join at their bottom plates (4.02 pF nominal, 2.40 pF in range_high, 6.62 pF in range_low), LV-cascoded PMOS feed and direct mirrors (cells/pmos_mirror.spice), the bias mirror whose copies (follower bias, DC source, gate-stack source) take their gate through a 0.3/2 um PMOS resistor and 1 pF to vdd, NMOS common-gate stages under Q1 and Q2, and the cascode bias replica. Drawn in Magic with the follower and integrator arrays and the capacitor sections in common centroid, the mirrors interdigitated and substrate rings around the arrays |
| model | model/timephase.sv | real-number SystemVerilog model for the chip's simulations, with real input and output currents in uA, code[3:0], range_low, range_high and a parameter file. It evaluates I_PTAT = VT ln 8 / R(T), the DAC ratio with each bit's measured weight, the gain-cell error, the integrator's large-signal law dI3/dt = I3 (Io + k_f i - I3) / (C_eff VT), the direct path's gain and delay and the 2x output, at the fixed step that the parameter file states. C_eff, k_f and the direct path's gain and delay are those of the range that the pins select. It leaves out the gate filter of the bias mirror, so after a code step its copies of Io follow Io at once, where the transistors' copies lag by 0.2 to 1.1 us |
| timephase | cells/timephase.spice | top-level wiring and the wire loads between the blocks, included by the testbenches |

The PTAT mirror has its diode on the 32-unit side, because with the diode on the small side the loop gain around the cell is +3.1 and the operating point cannot hold, although .op finds it. R is set by the default of the parameter lres, trimmed for a measured 90 degree crossing of 2.00 MHz at tt with the core as drawn before the range sections. The redrawn core with its sections brings that crossing to 1.966 MHz, inside main_typical, and R was not retrimmed, because a retrim would take about 0.07 deg from the in-band phase at fast_hot, the row with the least margin. The gate filter of the bias mirror keeps supply ripple on Io, from the PTAT source and from the current that the supply drives through Q4g's collector capacitance, off the follower bias and the DC source, which no longer cancel above f_o. The servo hold lets the translinear loop leave the clamp from low Io when IB2 returns, so an IB2 ramp from zero never overshoots the current in operation by more than 1.3 times. The design review is kept in doc/design_review.rst and the design failures met on the way in doc/design_notes.md, with the attempts on each row that stays missed. doc/attempts holds the three records of each row that carries out_of_reach: gain_flatness_mismatch, headroom and main_mismatch.

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing row or check into a failing one.

| patch | slip | caught by |
|---|---|---|
| integrator_one_to_one.patch | the integrator's output device drawn with as many units as its diode, in the schematic and the layout | main_corners of signoff/timephase.toml |
| code_bits_swapped.patch | code[0] and code[1] swapped where the top level wires the DAC | tuning_code2 |
| ptat_resistor_length.patch | the PTAT resistor's leg length typed 10 % long, which moves the model's f_o | model_fo |
| q4_collector_open.patch | one Q4 collector contact left out of the layout | lvs of signoff/allpass_core.toml |

## Testbenches

Every testbench is a plain ngspice deck in benches/. The input is a signal current in parallel with 100 MOhm and 30 fF, the load is a copy of the follower biased by 1.3 uA, ibias is drawn by a 1.3 uA sink in parallel with 10 MOhm, and the code and range pins are driven through 1 kOhm. The ripple, loop and start-up testbenches also run at the band ends (parameter band): range_low at code 0, and range_high at the lowest code whose f_o reaches 4 MHz at the corner, which benches/band_end.spice finds from the phase at 4 MHz. The power testbench also runs in range_low and range_high over codes 0 to 15. The fixture sets a starting guess for the PTAT cell's operating point, since at fast_hot the operating point otherwise fails after a reset at some codes. Each AC testbench reads the integrator bias at the gain cell's Q4g units and checks that it is up before it writes any record. Records are turned into figures by the measurement package in measure/, which has its own tests in tests/.

| testbench | figures |
|---|---|
| ac | fo_mhz, gain_error_db, phase_2fo_deg, io_ua, iout_dc_na |
| drift | f_o at 0, 27 and 85 C in one deck, drift_pct |
| ripple | supply_ua_per_v at the run's setting and supply_max_ua_per_v, the larger of codes 5 and 15. A band-end run measures its own setting alone |
| thd | thd_pct of a transient at the deck's own measured f_o |
| tran | phase_deg and gain_db at a 2.0 MHz carrier |
| tuning | f_o at the 48 settings (16 codes in 3 ranges), each code's error against the ideal ratio in the nominal range, fo_min_mhz and fo_max_mhz, and over every setting whose f_o lies within 1 to 4 MHz the lowest and highest phase at 2 f_o and the largest gain error, with f_o at code 5 in range_low and range_high against 0.625 and 1.6 times the nominal |
| power | power at each code and power_max_uw, over a transient through codes 0 to 15 |
| loop | servo phase margin and loop gain at 1 kHz at the run's setting and at codes 0 and 15, by voltage injection at the servo gate |
| startup | settle_us from the start of a 10 us supply ramp, of the core's copies of Io. Their current is estimated from Io and the voltage across the gate filter with the largest gm/I that the devices can have (1/VT at 0 C), so the estimate settles no earlier than the copies |
| bias_fault | supply current at 0.5 and 2 times IB2, with the host sink off, during IB2 ramps of 10 and 100 us from zero, and with ibias open |
| headroom (benches/headroom.py) | margin_min_mv, the smallest VDS - VDSAT at codes 0, 5 and 15 of every MOS in the netlist that signoff supplies, leaving out diode-connected devices, devices that carry under 10 nA and those that work in triode by design |
| model (benches/model.py) | model.fo_mhz, model.phase_2fo_deg and model.phase_error_deg, and in range_low and range_high fo_error_low_pct, phase_error_low_deg, fo_error_high_pct and phase_error_high_deg. It runs the PTAT source, the DAC and the gain cell alone at the corner, and the core alone in each of the three ranges, writes the model's parameter file from them, runs the model in Icarus at code 5 in each range with a sine at the model's own 2 f_o, and compares its f_o and phase with the whole circuit's ac run in the same range |
| blocks/core_ac | the core alone, extracted, with a PTAT bench bias, for signoff/allpass_core.toml |
| blocks/ptat, blocks/dac, blocks/gain | each bias block alone with its next stage as load, for the crossings |
| blocks/ripple_path | the whole circuit with each block on a supply of its own, so that the supply ripple at out, Io, IB1, IB2 and I_PTAT can be read for each block's supply alone, at code 15. A diagnostic without rows, run by hand at a crossing |

## Commands

| command | does |
|---|---|
| `make test` | the project's test command: prints signoff/pending, runs the tests in tests/, builds the layout and then runs `signoff run` on each configuration in signoff/ |
| `make` | the main job, the ac testbench at tt without the mismatch run. It prints f_o, the gain error and the phase at 2 f_o |
| `make sim BENCH=ac CORNER=slow_cold` | one testbench at one corner |
| `make layout` | builds build/gds/allpass_core.gds from layout/allpass_core.tcl in Magic |
| `make plot` | draws doc/allpass_core_layout.png from the built layout |
| `make rules` | measures LU.b and the wide-metal spacing on the built layout |
| `make model-thd` | THD of the real-number model against input amplitude, 0.05 to 1 uA peak, into doc/records/model_thd.md |
| `make model-settle` | settling of the model's output after each code step, into doc/records/model_settle.md |
| `make crossings` | runs the block testbenches at the crossings, outside CI, into build/crossings/ |
| `make plots` | runs the testbenches of benches/datasheet.toml into build/plots/ and draws the curves of the datasheet into doc/ with doc/plots/plot.py, outside CI (needs matplotlib) |

The project needs `signoff`, the sign-off command of this machine, with ngspice, Magic, KLayout and Icarus Verilog, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, pytest and the klayout module. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

A configuration of kind models does not check that the corners are there, that every block is transistors, or that a figure comes from a simulation. The project checks these itself. tests/test_cells.py holds the configuration's corners to the specified supply and temperature ranges, and holds every cell to kit devices and the project's own subcircuits, with no primitive or ideal element, with junction areas on every MOS and no multiplier on an own subcircuit. Every figure is printed either by ngspice in the testbench's own run or by the measurement package from records that the same run wrote, and a missing or garbled record fails.
