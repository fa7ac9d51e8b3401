# timephase datasheet

timephase is a current-mode first-order allpass phase shifter for IHP SG13G2 at 1.2 V. It is placed in the receive path of an inductive position-sensor chip, where it turns the phase of the received carrier to match the reference of the synchronous demodulator. Its transfer is

    H(s) = i_out / i_in = (sC - gm) / (sC + gm),   gm = Io / VT

so the gain is flat while the phase falls from 180 deg through 90 deg at the pole f_o to 0 deg. A static 4-bit code tunes f_o, nominally over 1 to 4 MHz, and translinear PTAT biasing holds it over 0 to 85 C. A delta-VBE source gives I_PTAT = VT ln(8) / R, and an alternating translinear loop scales it by IB1/IB2 to the integrator bias Io, so

    f_o = ln(8) (IB1/IB2) / (2 pi R C),   IB1/IB2 = 0.5 + 0.1 code

and VT drops out. Code 5 gives the nominal 2 MHz. Every figure in this datasheet is untrimmed.

## Block diagram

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

| block | function |
|---|---|
| ptat_source | I_PTAT = VT ln(8) / R from a 4 and 32 unit npn13G2 pair with an rppd R of 37.0 kOhm, with its own start-up |
| bias_dac | IB2 and IB1 = (0.5 + 0.1 code) IB2 from unit PMOS sources of 0.1 IB2, mirrored from the current drawn at ibias |
| gain_cell | Io = I_PTAT IB1 / IB2 from an alternating translinear loop with an NMOS servo, and a clamp that holds Io off while IB2 is absent |
| allpass_core | npn13G2 current follower, integrator of Q3, Q4 and a 4 pF cap_cmim, LV-cascoded PMOS mirrors, the DC source and a 40 fF lead capacitor from in to out |

## Pins

| pin | direction | level | description |
|---|---|---|---|
| vdd | supply | 1.14 to 1.26 V | shared with the digital decimator |
| vss | ground | 0 V | substrate |
| in | current input | one VBE, 0.55 to 0.75 V | signal current into the pin |
| out | current output | one VBE, set by the load | signal current out of the pin, zero nominal DC |
| ibias | bias input | vdd - VSG | IB2 of 1.3 uA is drawn out of the pin by the host. With the pin open the integrator bias is clamped off |
| code[3:0] | static CMOS input | 0 or vdd | tuning code, 5 nominal |
| range_low | static CMOS input | 0 or vdd | low range (f_o x 0.625) while range_high is low |
| range_high | static CMOS input | 0 or vdd | high range (f_o x 1.6) while range_low is low |

### Range pins

The range pins switch two sections of the integrator capacitance at X by their bottom plates, so f_o moves by a fixed factor at every code while Io stays at its value. Both pins at the same level select the nominal range. The ranges widen the tuning band, because the code alone spans 0.5 to 2 times its code 5 f_o and that span moves with the RC product over the corners.

| range_low | range_high | range | capacitance at X | f_o factor |
|---|---|---|---|---|
| 0 | 0 | nominal | 4.0 pF | 1 |
| 1 | 1 | nominal | 4.0 pF | 1 |
| 1 | 0 | low | 6.4 pF | 0.625 |
| 0 | 1 | high | 2.5 pF | 1.6 |

The capacitances are the design values. The drawn sections were sized on the extracted core so that the factors hold with the junctions and wiring at X included. At tt the model testbench of R1 measures an effective capacitance at X of 4.36, 7.00 and 2.71 pF in the nominal, low and high ranges on the extracted core alone, and the tuning testbench of R1 f_o at code 5 of 1.999, 1.262 and 3.157 MHz on the whole circuit with all four blocks extracted, which are factors of 0.631 and 1.579. The real-number model takes its capacitance, path gains and delay in each range from the core alone in that range.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.14 | 1.20 | 1.26 | V |
| junction temperature | 0 | 27 | 85 | C |
| bias current IB2 drawn from ibias | | 1.3 | | uA |
| tuning code | 0 | 5 | 15 | |
| input signal for the distortion figures | | 0.1 | | uA peak |

The source at in is a cascoded current output, modelled as 100 MOhm in parallel with 30 fF. The load at out is the next section's follower, a copy of the core's follower biased by 1.3 uA. The host sink at ibias has 10 MOhm in parallel. The code and range pins are driven through 1 kOhm. Every testbench uses these conditions.

The characteristics are given at three corners of process, supply and temperature.

| corner | MOS | vdd | temperature | rppd, cap_cmim, npn13G2 |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typ |
| slow_cold | ss | 1.14 V | 0 C | wcs |
| fast_hot | ff | 1.26 V | 85 C | bcs |

## Runs and sources

Every figure below names the run that printed it, by the label in the first column.

| run | command | what is simulated |
|---|---|---|
| R1 | `signoff run signoff/timephase.toml --release` | whole circuit with all four blocks (allpass core, PTAT source, gain cell and DAC) extracted from their layouts |
| R2 | `signoff run signoff/allpass_core.toml --release` | allpass core alone, extracted, with a PTAT bench bias, and its DRC and LVS |
| R3 | `make plots` | the testbenches of benches/datasheet.toml through `signoff sim`, on the same netlists as R1, and benches/blocks/fixed_bias.sp on the extracted core alone |
| R4 | `make rules` | layout/rules.py on every GDS built by `make layout` |
| R5 | `signoff run signoff/ptat_source.toml --release`, the same for signoff/gain_cell.toml and signoff/bias_dac.toml | each bias block alone, extracted, with its next stage as load, and its DRC and LVS |
| R6 | `signoff run signoff/macro.toml --release` | the whole macro extracted with its straps, and its DRC, LVS and LEF |

The source column of the tables reads "extracted" for the whole circuit with the four extracted blocks of R1 and R3, "extracted core" for the core alone, "extracted block" for a bias block alone and "extracted macro" for R6. Figures marked "model" come from the real-number model (model/timephase.sv) with the parameters that the model testbench (benches/model.py) took from the block runs of R1 at the same corner.

## Electrical characteristics

Unless stated, the code is 5, the input and load are those of the operating conditions, and each figure is the one printed at the corner. Min and max are taken over the three corners, and typ is the tt figure. The limit is the specification's, or the project's where marked.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| pole frequency f_o | phase through 90 deg | 1.627 | 1.999 | 2.461 | MHz | 1.90 to 2.10 at tt | extracted | R1 ac, main_typical |
| f_o drift | 0 to 85 C, from the 27 C value | 1.26 | 1.26 | 1.33 | % | at most 4 (stretch 2) | extracted | R1 drift |
| gain error | largest of abs(gain), f_o/20 to 5 f_o | 0.049 | 0.099 | 0.288 | dB | at most 0.8 | extracted | R1 ac |
| phase at 2 f_o | | 50.58 | 50.82 | 51.00 | deg | 49 to 57 | extracted | R1 ac |
| phase at 2 f_o, core alone | | 50.66 | 50.83 | 50.97 | deg | 49 to 57 (project) | extracted core | R2 core_ac |
| phase at 2 f_o, whole macro with its straps | | 50.48 | 50.74 | 50.94 | deg | 49 to 57 (project) | extracted macro | R6 macro_ac |
| phase at 2 f_o, whole macro, range_high | code 5 | 49.14 | 49.47 | 49.74 | deg | 49 to 57 (project) | extracted macro | R6 macro_ac |
| phase at a 2.0 MHz carrier | transient, 0.1 uA peak | 77.80 | 89.97 | 102.16 | deg | 65 to 115 | extracted | R1 tran, main_corners |
| gain at a 2.0 MHz carrier | transient, 0.1 uA peak | -0.190 | -0.061 | -0.035 | dB | | extracted | R1 tran |
| supply ripple to output | 10 kHz to 20 MHz | 1.259 | 1.305 | 1.383 | uA/V | at most 3 | extracted | R1 ripple |
| supply ripple to output, largest of code 5, code 15 and code 15 in range_low | 10 kHz to 20 MHz | 1.457 | 1.475 | 2.430 | uA/V | at most 3 (project) | extracted | R1 ripple |
| supply ripple to output at the band ends | range_low code 0, range_high at the first code that reaches 4 MHz | 1.165 | 1.270 | 1.320 | uA/V | at most 3 (project) | extracted | R1 ripple |
| THD at f_o | 0.1 uA peak | 1.19 | 1.59 | 1.91 | % | at most 3 (stretch 2) | extracted | R1 thd |
| f_o at code 0 | nominal range | 0.824 | 1.017 | 1.260 | MHz | | extracted | R1 tuning |
| f_o at code 15 | nominal range | 3.168 | 3.889 | 4.755 | MHz | | extracted | R1 tuning |
| lowest f_o | range_low, code 0 | 0.517 | 0.639 | 0.795 | MHz | at most 1.0 (project) | extracted | R1 tuning |
| highest f_o | range_high, code 15 | 4.980 | 6.076 | 7.361 | MHz | at least 4.0 (project) | extracted | R1 tuning |
| phase at 2 f_o, every setting with f_o in 1 to 4 MHz | 48 settings | 49.28 | | 51.77 | deg | 49 to 57 (project) | extracted | R1 tuning |
| gain error, every setting with f_o in 1 to 4 MHz | 48 settings | | 0.272 | 0.398 | dB | at most 0.8 (project) | extracted | R1 tuning |
| f_o at code 5, range_low against 0.625 times nominal | | | +0.97 | | % | within 3 at tt (project) | extracted | R1 tuning |
| f_o at code 5, range_high against 1.6 times nominal | | | -1.29 | | % | within 3 at tt (project) | extracted | R1 tuning |
| phase at 2 f_o, codes 0, 5 and 15 | nominal range | 50.07 | | 51.22 | deg | 51 to 55 (stretch, project) | extracted | R1 ac |
| code 0 against half of code 5 | | | 1.72 | | % | within 8 at tt | extracted | R1 tuning |
| code 15 against twice code 5 | | | -2.74 | | % | within 8 at tt | extracted | R1 tuning |
| codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times code 5 | largest abs(error) of the four | | 1.35 | | % | within 8 at tt (project) | extracted | R1 tuning |
| integrator bias Io | | 1.204 | 1.473 | 1.968 | uA | | extracted | R1 ac |
| DC output current | no mismatch | 19.3 | 24.3 | 32.8 | nA | | extracted | R1 ac |
| supply current | | 22.79 | 26.33 | 32.64 | uA | | extracted | R1 bias_fault |
| power, largest over codes 0 to 15 | code 15 | | 49.1 | | uW | at most 80 at tt | extracted | R1 power |
| servo phase margin | codes 0 and 15 | 76.50 | 76.70 | 77.32 | deg | at least 45 | extracted | R1 loop |
| servo loop gain at 1 kHz | codes 0 and 15 | 48.45 | 49.58 | 49.58 | dB | at least 20 (project) | extracted | R1 loop |
| servo loop gain at 1 kHz, ss, 1.14 V, 85 C | codes 0 and 15 | | 46.88 | | dB | at least 20 (project) | extracted | R1 loop |
| start-up, the core's copies of Io within 2 % | from the start of a 10 us supply ramp | 9.49 | 10.46 | 11.35 | us | at most 20 | extracted | R1 startup |
| start-up at codes 0 and 15 | as above | 10.01 | 10.63 | 13.79 | us | at most 20 (project) | extracted | R1 startup |
| start-up at the band ends | as above | 9.30 | 10.64 | 13.10 | us | at most 20 (project) | extracted | R1 startup |
| smallest VDS - VDSAT of a saturated MOS | codes 0, 5 and 15 | -48.0 | -34.7 | -34.7 | mV | at least 50 (project) | extracted | R1 headroom |
| I_PTAT at 27 C, PTAT source alone | into the gain cell's Q3g diodes and the clamp's compare device | 1.343 | 1.486 | 1.661 | uA | 1.0 to 2.0 (project) | extracted block | R5 ptat |
| drawn R of the PTAT source against the schematic's | operating point of both, eb to vss | -0.026 | +0.010 | +0.032 | % | within 1 (project) | extracted block | R5 resistor |
| Io at code 5 against I_PTAT IB1/IB2, gain cell alone | bench IB1, IB2 and I_PTAT, core as load | -1.32 | -0.72 | -0.72 | % | within 2 (project) | extracted block | R5 gain |
| IB1/IB2 at code 5 against 1.0, DAC alone | into the gain cell's input diodes | -0.027 | -0.020 | +0.006 | % | within 2 (project) | extracted block | R5 dac |
| f_o of the real-number model | code 5, sine at its own 2 f_o | | 2.003 | | MHz | 1.90 to 2.10 at tt (project) | model | R1 model, model_fo |
| model against transistors, phase at 2 f_o | code 5, absolute difference | 0.0001 | 0.0035 | 0.0081 | deg | at most 3 | model against extracted | R1 model, model_agreement |

The power is run at tt alone, where the specification holds it. At tt it rises with the code from 22.7 uW at code 0 to 49.1 uW at code 15. The code 15 error is negative at every corner, so its max is the tt figure.

### Bias faults

The ratios are the supply current in each case over the supply current in operation, from R1 bias_fault on the whole circuit with the four blocks extracted. All limits are the project's.

| case | min | typ | max | limit |
|---|---|---|---|---|
| host sink off, its 10 MOhm left on ibias | 0.336 | 0.354 | 0.368 | at most 0.5 |
| ibias open | 0.309 | 0.324 | 0.339 | at most 1 |
| IB2 at half its value | 0.912 | 0.924 | 0.937 | at most 1 |
| IB2 at twice its value | 1.124 | 1.153 | 1.176 | not bound |
| peak while IB2 ramps from zero in 10 us | 1.000 | 1.114 | 1.114 | at most 2 |
| peak while IB2 ramps from zero in 100 us | 1.000 | 1.000 | 1.000 | at most 2 |

The current at twice IB2 is printed and not bound, because the DAC branches carry twice their current there while Io keeps its value.

### Mismatch

The mismatch run draws 30 samples with signoff's fixed seeds at tt, on the whole circuit with the four blocks extracted. Every figure of the table is read from the logs of R1's 30 ac and tran samples, and R3 runs the same samples for the histograms.

| parameter | min | mean | max | sigma | unit | limit | run |
|---|---|---|---|---|---|---|---|
| gain error, f_o/20 to 5 f_o | 0.34 | 1.96 | 4.69 | 1.14 | dB | at most 0.8 in every sample | R1 ac |
| phase at a 2.0 MHz carrier | 66.99 | 92.03 | 110.49 | 11.81 | deg | 65 to 115 in every sample (project) | R1 tran |
| f_o | 1.328 | 2.116 | 2.857 | 0.418 | MHz | | R1 ac |
| phase at 2 f_o | 50.01 | 51.10 | 54.36 | 0.83 | deg | | R1 ac |
| DC output current | -1216 | -63 | 596 | 458 | nA | | R1 ac |
| integrator bias Io | 1.209 | 1.460 | 1.755 | 0.133 | uA | | R1 ac |

The spread comes mostly from the npn13G2 units and PMOS mirrors of the core, with the extracted bias blocks adding their own spread of Io. The kit draws a 10 % area deviation for each npn13G2 instance, whatever its size. The DC output current has a sigma of 458 nA, 31 % of Io. It adds to the follower bias of a following section, so a cascaded section has its pole moved by the same ratio as its follower bias.

## Limits not met

The following rows are measured in every run and stay on the pending list of the project (signoff/pending).

| row | limit | figure | where | state |
|---|---|---|---|---|
| gain error under mismatch | at most 0.8 dB in every one of 30 samples | 4.69 dB worst, 27 of 30 outside | tt, sample 3, R1 | out of reach |
| saturation margin (headroom) | at least 50 mV | -48.0 mV | slow_cold, code 15, R1 | out of reach |
| phase at 2 f_o at codes 0, 5 and 15, stretch | 51 to 55 deg | 50.07 deg, 6 of 9 outside | fast_hot, code 15, R1 | missed |

**Gain error under mismatch.** The low-frequency gain error of the core is 2 e1 - e0 - e2 + 2 (e4 - e3) plus the mirror terms, where e is the area error of each npn13G2 device. Its sigma is about 10 % sqrt(6/nf + 4/n3 + 4/n4), with nf units per follower device and n3 and n4 units in the integrator, plus the PMOS mirrors. An error of 0.8 dB is about 9 % in gain, and holding it in every one of 30 samples needs a sigma near 3 %. That takes at least 67 units per follower device even with an unlimited integrator, and so much capacitance at the input node breaks the phase at 2 f_o. The npn arrays alone cannot reach it, because the PMOS mirror terms stay near 8 % with infinite npn arrays. Three designs were run on the schematic with `signoff sim signoff/timephase.toml ac --corner tt`, and each is kept as an attempt record of gain_flatness_mismatch with its design, its command and its 30 values.

| attempt | design | worst of 30 samples |
|---|---|---|
| 1 | one unit per follower device, Q3 two units, Q4 four | 7.63 dB, 28 outside |
| 2 | two units per follower device (the design) | 3.85 dB, 24 outside |
| 3 | as 2, with Q3 four units and Q4 eight | 3.72 dB, 24 outside |

The row is marked out of reach in the locked limits of the specification and is printed as unmet in every run.

**Carrier phase under mismatch.** The row main_mismatch (65 to 115 deg in every one of 30 samples) is met in R1, at 66.99 to 110.49 deg, and is not on the list above. It is marginal. The same path-gain mismatch moves the 90 deg crossing, since a gain error of 2 delta between the two paths moves it by about delta, so f_o has a sigma of 20 % against 9 % for Io, and about 2 % of samples fall outside the window. A set of 30 draws therefore passes about one time in two, and a change that adds or removes a device reorders the draws. A run before the second decoupling capacitor on biasf read 54.04 deg in one sample. The row keeps out_of_reach with its three attempt records in doc/attempts/.

**Saturation margin.** On the diode side of each LV-cascoded mirror the main device and its cascode share the main device's VSG. Both keep 50 mV only while VSG - VDSAT(main) - VDSAT(cascode) exceeds 100 mV, and at fast_hot that window is -75 to -95 mV. A lower W/L would raise VSG but takes the diode nodes below the headroom of the common-gate stages at slow_cold. The worst device is a half of the gate-stack source (xdut.xcore.x1 in the extracted core) at slow_cold and code 15. A direct mirror whose diode side has no cascode reached -34.5 mV on the schematic but broke the mirror ratio. The circuit meets every other row with these margins, and the row carries out_of_reach with three attempt records.

**Phase at 2 f_o at codes 0, 5 and 15.** The stretch row asks for 51 to 55 deg. The phase sits 1.9 to 3.2 deg below the ideal 53.13 deg, lowest at code 15 and fast_hot. Most of the excess lies in the node poles at in and out, which the specified source and load set together with the follower and Q4 arrays. Resizing the direct mirror gained at most 0.23 deg and was not kept. A lead capacitor from in to out gained 0.39 deg at 50 fF and 0.79 deg at 100 fF, at a cost of 2 to 8 % of f_o and up to 0.6 dB of gain error, so only 40 fF is kept, enough to hold the in-band phase of range_high at fast_hot above 49 deg on the whole macro with its straps.

## Curves

All curves are drawn by `make plots` (R3), which runs the simulations into build/plots and then doc/plots/plot.py. The PNG files are generated and committed with their generator.

### Frequency response

![gain and phase against frequency at code 5](response.png)

Gain and phase at code 5 at the three corners, whole circuit with the four blocks extracted (R3, benches/ac.sp). The dotted lines mark 0.8 dB. The fall above 20 MHz lies outside the band f_o/20 to 5 f_o.

### Tuning

![f_o against code](tuning.png)

f_o against the code in the three ranges at the three corners, whole circuit with the four blocks extracted (R3, benches/tuning.sp over the 48 settings). The band marks 1 to 4 MHz, which some setting reaches at each end at every corner. The code steps are linear in every range and match the figures of R1 tuning.

### Temperature

![f_o against temperature](drift.png)

f_o at code 5 from 0 to 85 C at tt (R3). The compensated curve is the whole circuit with the four blocks extracted (benches/ac.sp), whose drift is -1.26 % at 85 C. The fixed-bias curve is the extracted core alone with a constant 1.43 uA bench current in place of the PTAT bias (benches/blocks/fixed_bias.sp), whose drift is +10.2 % at 0 C and -16.8 % at 85 C. The band marks 4 % of the compensated 27 C value.

| temperature (C) | 0 | 15 | 27 | 45 | 65 | 85 |
|---|---|---|---|---|---|---|
| compensated f_o (MHz) | 2.0071 | 2.0032 | 1.9992 | 1.9924 | 1.9837 | 1.9741 |
| fixed-bias f_o (MHz) | 2.1400 | 2.0260 | 1.9427 | 1.8290 | 1.7165 | 1.6163 |

### Distortion

![THD against input amplitude](thd.png)

THD at f_o and code 5 against the input amplitude, whole circuit with the four blocks extracted (R3). The line is benches/thd_amplitude.sp at tt over 0.05 to 1 uA peak, and the squares are benches/thd.sp at 0.1 uA peak at each corner. The dotted line marks 3 % and the dashed line 2 %.

| amplitude (uA peak) | 0.05 | 0.1 | 0.2 | 0.5 | 1 |
|---|---|---|---|---|---|
| THD at tt (%) | 0.796 | 1.59 | 3.18 | 7.94 | 15.9 |

The dashed curve is the real-number model with the tt parameters of the extracted blocks, from doc/records/model_thd.md (`make model-thd`). It gives 0.83 % at 0.05 uA, 1.66 % at 0.1 uA and 16.5 % at 1 uA peak, almost all of it second harmonic, 4 to 5 % above the transistor figures over the whole sweep.

### Mismatch

![histograms of f_o, carrier phase and DC output current](mismatch.png)

The 30 mismatch samples at tt, whole circuit with the four blocks extracted (R3, benches/ac.sp and benches/tran.sp), the same samples as R1. The dotted lines on the carrier phase mark 65 and 115 deg.

## Layout

![layout of the macro](timephase_layout.png)

The macro is drawn in Magic with the kit's device generators. Each block has a script of its own (layout/allpass_core.tcl, layout/ptat_source.tcl, layout/gain_cell.tcl and layout/bias_dac.tcl), and layout/timephase.tcl places the four block layouts and joins them. The core sits top left, the DAC, turned by 180 degrees, top right, the gain cell bottom left and the PTAT source bottom right. The nets between the blocks run on Metal4 tracks in the channel between the rows, each block pad reaching its track with a straight Metal3 strap. The picture is drawn by `make plot` from build/gds/timephase.gds.

| block | matching | area (um2) | DRC, LVS | run |
|---|---|---|---|---|
| allpass_core | follower and integrator arrays and the capacitor sections in common centroid between dummies, mirrors interdigitated, substrate rings around the arrays | 11476 | 0 errors, match | R2 |
| ptat_source | the 4 : 32 delta-VBE array in common centroid with dummies and a substrate ring, the rppd legs side by side with a dummy leg at each end, the 4 pF decoupling capacitor beside the mirror gate | 7997 | 0 errors, match | R5 |
| gain_cell | the 4, 32, 32 and 4 unit loop array in common centroid with a ring of dummies and a substrate ring, the servo's compensation capacitor and the 1 pF shunts of ib1 and iptat beside the array | 7219 | 0 errors, match | R5 |
| bias_dac | the unit PMOS sources in one row in an order that spreads each bit over the row, with a dummy at each end, and the code slices at its left | 1981 | 0 errors, match | R5 |
| timephase (macro) | the four blocks and their straps | 43755 | 0 errors, match, LEF passes | R6 |

![layout of the allpass core](allpass_core_layout.png)

The allpass core alone, as `make plot` draws it from build/gds/allpass_core.gds.

### Macro size and pins

The macro is 216.4 x 202.06 um with its origin at the lower left corner. The pin shapes are those of build/lef/timephase.lef, as `make layout` writes it (R6 checks it), in um from the origin. Each pin reaches the macro's edge. in, out and the range pins are the Metal4 tracks of the channel. in and out run to the left edge, short and clear of the other tracks, the range pins run to the right edge, and vdd and vss are 2 um wide Metal4 tracks from the left edge. The LEF lists the rest of the macro as obstruction on GatPoly, Metal1 to Metal5 and TopMetal1, which carry the MIM capacitors, so only TopMetal2 may cross the macro.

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

### Layout rules

layout/rules.py (R4) measures on every GDS the largest distance from an N+ area outside a well to a substrate tie (LU.b) and the spacing beside wide metal.

| figure | allpass_core | ptat_source | gain_cell | bias_dac | timephase | limit |
|---|---|---|---|---|---|---|
| LU.b | 9.70 um | 4.88 um | 2.33 um | 1.66 um | 9.70 um | at most 20 um |
| Metal1 space beside a line wider than 0.3 um | 0.355 um | 0.375 um | 0.375 um | no neighbour within 2.2 um | 0.355 um | at least 0.22 um |
| Metal2 space beside a line wider than 0.39 um | 0.245 um | no neighbour within 2.4 um | no neighbour within 2.4 um | 2.035 um | 0.245 um | at least 0.24 um |
| Metal3 space beside a wide line | no neighbour within 2.4 um | 1.550 um | no neighbour within 2.4 um | 2.050 um | 1.550 um | at least 0.24 um |
| Metal4 space beside a wide line | 1.800 um | no neighbour within 2.4 um | no neighbour within 2.4 um | not drawn | 1.800 um | at least 0.24 um |
| space where width and run pass 10 um, Metal1 to Metal5 | no such line, or no neighbour within 6 um | the same | the same | no such line | the same | at least 0.6 um |
| TopMetal2 wide-line space | not drawn | not drawn | not drawn | not drawn | not drawn | at least 5 um |

## Sign-off status

| configuration | command | verdict |
|---|---|---|
| signoff/timephase.toml | `signoff run signoff/timephase.toml --release` | SIGNOFF OPEN |
| signoff/allpass_core.toml | `signoff run signoff/allpass_core.toml --release` | SIGNOFF PASS |
| signoff/ptat_source.toml | `signoff run signoff/ptat_source.toml --release` | SIGNOFF PASS |
| signoff/gain_cell.toml | `signoff run signoff/gain_cell.toml --release` | SIGNOFF PASS |
| signoff/bias_dac.toml | `signoff run signoff/bias_dac.toml --release` | SIGNOFF PASS |
| signoff/macro.toml | `signoff run signoff/macro.toml --release` | SIGNOFF PASS |

In the release run of signoff/timephase.toml the lock and the three planted faults pass, and the spec check is open on two rows: gain_flatness_mismatch (4.69 dB) and headroom (-48.0 mV), the rows of the section Limits not met that carry out_of_reach. Each has three attempt records in doc/attempts/ and stands on the pending list, so the release ends in SIGNOFF OPEN and not SIGNOFF PASS. Without those rows on the pending list it ends in SIGNOFF FAIL. main_mismatch is met at 66.99 to 110.49 deg, and model_agreement at 0.0081 deg or less. The release runs of the other five configurations pass their lock, DRC, LVS, extraction, spec and planted fault checks, and that of the macro its LEF check as well. signoff/bias_dac.toml holds no planted fault of its own, since the macro's fault swaps the DAC's outputs where they meet the gain cell.
