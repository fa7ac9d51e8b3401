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

The figures below come from `signoff run signoff/timephase.toml --release` on the committed design, on the whole circuit with all four blocks (allpass core, PTAT source, gain cell and DAC) simulated from their extracted layouts. The run without `--release` prints the same figures. The worst corner of each row is given. Corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, 0 C, res, cap and hbt wcs) and fast_hot (ff, 1.26 V, 85 C, bcs). The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off.

| configuration | what it signs off | `signoff run` | `signoff run --release` |
|---|---|---|---|
| signoff/timephase.toml | every row of the specification and the project's rows, on the whole circuit with the four blocks extracted, and three planted faults | SIGNOFF OPEN | SIGNOFF OPEN |
| signoff/allpass_core.toml | the core's DRC, LVS, extraction and its row on the core alone, and one planted fault | SIGNOFF PASS | SIGNOFF PASS |
| signoff/ptat_source.toml | the PTAT source's DRC, LVS, extraction, I_PTAT at 27 C and the drawn R, and one planted fault | SIGNOFF PASS | SIGNOFF PASS |
| signoff/gain_cell.toml | the gain cell's DRC, LVS, extraction and Io at code 5, and one planted fault | SIGNOFF PASS | SIGNOFF PASS |
| signoff/bias_dac.toml | the DAC's DRC, LVS, extraction and its ratio at code 5 | SIGNOFF PASS | SIGNOFF PASS |
| signoff/macro.toml | the assembled macro's DRC, LVS, extraction and LEF, the phase at 2 f_o on the whole extracted macro, and one planted fault | SIGNOFF PASS | SIGNOFF PASS |

signoff/timephase.toml ends in SIGNOFF OPEN with and without `--release`, not SIGNOFF PASS. The two rows that fail there (gain_flatness_mismatch and headroom) each carry out_of_reach with three records in doc/attempts/, so report.json marks each as a row that may stand at a release, no other row fails, and every failing row is on the pending list. Without those two rows on the pending list the same release ends in SIGNOFF FAIL. SIGNOFF PASS would need both rows met.

| row | limit | worst | where | status |
|---|---|---|---|---|
| f_o at code 5 (main_typical) | 1.90 to 2.10 MHz | 1.999 MHz | tt | met |
| f_o drift at code 5, 0 to 85 C | at most 4 % | 1.33 % | slow_cold | met |
| gain from f_o/20 to 5 f_o | at most 0.8 dB | 0.29 dB | slow_cold | met |
| gain, 30 mismatch samples | at most 0.8 dB | 4.69 dB (27 outside) | tt, sample 3 | out of reach, pending |
| phase at 2 f_o | 49 to 57 deg | 50.58 deg | fast_hot | met |
| supply ripple to output at code 5, 10 kHz to 20 MHz | at most 3 uA/V | 1.38 uA/V | slow_cold | met |
| THD at f_o, 0.1 uA peak | at most 3 % | 1.91 % | slow_cold | met |
| f_o at code 0 against half of code 5 | within 8 % | +1.72 % | tt | met |
| f_o at code 15 against twice code 5 | within 8 % | -2.74 % | tt | met |
| power over codes 0 to 15 | at most 80 uW | 49.1 uW | tt | met |
| phase at a 2.0 MHz carrier (main_corners) | 65 to 115 deg | 77.8 to 102.2 deg | slow_cold, fast_hot | met |
| servo phase margin, codes 0 and 15 | at least 45 deg | 76.5 deg | fast_hot | met |
| start-up, the core's copies of Io within 2 % from the start of a 10 us ramp | at most 20 us | 11.3 us | slow_cold | met |
| model against transistors, phase at 2 f_o | at most 3 deg | 0.0081 deg | fast_hot | met |
| drift, stretch | at most 2 % | 1.33 % | slow_cold | met |
| THD, stretch | at most 2 % | 1.91 % | slow_cold | met |

The THD row of the specification is judged on the schematic. Here it runs with all four blocks extracted, which is the stricter case.

The project's own rows, from the same runs, are in the table below. The range rows judge every one of the 48 settings (16 codes in 3 ranges) of the tuning testbench at each corner. The block rows come from each block's own configuration, with the block extracted and its next stage as load.

| row | limit | worst | where | status |
|---|---|---|---|---|
| lowest f_o over the 48 settings (band_low_end) | at most 1.0 MHz | 0.795 MHz | fast_hot | met |
| highest f_o over the 48 settings (band_high_end) | at least 4.0 MHz | 4.98 MHz | slow_cold | met |
| phase at 2 f_o over every setting with f_o in 1 to 4 MHz | 49 to 57 deg | 49.28 to 51.77 deg | fast_hot, slow_cold | met |
| gain from f_o/20 to 5 f_o over the same settings | at most 0.8 dB | 0.40 dB | slow_cold | met |
| f_o at code 5 in range_low against 0.625 times the nominal | within 3 % | +0.97 % | tt | met |
| f_o at code 5 in range_high against 1.6 times the nominal | within 3 % | -1.29 % | tt | met |
| supply ripple, largest of code 5, code 15 and code 15 in range_low | at most 3 uA/V | 2.43 uA/V | slow_cold, range_low | met |
| supply ripple at the two band ends | at most 3 uA/V | 1.32 uA/V | slow_cold, range_low | met |
| servo loop gain at 1 kHz at the band ends | at least 20 dB | 48.4 dB | slow_cold | met |
| servo phase margin at the band ends | at least 45 deg | 76.5 deg | fast_hot | met |
| start-up at the band ends | at most 20 us | 13.1 us | slow_cold, range_high | met |
| power over codes 0 to 15 in range_low and in range_high | at most 80 uW | 49.1 uW | tt | met |
| phase at 2 f_o at codes 0, 5 and 15 of the nominal range, stretch | 51 to 55 deg | 50.07 deg at code 15 (6 of 9 outside) | fast_hot | missed, pending |
| f_o at codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times f_o at code 5 | within 8 % | +1.35 % at code 1 | tt | met |
| start-up at codes 0 and 15 | at most 20 us | 13.8 us at code 15 | slow_cold | met |
| supply current with the host sink off and its 10 MOhm left on ibias, over that in operation | at most 0.5 | 0.37 | slow_cold | met |
| supply current with ibias open, over that in operation | at most 1 | 0.34 | slow_cold | met |
| supply current at 0.5 IB2, over that in operation | at most 1 | 0.94 | fast_hot | met |
| peak supply current while IB2 ramps from zero in 10 us, over that in operation | at most 2 | 1.11 | tt | met |
| the same for a 100 us ramp | at most 2 | 1.00 | every corner | met |
| servo loop gain at 1 kHz, codes 0 and 15 | at least 20 dB | 48.4 dB | slow_cold | met |
| the same at ss, 1.14 V and 85 C | at least 20 dB | 46.9 dB | slow_cold at 85 C | met |
| phase at a 2.0 MHz carrier, 30 mismatch samples | 65 to 115 deg | 67.0 to 110.5 deg | tt | met |
| smallest VDS - VDSAT of every MOS meant to saturate, codes 0, 5 and 15 | at least 50 mV | -48.0 mV | slow_cold, code 15 | out of reach, pending |
| f_o of the real-number model at code 5 | 1.90 to 2.10 MHz | 2.003 MHz | tt | met |
| core alone, phase at 2 f_o (signoff/allpass_core.toml) | 49 to 57 deg | 50.66 deg | fast_hot | met |
| PTAT source alone, I_PTAT at 27 C (signoff/ptat_source.toml) | 1.0 to 2.0 uA | 1.34 to 1.66 uA | slow_cold, fast_hot | met |
| drawn PTAT resistor against the schematic's (signoff/ptat_source.toml) | within 1 % | +0.03 % | fast_hot | met |
| gain cell alone, Io at code 5 against I_PTAT IB1/IB2 (signoff/gain_cell.toml) | within 2 % | -1.32 % | fast_hot | met |
| DAC alone, IB1/IB2 at code 5 against 1.0 (signoff/bias_dac.toml) | within 2 % | -0.03 % | slow_cold | met |
| whole macro, phase at 2 f_o at code 5 (signoff/macro.toml) | 49 to 57 deg | 50.48 to 50.94 deg | fast_hot, slow_cold | met |
| whole macro, phase at 2 f_o at code 5 in range_high (signoff/macro.toml) | 49 to 57 deg | 49.14 to 49.74 deg | fast_hot, slow_cold | met |

The in-band phase at fast_hot keeps 0.28 deg above its floor on the four blocks and 0.14 deg on the whole macro with its straps. Its lowest setting is range_high at code 5 (3.86 MHz), where Io is 1.6 times lower than in the nominal range at the same pole, so the direct path's delay costs about 1.1 deg more. A 40 fF capacitor from in to out in the core feeds the signal forward past the node poles at in and out, and it was sized on the whole macro, whose in and out leave to the left edge clear of the other tracks (doc/design_notes.md, section Drawn blocks and the macro). With the ranges, some setting reaches 1.0 and 4.0 MHz at every corner. The codes alone give 1.02 to 3.89 MHz at tt, and range_low at code 0 and range_high at code 15 widen that to 0.64 to 6.08 MHz at tt, 0.52 to 4.98 MHz at slow_cold and 0.79 to 7.36 MHz at fast_hot. The supply current at 2 IB2 is printed and not bound, because the DAC's own branches carry twice their current there while Io stays at its value.

Over the 30 mismatch samples at tt the carrier phase spans 67.0 to 110.5 deg. The row main_mismatch keeps out_of_reach with its three attempt records in doc/attempts while it is met, since it is marginal. About 2 % of samples fall outside 65 to 115 deg, so a set of 30 draws passes about one time in two, and a change that adds or removes a device reorders the draws (a run before the second decoupling capacitor on biasf read 54.0 deg in one sample). The spread comes from the core's npn13G2 units and PMOS mirrors, whose kit model draws 10 % of area per npn instance, with the extracted bias blocks adding their own spread of Io, and the DC error shifts the bias of the next follower, so a cascaded section sees its pole moved by the same ratio as its follower bias.

doc/datasheet.md gives the characteristics as minimum, typical and maximum over the corners, with the curves that `make plots` draws. The block testbenches and the whole-circuit tuning and ripple testbenches were run at ten crossings of the specified ranges with the four blocks extracted (`make crossings`), and doc/crossings.md records the results with the failures found on the way. Every row was met there except the supply ripple at code 15 in range_low at ss MOS with bcs passives, 1.14 V and 0 C, which reads 3.12 uA/V with typical npn and 3.63 uA/V with wcs npn against 3 uA/V and stands on the pending list.

## Layout

![layout of the macro](doc/timephase_layout.png)

The macro is drawn in Magic. Each block has a script of its own (layout/allpass_core.tcl, layout/ptat_source.tcl, layout/gain_cell.tcl and layout/bias_dac.tcl), which places the kit's device generators with the helpers of layout/common.tcl, and layout/timephase.tcl places the four block layouts and joins them. The core sits top left, the DAC, turned by 180 degrees, top right, the gain cell bottom left and the PTAT source bottom right. The nets between the blocks (in, out, range_low, range_high, the supplies, io, ib1, ib2, isense, iptat and ipull) run on Metal4 tracks in the channel between the rows, each block pad reaching its track with a straight Metal3 strap. Magic writes build/gds/timephase.gds and build/lef/timephase.lef, and `make plot` draws the picture above from the GDS. Neither the GDS, the LEF nor any extraction output is committed.

| block | matching | area (um2) | run |
|---|---|---|---|
| allpass_core | follower and integrator arrays and the capacitor sections in common centroid between dummies, mirrors interdigitated, substrate rings around the arrays | 11476 | `signoff run signoff/allpass_core.toml` |
| ptat_source | the 4 : 32 delta-VBE array in common centroid with dummies and a substrate ring, the rppd legs side by side with a dummy leg at each end, the 4 pF decoupling capacitor beside the mirror gate | 7997 | `signoff run signoff/ptat_source.toml` |
| gain_cell | the 4, 32, 32 and 4 unit loop array in common centroid with dummies and a substrate ring, the servo's compensation capacitor on Q2g's collector and the 1 pF shunts of ib1 and iptat beside the array | 7219 | `signoff run signoff/gain_cell.toml` |
| bias_dac | the unit PMOS sources in one row in an order that spreads each bit over the row, with a dummy at each end | 1981 | `signoff run signoff/bias_dac.toml` |
| timephase (macro) | the four blocks and their straps, 216.4 x 202.06 um in its LEF | 43755 | `signoff run signoff/macro.toml` |

All five pass the kit's DRC and the LVS of signoff, and the macro's LEF passes signoff's lef check. The PTAT script takes the rppd leg length from the schematic's lres, so a retrim of R moves both, and since LVS does not compare resistor bodies the row ptat_resistor holds the extracted R to the schematic's within 1 %. layout/rules.py (`make rules`) measures on every GDS the largest distance from an N+ area outside a well to a substrate tie (LU.b, at most 20 um) and the wide-metal spacing rules:

| GDS | LU.b (um) | Metal1 space beside a wide line (um) | Metal2 (um) | Metal3 (um) | Metal4 (um) | width and run over 10 um, Metal1 to Metal5 |
|---|---|---|---|---|---|---|
| allpass_core | 9.70 | 0.355 | 0.245 | no neighbour within 2.4 um | 1.800 | no such line, or no neighbour within 6 um |
| ptat_source | 4.88 | 0.375 | no neighbour within 2.4 um | 1.550 | no neighbour within 2.4 um | no such line, or no neighbour within 6 um |
| gain_cell | 2.33 | 0.375 | no neighbour within 2.4 um | no neighbour within 2.4 um | no neighbour within 2.4 um | no such line, or no neighbour within 6 um |
| bias_dac | 1.66 | no neighbour within 2.2 um | 2.035 | 2.050 | not drawn | no such line |
| timephase | 9.70 | 0.355 | 0.245 | 1.550 | 1.800 | no such line, or no neighbour within 6 um |

The limits are 0.22 um for Metal1, 0.24 um for Metal2 to Metal5 and 0.6 um beside a line whose width and run both pass 10 um. TopMetal2 is not drawn.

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

The macro is 216.4 x 202.06 um in its LEF (signoff's area figure is 43755 um2) with its origin at the lower left corner. The pin shapes below are those of build/lef/timephase.lef, as `make layout` writes it, in um from the origin. Each pin reaches the macro's edge. in, out and the range pins are the Metal4 tracks of the channel. in and out run to the left edge, short and clear of the other tracks, the range pins run to the right edge, and vdd and vss are 2 um wide Metal4 tracks from the left edge. The LEF lists the rest of the macro as obstruction on GatPoly, Metal1 to Metal5 and TopMetal1, which carry the MIM capacitors, so only TopMetal2 may cross the macro.

| pin | layer | edge | x from | x to | y from | y to |
|---|---|---|---|---|---|---|
| vdd | Metal4 | left | 0.000 | 47.400 | 94.260 | 96.260 |
| vss | Metal4 | left | 0.000 | 53.900 | 90.060 | 92.060 |
| in | Metal4 | left | 0.000 | 37.930 | 100.860 | 101.260 |
| out | Metal4 | left | 0.000 | 69.800 | 99.660 | 100.060 |
| range_low | Metal4 | right | 80.500 | 216.400 | 98.460 | 98.860 |
| range_high | Metal4 | right | 90.500 | 216.400 | 97.260 | 97.660 |
| ibias | Metal3 | right | 215.200 | 216.400 | 108.860 | 109.860 |
| code3 | Metal3 | right | 215.200 | 216.400 | 112.260 | 113.260 |
| code2 | Metal3 | right | 215.200 | 216.400 | 115.360 | 116.360 |
| code1 | Metal3 | right | 215.200 | 216.400 | 118.460 | 119.460 |
| code0 | Metal3 | right | 215.200 | 216.400 | 121.560 | 122.560 |

## Design

| cell | file | contents |
|---|---|---|
| ptat_source | cells/ptat_source.spice | Qa (4 units, diode-connected, driving the common base) and Qb (32 units in common centroid around Qa) with rppd R of 37.0 kOhm in Qb's emitter, a self-cascoded 1:1 PMOS mirror with its diode on Qb's collector and its gate decoupled to vdd by 4 pF, a start-up released by a weak copy of the mirror current, and the I_PTAT copies. Drawn in layout/ptat_source.tcl |
| gain_cell | cells/gain_cell.spice, cells/gain_loop.spice | alternating loop of Q1g (4 units), Q2g (32), Q3g (32) and Q4g (4) in one common-centroid array, a 0.8/1 um NMOS servo on the shared emitter node compensated at Q2g's collector, the bias-present clamp, which grounds B3 while the DAC sense current is below about 0.1 to 0.2 IB2, and the servo hold, which pulls the servo gate to vdd while the clamp holds. Drawn in layout/gain_cell.tcl |
| bias_dac | cells/bias_dac.spice | PMOS diode at ibias and self-cascoded unit sources of 0.1 IB2: 10 for IB2, 5 fixed plus 1, 2, 4 and 8 switched for IB1, and one for the clamp sense, each switch driven by an inverter from its code pin. Drawn in layout/bias_dac.tcl |
| allpass_core | cells/allpass_core.spice, cells/integrator.spice, layout/allpass_core.tcl | follower (two units per device), integrator (Q3 two units, Q4 four) with its capacitance at X in a fixed part and two sections that NMOS switches join at their bottom plates (4.02 pF nominal, 2.40 pF in range_high, 6.62 pF in range_low), LV-cascoded PMOS feed and direct mirrors (cells/pmos_mirror.spice), the bias mirror whose copies (follower bias, DC source, gate-stack source) take their gate through a 0.3/2 um PMOS resistor and 2 pF to vdd in two capacitors, NMOS common-gate stages under Q1 and Q2, the cascode bias replica, and a 40 fF lead capacitor from in to out. Drawn in Magic with the follower and integrator arrays and the capacitor sections in common centroid, the mirrors interdigitated and substrate rings around the arrays |
| model | model/timephase.sv | real-number SystemVerilog model for the chip's simulations, with real input and output currents in uA, code[3:0], range_low, range_high and a parameter file. It evaluates I_PTAT = VT ln 8 / R(T), the DAC ratio with each bit's measured weight, the gain-cell error, the integrator's large-signal law dI3/dt = I3 (Io + k_f i - I3) / (C_eff VT), the direct path's gain and delay and the 2x output, at the fixed step that the parameter file states. C_eff, k_f and the direct path's gain and delay are those of the range that the pins select. It leaves out the gate filter of the bias mirror, so after a code step its copies of Io follow Io at once, where the transistors' copies lagged by 0.2 to 1.1 us with 1 pF on the filter. The 2 pF now drawn doubles the filter's time constant, and the lag was not measured again |
| timephase | cells/timephase.spice, layout/timephase.tcl | top-level wiring of the four blocks, included by the testbenches, and the macro's layout, whose straps come into every whole-circuit run by extraction |

The PTAT mirror has its diode on the 32-unit side, because with the diode on the small side the loop gain around the cell is +3.1 and the operating point cannot hold, although .op finds it. R is set by the default of the parameter lres (4 legs of 34.96 um), trimmed for a measured 90 degree crossing of 2.00 MHz at tt on the whole circuit with all four blocks extracted, where the run above reads 1.9992 MHz. The layout of the PTAT source takes the same lres. The lead capacitor was added when the pad routes of the drawn blocks took band_phase_low at fast_hot from 49.07 to 48.97 deg, and it was raised from 20 to 40 fF when the macro's straps took range_high at code 5 to 48.62 deg. It lowers f_o by about 2.5 %, which the retrim took back. The gate filter of the bias mirror keeps supply ripple on Io, from the PTAT source and from the current that the supply drives through Q4g's collector capacitance, off the follower bias and the DC source, which no longer cancel above f_o. The servo hold lets the translinear loop leave the clamp from low Io when IB2 returns, so an IB2 ramp from zero never overshoots the current in operation by more than 1.3 times. The design review is kept in doc/design_review.rst and the design failures met on the way in doc/design_notes.md, with the attempts on each row that stays missed. doc/attempts holds the three records of each row that carries out_of_reach, gain_flatness_mismatch and headroom, and the three of main_mismatch, which carried it until the run above met it.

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

Every testbench is a plain ngspice deck in benches/. The input is a signal current in parallel with 100 MOhm and 30 fF, the load is a copy of the follower biased by 1.3 uA, ibias is drawn by a 1.3 uA sink in parallel with 10 MOhm, and the code and range pins are driven through 1 kOhm. The ripple, loop and start-up testbenches also run at the band ends (parameter band): range_low at code 0, and range_high at the lowest code whose f_o reaches 4 MHz at the corner, which benches/band_end.spice finds from the phase at 4 MHz. The power testbench also runs in range_low and range_high over codes 0 to 15. The fixture sets a starting guess for the PTAT cell's operating point, since at fast_hot the operating point otherwise fails after a reset at some codes. Each AC testbench reads the integrator bias from a replica of Q4g, four npn13G2 units held at Q4g's base and collector voltages, since the extracted gain cell renames its devices, and checks that it is up before it writes any record. In a nominal run with the gain cell from its schematic, where Q4g can be probed, the replica read 1.41847 uA against 1.41846 uA at Q4g. Records are turned into figures by the measurement package in measure/, which has its own tests in tests/.

| testbench | figures |
|---|---|
| ac | fo_mhz, gain_error_db, phase_2fo_deg, io_ua, iout_dc_na |
| drift | f_o at 0, 27 and 85 C in one deck, drift_pct |
| ripple | supply_ua_per_v at the run's setting and supply_max_ua_per_v, the largest of code 5, code 15 and code 15 in range_low. A band-end run measures its own setting alone |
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
| macro_ac | the whole extracted macro, with its straps, at code 5 in the nominal range and in range_high: f_o, the gain error and the phase at 2 f_o, for signoff/macro.toml. It takes its source, load and pin drive from benches/pins.spice, the part of the fixture that reaches no node inside a block |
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
| `make crossings` | runs the block testbenches at the crossings, outside CI, into build/crossings/ |
| `make plots` | runs the testbenches of benches/datasheet.toml into build/plots/ and draws the curves of the datasheet into doc/ with doc/plots/plot.py, outside CI (needs matplotlib) |

The project needs `signoff`, the sign-off command of this machine, with ngspice, Magic, KLayout and Icarus Verilog, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3 with numpy, pytest and the klayout module. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending, which CI prints.

A configuration of kind models does not check that the corners are there, that every block is transistors, or that a figure comes from a simulation. The project checks these itself. tests/test_cells.py holds the configuration's corners to the specified supply and temperature ranges, and holds every cell to kit devices and the project's own subcircuits, with no primitive or ideal element, with junction areas on every MOS and no multiplier on an own subcircuit. Every figure is printed either by ngspice in the testbench's own run or by the measurement package from records that the same run wrote, and a missing or garbled record fails.
