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
 │ lead: in ─┤├─ out, 40 fF, and 85 fF more while range_high alone is high  │
 └────────────────────────────────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/timephase.toml --release` on the committed design, on the whole circuit with all four blocks (allpass core, PTAT source, gain cell and DAC) simulated from their extracted layouts, and from the release runs of the other configurations named in the tables. That run was made before the whole-circuit fixture took its gmin of 1e-13. `make test` with it, from a clean clone, repeats every figure below to the digits shown, except that sample 25 of the mismatch run then gives no value in its transient as well. The worst corner of each row is given. Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res, cap and hbt wcs) and fast_hot (ff, 1.26 V, 85 C, bcs). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.

| configuration | what it signs off | `signoff run` |
|---|---|---|
| signoff/timephase.toml | every row of the specification and the project's rows, on the whole circuit with the four blocks extracted, and three planted faults | SIGNOFF OPEN |
| signoff/allpass_core.toml | the core's DRC, LVS, extraction and its row on the core alone, and one planted fault | SIGNOFF PASS |
| signoff/ptat_source.toml | the PTAT source's DRC, LVS, extraction, I_PTAT at 27 C and the drawn R, and one planted fault | SIGNOFF PASS |
| signoff/gain_cell.toml | the gain cell's DRC, LVS, extraction and Io at code 5, and one planted fault | SIGNOFF PASS |
| signoff/bias_dac.toml | the DAC's DRC, LVS, extraction and its ratio at code 5 | SIGNOFF PASS |
| signoff/macro.toml | the assembled macro's DRC, LVS, extraction and LEF, the phase at 2 f_o and the in-band phase of range_high on the whole extracted macro, and one planted fault | SIGNOFF PASS |

signoff/timephase.toml ends in SIGNOFF OPEN, not SIGNOFF PASS. Four rows fail there and stand on the pending list (signoff/pending): gain_flatness_mismatch, main_mismatch and headroom, each with out_of_reach and three records in doc/attempts/, and section_ripple_20meg, a project row missed after three recorded attempts. With `--release` the same configuration ends in SIGNOFF FAIL, because a release leaves open only a row with out_of_reach that gives a value, and section_ripple_20meg has no out_of_reach while gain_flatness_mismatch has one sample without a value. SIGNOFF PASS would need all four met.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f_o at code 5 (main_typical) | 1.90 to 2.10 MHz | 1.990 MHz | tt | met |
| f_o drift at code 5, 0 to 85 C | at most 4 % | 1.43 % | slow_cold | met |
| gain from f_o/20 to 5 f_o | at most 0.8 dB | 0.28 dB | slow_cold | met |
| gain, 30 mismatch samples | at most 0.8 dB | 5.36 dB in 29 samples (24 outside), one sample without a 90 deg crossing | tt | out of reach, pending |
| phase at 2 f_o | 49 to 57 deg | 50.39 deg | fast_hot | met |
| supply ripple to output at code 5, 10 kHz to 20 MHz | at most 3 uA/V | 1.44 uA/V | slow_cold | met |
| THD at f_o, 0.1 uA peak | at most 3 % | 1.92 % | slow_cold | met |
| f_o at code 0 against half of code 5 | within 8 % | +1.77 % | tt | met |
| f_o at code 15 against twice code 5 | within 8 % | -2.86 % | tt | met |
| power of the testbench supply (load follower copy and its 1.3 uA bias included) over codes 0 to 15 | at most 80 uW | 47.3 uW | tt | met |
| phase at a 2.0 MHz carrier (main_corners) | 65 to 115 deg | 77.6 to 101.9 deg | slow_cold, fast_hot | met |
| servo phase margin, codes 0 and 15 | at least 45 deg | 76.5 deg | fast_hot | met |
| start-up, the core's copies of Io within 2 % from the start of a 10 us ramp | at most 20 us | 13.3 us | slow_cold | met |
| model against transistors, phase at 2 f_o | at most 3 deg | 0.016 deg | fast_hot | met |
| drift, stretch | at most 2 % | 1.43 % | slow_cold | met |
| THD, stretch | at most 2 % | 1.92 % | slow_cold | met |

The THD row of the specification is judged on the schematic. Here it runs with all four blocks extracted, which is the stricter case.

The project's own rows, from the same runs, are in the table below. The range rows judge every one of the 48 settings (16 codes in 3 ranges) of the tuning testbench at each corner. The section rows hold one section to the ripple budget of the quadrature generator, over code 5, code 15, code 15 in range_low and the two band ends.

| row | limit | worst | where | status |
|---|---|---|---|---|
| lowest f_o over the 48 settings (band_low_end) | at most 1.0 MHz | 0.792 MHz | fast_hot | met |
| highest f_o over the 48 settings (band_high_end) | at least 4.0 MHz | 4.98 MHz | slow_cold | met |
| phase at 2 f_o over every setting with f_o in 1 to 4 MHz | 49 to 57 deg | 49.63 to 51.69 deg | fast_hot | met |
| gain from f_o/20 to 5 f_o over the same settings | at most 0.8 dB | 0.46 dB | slow_cold | met |
| f_o at code 5 in range_low against 0.625 times the nominal | within 3 % | +1.09 % | tt | met |
| f_o at code 5 in range_high against 1.6 times the nominal | within 3 % | +0.30 % | tt | met |
| supply ripple, largest of code 5, code 15 and code 15 in range_low | at most 3 uA/V | 1.54 uA/V | slow_cold, range_low | met |
| supply ripple at the two band ends | at most 3 uA/V | 1.38 uA/V | slow_cold, range_low | met |
| section ripple, 10 kHz to 10 MHz (section_ripple) | at most 1.2 uA/V | 0.97 uA/V | fast_hot | met |
| section ripple at 20 MHz (section_ripple_20meg) | at most 1.3 uA/V | 1.54 uA/V (7 of 9 outside) | slow_cold, range_low | missed, pending |
| servo loop gain at 1 kHz at the band ends | at least 20 dB | 48.4 dB | slow_cold | met |
| servo phase margin at the band ends | at least 45 deg | 76.5 deg | fast_hot | met |
| start-up at the band ends | at most 20 us | 13.4 us | slow_cold, range_high | met |
| power of the testbench supply (load follower copy and its 1.3 uA bias included) over codes 0 to 15 in range_low and in range_high | at most 80 uW | 47.3 uW | tt | met |
| phase at 2 f_o at codes 0, 5 and 15 of the nominal range, stretch | 51 to 55 deg | 49.84 deg at code 15 (8 of 9 outside) | fast_hot | missed, pending |
| f_o at codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times f_o at code 5 | within 8 % | +1.39 % at code 1 | tt | met |
| start-up at codes 0 and 15 | at most 20 us | 13.2 us at code 0 | slow_cold | met |
| testbench supply current (load follower copy and its 1.3 uA bias included) with the host sink off and its 10 MOhm left on ibias, over that in operation | at most 0.5 | 0.38 | slow_cold | met |
| testbench supply current (load follower copy and its 1.3 uA bias included) with ibias open, over that in operation | at most 1 | 0.35 | slow_cold | met |
| testbench supply current (load follower copy and its 1.3 uA bias included) at 0.5 IB2, over that in operation | at most 1 | 0.93 | fast_hot | met |
| peak testbench supply current (load follower copy and its 1.3 uA bias included) while IB2 ramps from zero in 10 us, over that in operation | at most 2 | 1.56 | tt | met |
| the same for a 100 us ramp | at most 2 | 1.00 | every corner | met |
| servo loop gain at 1 kHz, codes 0 and 15 | at least 20 dB | 48.4 dB | slow_cold | met |
| the same at ss, 1.14 V and 85 C | at least 20 dB | 46.9 dB | slow_cold at 85 C | met |
| phase at a 2.0 MHz carrier, 30 mismatch samples | 65 to 115 deg | 56.2 to 128.3 deg (3 outside) | tt | out of reach, pending |
| smallest VDS - VDSAT of every MOS meant to saturate, codes 0, 5 and 15 | at least 50 mV | -35.5 mV | slow_cold, code 0 | out of reach, pending |
| f_o of the real-number model at code 5 | 1.90 to 2.10 MHz | 1.994 MHz | tt | met |
| core alone, phase at 2 f_o (signoff/allpass_core.toml) | 49 to 57 deg | 50.48 deg | fast_hot | met |
| PTAT source alone, I_PTAT at 27 C (signoff/ptat_source.toml) | 1.0 to 2.0 uA | 1.34 to 1.66 uA | slow_cold, fast_hot | met |
| drawn PTAT resistor against the schematic's (signoff/ptat_source.toml) | within 1 % | +0.03 % | fast_hot | met |
| gain cell alone, Io at code 5 against I_PTAT IB1/IB2 (signoff/gain_cell.toml) | within 2 % | -1.32 % | fast_hot | met |
| DAC alone, IB1/IB2 at code 5 against 1.0 (signoff/bias_dac.toml) | within 2 % | -0.03 % | slow_cold | met |
| whole macro, phase at 2 f_o at code 5 (signoff/macro.toml) | 49 to 57 deg | 50.30 to 50.82 deg | fast_hot, slow_cold | met |
| whole macro, phase at 2 f_o at code 5 in range_high (signoff/macro.toml) | 49 to 57 deg | 49.55 to 49.78 deg | fast_hot, slow_cold | met |
| whole macro, lowest in-band phase at 2 f_o over the codes of range_high (signoff/macro.toml) | at least 49 deg, stretch 49.5 deg | 49.53 to 49.78 deg | fast_hot, slow_cold | met, stretch met |

The section's supply ripple from 10 kHz to 10 MHz keeps under 1.2 uA/V at every corner and at the ten crossings of `make crossings`, as the quadrature generator's budget asks. At 1.14 V and 0 C the ripple no longer climbs as vdd falls, since the copy that feeds the common-gate bias stack keeps its saturation margin there (doc/design_notes.md, section Margins at 1.14 V). The capacitive floor at 20 MHz reads 1.22 to 1.54 uA/V over those settings and the corners, above the project's 1.3 uA/V, and stands on the pending list with three attempts. In range_high a second lead capacitor from in to out is switched in, because f_o/Io is 1.6 times higher there and the node poles' excess phase with it, so the lowest in-band phase of range_high on the whole macro keeps 49.53 deg at fast_hot and 49.12 deg at the worst crossing. The second lead roughly doubles the in-band gain error of range_high, to 0.66 dB at the worst crossing.

With the ranges, some setting reaches 1.0 and 4.0 MHz at every corner. range_low at code 0 and range_high at code 15 give 0.52 to 4.98 MHz at slow_cold and 0.79 to 7.11 MHz at fast_hot. range_high at code 15 lies above the band, and doc/datasheet.md states its phase there. The mismatch rows are out of reach: the kit's npn13G2 model draws 10 % of area per instance, every added instance reorders the draws, and in the committed draws one sample's DC output error takes the whole load current. doc/datasheet.md gives the characteristics as minimum, typical and maximum over the corners, with the curves that `make plots` draws, the per-block tables and the layout rules. The block testbenches, the whole-circuit tuning, ripple and start-up testbenches and the whole macro's range_high sweep were run at ten crossings of the specified ranges with the blocks extracted (`make crossings`), and doc/crossings.md records the results.

## Layout

![layout of the macro](doc/timephase_layout.png)

The macro is drawn in Magic, each block by a script of its own with the helpers of layout/common.tcl, and layout/timephase.tcl places the four block layouts and joins them with straight straps in a channel between the two rows. Magic writes build/gds/timephase.gds and build/lef/timephase.lef, and `make plot` draws the picture above. Neither the GDS, the LEF nor any extraction output is committed. doc/datasheet.md lists each block's matching and area, the macro's pin shapes and the layout rules that `make rules` measures.

## Pins

| pin | kind | level | notes |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with the digital decimator |
| vss | ground | 0 V | substrate |
| in | current input | one VBE, 0.55 to 0.75 V | signal current into the pin |
| out | current output | set by the load, about one VBE | signal current out of the pin, zero nominal DC |
| ibias | bias input | vdd - VSG | IB2 = 1.3 uA drawn out of the pin by the host. With the pin open the integrator bias is clamped off |
| code[3:0] | static CMOS | 0 or vdd | tuning code, 5 nominal |
| range_low | static CMOS | 0 or vdd | low range, f_o x 0.625, while range_high is low |
| range_high | static CMOS | 0 or vdd | high range, f_o x 1.6, while range_low is low. Both pins at the same level select the nominal range |

## Design

The cells are one block a file in cells/, hand-written SPICE subcircuits with the reason for each size beside the device, and doc/datasheet.md describes each block. The PTAT mirror has its diode on the 32-unit side, because with the diode on the small side the loop gain around the cell is +3.1 and the operating point cannot hold, although .op finds it. R is set by the default of the parameter lres (4 legs of 34.96 um), trimmed for a measured 90 degree crossing of 2.00 MHz at tt on the whole circuit with all four blocks extracted. The run above reads 1.990 MHz there, after the cascode filter and the second lead were added, and R was not trimmed again. The design review is kept in doc/design_review.rst and the design failures met on the way in doc/design_notes.md, with the attempts on each row that stays missed. doc/attempts holds the three records of each row that carries out_of_reach (gain_flatness_mismatch, main_mismatch and headroom).

## Planted faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each must turn a passing row or check into a failing one.

| patch | slip | caught by |
|---|---|---|
| integrator_one_to_one.patch | the integrator's output device drawn with as many units as its diode, in the schematic and the layout | main_corners of signoff/timephase.toml |
| code_bits_swapped.patch | code[0] and code[1] swapped where the top level wires the DAC | tuning_code2 |
| ptat_resistor_length.patch | the PTAT resistor's leg length typed 10 % long in the schematic, which the layout follows after its rebuild, so the model's f_o moves | model_fo |
| q4_collector_open.patch | one Q4 collector contact left out of the layout | lvs of signoff/allpass_core.toml |
| ptat_leg_uncorrected.patch | the PTAT resistor's legs drawn at the schematic's lres without the length that the kit's model adds for the bends, so the drawn R is about 2 % low | ptat_resistor of signoff/ptat_source.toml |
| q3g_base_on_ib1.patch | the Q3g bases drawn onto the ib1 tracks instead of iptat in the gain cell's layout | lvs of signoff/gain_cell.toml |
| macro_straps_swapped.patch | the straps of ib1 and ib2 swapped where the DAC meets the gain cell in the macro | lvs of signoff/macro.toml |

## Testbenches

Every testbench is a plain ngspice deck in benches/. The input is a signal current in parallel with 100 MOhm and 30 fF, the load is a copy of the follower biased by 1.3 uA, ibias is drawn by a 1.3 uA sink in parallel with 10 MOhm, and the code and range pins are driven through 1 kOhm. The ripple, loop and start-up testbenches also run at the band ends (parameter band): range_low at code 0, and range_high at the lowest code whose f_o reaches 4 MHz at the corner, which benches/band_end.spice finds from the phase at 4 MHz. The power testbench also runs in range_low and range_high over codes 0 to 15. The fixture sets a starting guess for the PTAT cell's operating point, since at fast_hot the operating point otherwise fails after a reset at some codes, and gmin at a tenth of its default, since at the hot crossings the operating point otherwise fails at some settings. Each AC testbench reads the integrator bias from a replica of Q4g, four npn13G2 units held at Q4g's base and collector voltages, since the extracted gain cell renames its devices, and checks that it is up before it writes any record. In a nominal run with the gain cell from its schematic, where Q4g can be probed, the replica read 1.41847 uA against 1.41846 uA at Q4g. Records are turned into figures by the measurement package in measure/, which has its own tests in tests/.

| testbench | figures |
|---|---|
| ac | fo_mhz, gain_error_db, phase_2fo_deg, io_ua, iout_dc_na |
| drift | f_o at 0, 27 and 85 C in one deck, drift_pct |
| ripple | supply_ua_per_v at the run's setting and supply_max_ua_per_v, the largest of code 5, code 15 and code 15 in range_low, each from 10 kHz to 20 MHz, and for the section rows the largest from 10 kHz to 10 MHz and the value at 20 MHz over the same settings. Code 15 of range_high is printed alone. A band-end run measures its own setting alone |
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
| blocks/ptat | the PTAT source alone, I_PTAT and its settling after a supply ramp, for signoff/ptat_source.toml and the crossings |
| blocks/gain_cell | the gain cell alone at code 5 with bench currents for IB1, IB2 and I_PTAT and the core as load, Io against I_PTAT IB1/IB2, for signoff/gain_cell.toml |
| blocks/dac | the DAC alone into the gain cell's input diodes, IB1/IB2 against 0.5 + 0.1 code, for signoff/bias_dac.toml and the crossings |
| blocks/gain | the gain cell alone at codes 0, 5 and 15, for the crossings |
| resistor (benches/resistor.py) | r_error_pct, the R between two nets of a block's extracted netlist against its schematic, by an operating point of both with the kit's models |
| macro_ac | the whole extracted macro, with its straps, at code 5 in the nominal range and in range_high: f_o, the gain error and the phase at 2 f_o, for signoff/macro.toml. It takes its source, load and pin drive from benches/pins.spice, the part of the fixture that reaches no node inside a block, and the starting guess for the PTAT cell by the flat macro's net names, both through benches/macro_fixture.spice |
| macro_tuning | the whole extracted macro at the 16 codes of range_high: f_o at each code and, over the codes with f_o from 1 to 4 MHz, the lowest and highest phase at 2 f_o and the largest gain error, for signoff/macro.toml and the crossings. Like macro_ac it sets the fixture's starting guess for the PTAT cell by the flat macro's net names, and it stops when the supply current shows the bias down or an operating point failed |
| blocks/ripple_path | the whole circuit with each block on a supply of its own, so that the supply ripple at out, Io, IB1, IB2 and I_PTAT can be read for each block's supply alone, at code 15. A diagnostic without rows, run by hand at a crossing |

## Commands

| command | does |
|---|---|
| `make test` | the project's test command: prints signoff/pending, runs the tests in tests/, builds the layout and then runs `signoff run` on each configuration in signoff/ |
| `make` | the main job, the ac testbench at tt without the mismatch run. It prints f_o, the gain error and the phase at 2 f_o |
| `make sim BENCH=ac CORNER=slow_cold` | one testbench at one corner |
| `make layout` | builds the GDS of the four blocks and of the macro in build/gds/, and the macro's LEF build/lef/timephase.lef, in Magic |
| `make plot` | draws doc/allpass_core_layout.png and doc/timephase_layout.png from the built layout |
| `make rules` | measures LU.b and the wide-metal spacing on every built GDS, the macro's included |
| `make model-thd` | THD of the real-number model against input amplitude, 0.05 to 1 uA peak, into doc/records/model_thd.md |
| `make model-settle` | settling of the model's output after each code step, into doc/records/model_settle.md |
| `make crossings` | runs the block testbenches, the whole-circuit ripple, tuning and start-up testbenches and the whole macro's range_high sweep at the crossings, outside CI, into build/crossings/ |
| `make plots` | runs the testbenches of benches/datasheet.toml into build/plots/ and draws the curves of the datasheet into doc/ with doc/plots/plot.py, outside CI (needs matplotlib) |

The project needs `signoff`, the sign-off command of this machine, with ngspice, Magic, KLayout and Icarus Verilog, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, pytest and the klayout module. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

A configuration of kind models does not check that the corners are there, that every block is transistors, or that a figure comes from a simulation. The project checks these itself. tests/test_cells.py holds the configuration's corners to the specified supply and temperature ranges, and holds every cell to kit devices and the project's own subcircuits, with no primitive or ideal element, with junction areas on every MOS and no multiplier on an own subcircuit. Every figure is printed either by ngspice in the testbench's own run or by the measurement package from records that the same run wrote, and a missing or garbled record fails.
