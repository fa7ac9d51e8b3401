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
 │ lead: in ─┤├─ out, 40 fF, and 85 fF more while range_high alone is high  │
 └────────────────────────────────────────────────────────────────────────┘
```

| block | function |
|---|---|
| ptat_source | I_PTAT = VT ln(8) / R from a 4 and 32 unit npn13G2 pair with an rppd R of 37.0 kOhm, with its own start-up |
| bias_dac | IB2 and IB1 = (0.5 + 0.1 code) IB2 from unit PMOS sources of 0.1 IB2, mirrored from the current drawn at ibias |
| gain_cell | Io = I_PTAT IB1 / IB2 from an alternating translinear loop with an NMOS servo, and a clamp that holds Io off while IB2 is absent |
| allpass_core | npn13G2 current follower, integrator of Q3, Q4 and a switched cap_cmim array at X, LV-cascoded PMOS mirrors, the DC source, and lead capacitors from in to out |

The section Cells lists the devices of each block.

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
| range_high | static CMOS input | 0 or vdd | high range (f_o x 1.6) with the second lead switched in, while range_low is low |

### Range pins

The range pins switch two sections of the integrator capacitance at X by their bottom plates, while Io keeps its value. Both pins at the same level select the nominal range. The ranges widen the tuning band, because the code alone spans 0.5 to 2 times its code 5 f_o and that span moves with the RC product over the corners.

range_high also switches a second lead capacitor of about 85 fF (7 x 8 um cap_cmim) from in to out. It is enabled only while range_low is low, so both pins high keep the nominal range, and outside range_high a PMOS shorts it. In range_high f_o/Io is 1.6 times higher, and with it the excess phase of the node poles at in and out, so the second lead feeds more of the signal forward past them. The lead lowers f_o in range_high by about 7 %, so the fixed section c0 is drawn smaller and the first switched section c1 larger than the ideal ratios ask (cells/integrator.spice).

| range_low | range_high | range | cap_cmim at X, drawn | lead from in to out | f_o factor |
|---|---|---|---|---|---|
| 0 | 0 | nominal | 4.02 pF | 40 fF | 1 |
| 1 | 1 | nominal | 4.02 pF | 40 fF | 1 |
| 1 | 0 | low | 6.62 pF | 40 fF | 0.625 |
| 0 | 1 | high | 2.18 pF | 40 fF and about 85 fF | 1.6 |

The drawn sections were sized on the extracted core so that the factors hold with the junctions, the wiring and the leads included. At tt the model testbench of R1 measures an effective capacitance at X of 4.38, 7.02 and 2.71 pF in the nominal, low and high ranges on the extracted core alone. The tuning testbench of R1 gives f_o at code 5 of 1.990, 1.257 and 3.194 MHz on the whole circuit with all four blocks extracted, which are factors of 0.632 and 1.605. The real-number model takes its capacitance, path gains and delay in each range from the core alone in that range.

The code law is compressed in range_high. At fast_hot f_o at code 15 is 1.844 times that at code 5, against 2, and code 0 lies 5.45 % above half of code 5 (R1 tuning, rows in Electrical characteristics). No row judges the code law in range_high, since the code ratios are specified in the nominal range.

Code 15 of range_high puts f_o above the 4 MHz band at every corner, so no row judges it. R6 prints its ac record on the whole extracted macro with its straps (benches/macro_tuning.sp, read with `python3 -m measure ac` from spec/macro_tuning/CORNER/ac_high_15.txt).

| corner | f_o (MHz) | phase at 2 f_o (deg) | gain error, f_o/20 to 5 f_o (dB) |
|---|---|---|---|
| tt | 5.952 | 49.84 | 0.96 |
| slow_cold | 4.963 | 49.85 | 0.77 |
| fast_hot | 7.068 | 49.96 | 1.42 |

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

R1 was run before the whole-circuit fixture took its gmin of 1e-13. `make test` with it, from a clean clone, gives the same figures to the digits shown, except that sample 25 of the mismatch run then gives no value in its transient as well.

The source column of the tables reads "extracted" for the whole circuit with the four extracted blocks of R1 and R3, "extracted core" for the core alone, "extracted block" for a bias block alone and "extracted macro" for R6. Figures marked "model" come from the real-number model (model/timephase.sv) with the parameters that the model testbench (benches/model.py) took from the block runs of R1 at the same corner.

## Electrical characteristics

Unless stated, the code is 5, the input and load are those of the operating conditions, and each figure is the one printed at the corner. Min and max are taken over the three corners, and typ is the tt figure. Where a row covers several settings, the figure at a corner is the worst of them. The limit is the specification's, or the project's where marked.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| pole frequency f_o | phase through 90 deg | 1.623 | 1.990 | 2.448 | MHz | 1.90 to 2.10 at tt | extracted | R1 ac, main_typical |
| f_o drift | 0 to 85 C, from the 27 C value | 1.32 | 1.32 | 1.43 | % | at most 4 (stretch 2) | extracted | R1 drift |
| gain error | largest of abs(gain), f_o/20 to 5 f_o | 0.099 | 0.106 | 0.277 | dB | at most 0.8 | extracted | R1 ac |
| phase at 2 f_o | | 50.39 | 50.67 | 50.88 | deg | 49 to 57 | extracted | R1 ac |
| phase at 2 f_o, core alone | | 50.48 | 50.69 | 50.84 | deg | 49 to 57 (project) | extracted core | R2 core_ac |
| phase at 2 f_o, whole macro with its straps | | 50.30 | 50.60 | 50.82 | deg | 49 to 57 (project) | extracted macro | R6 macro_ac |
| phase at 2 f_o, whole macro, range_high | code 5 | 49.55 | 49.64 | 49.78 | deg | 49 to 57 (project) | extracted macro | R6 macro_ac |
| lowest phase at 2 f_o, whole macro, range_high | codes 0 to 15 with f_o in 1 to 4 MHz | 49.53 | 49.64 | 49.78 | deg | 49 to 57, stretch at least 49.5 (project) | extracted macro | R6 macro_tuning, macro_phase_high_inband |
| gain error, whole macro, range_high | codes 0 to 15 with f_o in 1 to 4 MHz | 0.344 | 0.344 | 0.466 | dB | | extracted macro | R6 macro_tuning |
| phase at a 2.0 MHz carrier | transient, 0.1 uA peak | 77.61 | 89.70 | 101.86 | deg | 65 to 115 | extracted | R1 tran, main_corners |
| gain at a 2.0 MHz carrier | transient, 0.1 uA peak | -0.188 | -0.074 | -0.074 | dB | | extracted | R1 tran |
| supply ripple to output | 10 kHz to 20 MHz | 1.368 | 1.404 | 1.443 | uA/V | at most 3 | extracted | R1 ripple |
| supply ripple to output, largest of code 5, code 15 and code 15 in range_low | 10 kHz to 20 MHz | 1.477 | 1.492 | 1.541 | uA/V | at most 3 (project) | extracted | R1 ripple |
| supply ripple to output at the band ends | range_low code 0, range_high at the first code that reaches 4 MHz | 1.373 | 1.377 | 1.384 | uA/V | at most 3 (project) | extracted | R1 ripple |
| section ripple, 10 kHz to 10 MHz | largest of code 5, code 15, code 15 in range_low and the two band ends | 0.934 | 0.935 | 0.972 | uA/V | at most 1.2 (project) | extracted | R1 ripple, section_ripple |
| section ripple at 20 MHz | the same settings | 1.477 | 1.492 | 1.541 | uA/V | at most 1.3 (project), missed | extracted | R1 ripple, section_ripple_20meg |
| supply ripple to output, range_high code 15 | 10 kHz to 20 MHz, not judged | 0.941 | 1.090 | 1.246 | uA/V | | extracted | R1 ripple |
| THD at f_o | 0.1 uA peak | 1.19 | 1.59 | 1.92 | % | at most 3 (stretch 2) | extracted | R1 thd |
| f_o at code 0 | nominal range | 0.822 | 1.013 | 1.255 | MHz | | extracted | R1 tuning |
| f_o at code 15 | nominal range | 3.167 | 3.867 | 4.725 | MHz | | extracted | R1 tuning |
| lowest f_o | range_low, code 0 | 0.516 | 0.637 | 0.792 | MHz | at most 1.0 (project) | extracted | R1 tuning |
| highest f_o | range_high, code 15 | 4.984 | 5.982 | 7.115 | MHz | at least 4.0 (project) | extracted | R1 tuning |
| phase at 2 f_o, every setting with f_o in 1 to 4 MHz | of the 48 settings | 49.63 | | 51.69 | deg | 49 to 57 (project) | extracted | R1 tuning |
| gain error, every setting with f_o in 1 to 4 MHz | of the 48 settings | | 0.334 | 0.458 | dB | at most 0.8 (project) | extracted | R1 tuning |
| f_o at code 5, range_low against 0.625 times nominal | | | +1.09 | | % | within 3 at tt (project) | extracted | R1 tuning |
| f_o at code 5, range_high against 1.6 times nominal | | | +0.30 | | % | within 3 at tt (project) | extracted | R1 tuning |
| phase at 2 f_o, codes 0, 5 and 15 | nominal range | 49.84 | | 51.12 | deg | 51 to 55 (stretch, project), missed | extracted | R1 ac |
| code 0 against half of code 5 | | | +1.77 | | % | within 8 at tt | extracted | R1 tuning |
| code 15 against twice code 5 | | | -2.86 | | % | within 8 at tt | extracted | R1 tuning |
| codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times code 5 | largest abs(error) of the four | | 1.39 | | % | within 8 at tt (project) | extracted | R1 tuning |
| code 0 against half of code 5, range_high | | +3.22 | +4.09 | +5.45 | % | not judged | extracted | R1 tuning |
| code 15 against twice code 5, range_high | | -7.79 | -6.36 | -5.38 | % | not judged | extracted | R1 tuning |
| integrator bias Io | | 1.204 | 1.473 | 1.968 | uA | | extracted | R1 ac |
| DC output current | no mismatch | 21.6 | 25.1 | 33.1 | nA | | extracted | R1 ac |
| supply current | testbench supply, including the load follower copy and its 1.3 uA bias | 22.26 | 25.56 | 31.58 | uA | | extracted | R1 bias_fault |
| power, largest over codes 0 to 15 | code 15, testbench supply, including the load follower copy and its 1.3 uA bias | | 47.3 | | uW | at most 80 at tt | extracted | R1 power |
| servo phase margin | codes 0 and 15 | 76.50 | 76.71 | 77.32 | deg | at least 45 | extracted | R1 loop |
| servo loop gain at 1 kHz | codes 0 and 15 | 48.45 | 49.57 | 49.57 | dB | at least 20 (project) | extracted | R1 loop |
| servo loop gain at 1 kHz, ss, 1.14 V, 85 C | codes 0 and 15 | | 46.88 | | dB | at least 20 (project) | extracted | R1 loop |
| start-up, the core's copies of Io within 2 % | from the start of a 10 us supply ramp | 10.41 | 10.87 | 13.35 | us | at most 20 | extracted | R1 startup |
| start-up at codes 0 and 15 | as above | 10.62 | 10.88 | 13.22 | us | at most 20 (project) | extracted | R1 startup |
| start-up at the band ends | as above | 10.62 | 10.89 | 13.37 | us | at most 20 (project) | extracted | R1 startup |
| smallest VDS - VDSAT of a saturated MOS | codes 0, 5 and 15 | -35.5 | -33.5 | -33.5 | mV | at least 50 (project), out of reach | extracted | R1 headroom |
| I_PTAT at 27 C, PTAT source alone | into the gain cell's Q3g diodes and the clamp's compare device | 1.343 | 1.486 | 1.661 | uA | 1.0 to 2.0 (project) | extracted block | R5 ptat |
| drawn R of the PTAT source against the schematic's | operating point of both, eb to vss | -0.026 | +0.010 | +0.032 | % | within 1 (project) | extracted block | R5 resistor |
| Io at code 5 against I_PTAT IB1/IB2, gain cell alone | bench IB1, IB2 and I_PTAT, core as load | -1.32 | -0.72 | -0.72 | % | within 2 (project) | extracted block | R5 gain |
| IB1/IB2 at code 5 against 1.0, DAC alone | into the gain cell's input diodes | -0.027 | -0.020 | +0.006 | % | within 2 (project) | extracted block | R5 dac |
| f_o of the real-number model | code 5, sine at its own 2 f_o | | 1.994 | | MHz | 1.90 to 2.10 at tt (project) | model | R1 model, model_fo |
| model against transistors, phase at 2 f_o | code 5, absolute difference | 0.0061 | 0.0095 | 0.0156 | deg | at most 3 | model against extracted | R1 model, model_agreement |

The power is that of the testbench supply, which also feeds the load follower copy and its 1.3 uA bias. It is run at tt alone, where the specification holds it. At tt it rises with the code from 22.2 uW at code 0 to 47.3 uW at code 15, and range_low and range_high give 47.3 uW at code 15 as well.

### Bias faults

The supply current is that of the testbench supply, which also feeds the load follower copy and its 1.3 uA bias. The ratios are the supply current in each case over the supply current in operation, from R1 bias_fault on the whole circuit with the four blocks extracted. All limits are the project's.

| case | min | typ | max | limit |
|---|---|---|---|---|
| host sink off, its 10 MOhm left on ibias | 0.347 | 0.364 | 0.377 | at most 0.5 |
| ibias open | 0.319 | 0.334 | 0.346 | at most 1 |
| IB2 at half its value | 0.910 | 0.922 | 0.935 | at most 1 |
| IB2 at twice its value | 1.128 | 1.157 | 1.180 | not bound |
| peak while IB2 ramps from zero in 10 us | 1.127 | 1.562 | 1.562 | at most 2 |
| peak while IB2 ramps from zero in 100 us | 1.000 | 1.000 | 1.000 | at most 2 |

The current at twice IB2 is printed and not bound, because the DAC branches carry twice their current there while Io keeps its value.

### Mismatch

The mismatch run draws 30 samples with signoff's fixed seeds at tt, on the whole circuit with the four blocks extracted. Every figure of the table is read from the logs of R1's 30 ac and tran samples. Sample 25 gives no ac figures, because its phase never falls through 90 deg, so the ac rows hold 29 samples.

| parameter | samples | min | mean | max | sigma | unit | limit | run |
|---|---|---|---|---|---|---|---|---|
| gain error, f_o/20 to 5 f_o | 29 | 0.12 | 1.93 | 5.36 | 1.38 | dB | at most 0.8 in every sample | R1 ac |
| phase at a 2.0 MHz carrier | 30 | 56.21 | 92.01 | 128.30 | 14.78 | deg | 65 to 115 in every sample (project) | R1 tran |
| f_o | 29 | 1.045 | 2.070 | 2.726 | 0.437 | MHz | | R1 ac |
| phase at 2 f_o | 29 | 49.83 | 50.90 | 54.09 | 0.97 | deg | | R1 ac |
| DC output current | 30 | -1299 | -85 | 802 | 472 | nA | | R1 ac |
| integrator bias Io | 30 | 1.259 | 1.462 | 1.662 | 0.115 | uA | | R1 tran |

The spread comes mostly from the npn13G2 units and PMOS mirrors of the core, with the extracted bias blocks adding their own spread of Io. The kit draws a 10 % area deviation for each npn13G2 instance, whatever its size. The DC output current has a sigma of 472 nA, 32 % of Io. It adds to the follower bias of a following section, so a cascaded section has its pole moved by the same ratio as its follower bias. In sample 25 it reads -1299 nA against the 1.3 uA that biases the load follower, which leaves the follower without current. The gain of that sample reads -20 dB at 10 kHz, and its carrier phase reads 128.3 deg.

## Limits not met

The following rows are measured in R1 and stand on the pending list of the project (signoff/pending).

| row | limit | figure | where | state |
|---|---|---|---|---|
| gain error under mismatch (gain_flatness_mismatch) | at most 0.8 dB in every one of 30 samples | 5.36 dB worst of 29 samples, 24 outside, and no value in sample 25 | tt, sample 3, R1 | out of reach |
| carrier phase under mismatch (main_mismatch) | 65 to 115 deg in every one of 30 samples | 56.2 to 128.3 deg, 3 of 30 outside | tt, samples 3 and 25, R1 | out of reach |
| saturation margin (headroom) | at least 50 mV | -35.5 mV | slow_cold, code 0, the DC source's main device, R1 | out of reach |
| section ripple at 20 MHz (section_ripple_20meg, project) | at most 1.3 uA/V | 1.54 uA/V, 7 of 9 values outside | slow_cold, code 15 in range_low, R1 | missed |
| phase at 2 f_o at codes 0, 5 and 15 (phase_2fo_codes), stretch | 51 to 55 deg | 49.84 deg, 8 of 9 values outside | fast_hot, code 15, R1 | missed |

**Gain error under mismatch.** The low-frequency gain error of the core is 2 e1 - e0 - e2 + 2 (e4 - e3) plus the mirror terms, where e is the area error of each npn13G2 device. Its sigma is about 10 % sqrt(6/nf + 4/n3 + 4/n4), with nf units per follower device and n3 and n4 units in the integrator, plus the PMOS mirrors. An error of 0.8 dB is about 9 % in gain, and holding it in every one of 30 samples needs a sigma near 3 %. That takes at least 67 units per follower device even with an unlimited integrator, and so much capacitance at the input node breaks the phase at 2 f_o. The npn arrays alone cannot reach it, because the PMOS mirror terms stay near 8 % with infinite npn arrays. Three designs were run on the schematic with `signoff sim signoff/timephase.toml ac --corner tt`, and each is kept as an attempt record of gain_flatness_mismatch with its design, its command and its 30 values.

| attempt | design | worst of 30 samples |
|---|---|---|
| 1 | one unit per follower device, Q3 two units, Q4 four | 7.63 dB, 28 outside |
| 2 | two units per follower device (the design) | 3.85 dB, 24 outside |
| 3 | as 2, with Q3 four units and Q4 eight | 3.72 dB, 24 outside |

The row is marked out of reach in the locked limits of the specification. In R1 it ends in an error rather than a figure, because sample 25 gives no value.

**Carrier phase under mismatch.** The same path-gain mismatch moves the 90 deg crossing, since a gain error of 2 delta between the two paths moves it by about delta, so f_o has a sigma of 21 % against 8 % for Io in R1. About 2 % of samples fall outside 65 to 115 deg, so a set of 30 draws passes about one time in two, and a change that adds or removes a device reorders the draws. It read 66.99 to 110.49 deg, and was met, in the run with the 40 fF lead alone, before the stack rework and the range_high lead reordered the draws. In R1 sample 3 reads 56.2 deg and sample 8 63.8 deg, and sample 25, whose follower is left without current, reads 128.3 deg. The row carries out_of_reach with its three attempt records in doc/attempts/.

**Saturation margin.** On the diode side of each LV-cascoded mirror the main device and its cascode share the main device's VSG. Both keep 50 mV only while VSG - VDSAT(main) - VDSAT(cascode) exceeds 100 mV, and at fast_hot that window is -75 to -95 mV. A lower W/L would raise VSG but takes the diode nodes below the headroom of the common-gate stages at slow_cold. The worst device at slow_cold is the main device of the DC source (xdut.xcore.x19 in the extracted core) at code 0, with -35.5 mV. At tt and fast_hot it is the main device on the diode side of the direct mirror (xdut.xcore.x54), with -33.5 and -34.6 mV, also at code 0. Before the common-gate bias stack was reworked for its margin at 1.14 V, the row read -48.0 mV on xmgatebias at slow_cold and code 15. A direct mirror whose diode side has no cascode reached -34.5 mV on the schematic but broke the mirror ratio. The circuit meets every other row with these margins, and the row carries out_of_reach with three attempt records.

**Section ripple at 20 MHz.** The quadrature generator's budget gives one section 1.3 uA/V at 20 MHz. R1 reads 1.22 to 1.54 uA/V over the five settings and the three corners, worst at slow_cold and code 15 in range_low. Three attempts are recorded in doc/design_notes.md (section Attempts on unmet limits).

| attempt | design | ripple at 20 MHz, slow_cold |
|---|---|---|
| 1 | the common-gate bias stack given its margin at 1.14 V, and the cascode gates filtered, against 1.52 uA/V before | 1.38 uA/V |
| 2 | the range_high lead's switch with its gate between a quiet level and vss rather than on high_n, and lead_high run on Metal5 | 1.50 uA/V |
| 3 | the cascode filter's gate line moved away from the out pad, a Metal2 shield on vss under the out line, and the switch's out connection on Metal5 | 1.52 uA/V, with the final filter |

The floor is capacitive feed-through from nodes that follow vdd into in and out, about 0.1 uA/V for each fF from vdd to out or to lead_high, so about 2 fF would have to go. The row stays missed on the pending list. From 10 kHz to 10 MHz the section keeps under 1.2 uA/V at every corner.

**Phase at 2 f_o at codes 0, 5 and 15.** The stretch row asks for 51 to 55 deg. The phase sits 2.0 to 3.3 deg below the ideal 53.13 deg, lowest at code 15 and fast_hot. Most of the excess lies in the node poles at in and out, which the specified source and load set together with the follower and Q4 arrays. Resizing the direct mirror gained at most 0.23 deg and was not kept. A lead capacitor from in to out gained 0.39 deg at 50 fF and 0.79 deg at 100 fF, at a cost of 2 to 8 % of f_o and up to 0.6 dB of gain error. Only 40 fF is kept in every range, with about 85 fF more switched in for range_high alone, where the in-band phase on the whole macro with its straps is lowest (49.53 deg at fast_hot, R6).

## Curves

All curves are drawn by `make plots` (R3), which runs the simulations into build/plots and then doc/plots/plot.py. The PNG files are generated and committed with their generator.

### Frequency response

![gain and phase against frequency at code 5](response.png)

Gain and phase at code 5 at the three corners, whole circuit with the four blocks extracted (R3, benches/ac.sp). The dotted lines mark 0.8 dB. The fall above 20 MHz lies outside the band f_o/20 to 5 f_o.

### Tuning

![f_o against code](tuning.png)

f_o against the code in the three ranges at the three corners, whole circuit with the four blocks extracted (R3, benches/tuning.sp over the 48 settings). The band marks 1 to 4 MHz, which some setting reaches at each end at every corner. The steps are close to linear in the nominal range and range_low, and compressed in range_high, where code 15 gives 1.84 to 1.89 times the f_o of code 5. The figures match those of R1 tuning.

### Temperature

![f_o against temperature](drift.png)

f_o at code 5 from 0 to 85 C at tt (R3). The compensated curve is the whole circuit with the four blocks extracted (benches/ac.sp), whose drift is -1.32 % at 85 C. The fixed-bias curve is the extracted core alone with a constant 1.43 uA bench current in place of the PTAT bias (benches/blocks/fixed_bias.sp), whose drift is +10.2 % at 0 C and -16.8 % at 85 C. The band marks 4 % of the compensated 27 C value.

| temperature (C) | 0 | 15 | 27 | 45 | 65 | 85 |
|---|---|---|---|---|---|---|
| compensated f_o (MHz) | 1.9987 | 1.9944 | 1.9903 | 1.9831 | 1.9741 | 1.9640 |
| fixed-bias f_o (MHz) | 2.1308 | 2.0171 | 1.9340 | 1.8207 | 1.7085 | 1.6085 |

### Distortion

![THD against input amplitude](thd.png)

THD at f_o and code 5 against the input amplitude, whole circuit with the four blocks extracted (R3). The line is benches/thd_amplitude.sp at tt over 0.05 to 1 uA peak, and the squares are benches/thd.sp at 0.1 uA peak at each corner. The dotted line marks 3 % and the dashed line 2 %.

| amplitude (uA peak) | 0.05 | 0.1 | 0.2 | 0.5 | 1 |
|---|---|---|---|---|---|
| THD at tt (%) | 0.795 | 1.59 | 3.18 | 7.95 | 15.9 |

The dashed curve is the real-number model with the tt parameters of the extracted blocks, from doc/records/model_thd.md (`make model-thd`). It gives 0.83 % at 0.05 uA, 1.66 % at 0.1 uA and 16.5 % at 1 uA peak, almost all of it second harmonic, 3.8 to 4.6 % above the transistor figures over the sweep. That record was written for the circuit before the rework of the common-gate bias stack and the range_high lead (its model f_o at code 5 is 2.0026 MHz, where R1 reads 1.994 MHz), and it was not written again.

### Mismatch

![histograms of f_o, carrier phase and DC output current](mismatch.png)

The 30 mismatch samples at tt, whole circuit with the four blocks extracted (R3, benches/ac.sp and benches/tran.sp), the same samples as R1. Sample 25 has no 90 deg crossing, so the f_o histogram holds the other 29, while the carrier phase and the DC output current hold all 30. The dotted lines on the carrier phase mark 65 and 115 deg.

## Cells

Each block is a hand-written SPICE subcircuit in cells/, with the reason for each size beside the device.

| cell | file | contents |
|---|---|---|
| ptat_source | cells/ptat_source.spice | Qa (4 units, diode-connected, driving the common base) and Qb (32 units in common centroid around Qa) with rppd R of 37.0 kOhm in Qb's emitter, a self-cascoded 1:1 PMOS mirror with its diode on Qb's collector and its gate decoupled to vdd by 4 pF, a start-up released by a weak copy of the mirror current, and the I_PTAT copies. Drawn in layout/ptat_source.tcl |
| gain_cell | cells/gain_cell.spice, cells/gain_loop.spice | alternating loop of Q1g (4 units), Q2g (32), Q3g (32) and Q4g (4) in one common-centroid array, a 0.8/1 um NMOS servo on the shared emitter node compensated at Q2g's collector, the bias-present clamp, which grounds B3 while the DAC sense current is below about 0.1 to 0.2 IB2, and the servo hold, which pulls the servo gate to vdd while the clamp holds. Drawn in layout/gain_cell.tcl |
| bias_dac | cells/bias_dac.spice | PMOS diode at ibias and self-cascoded unit sources of 0.1 IB2: 10 for IB2, 5 fixed plus 1, 2, 4 and 8 switched for IB1, and one for the clamp sense, each switch driven by an inverter from its code pin. Drawn in layout/bias_dac.tcl |
| allpass_core | cells/allpass_core.spice, cells/integrator.spice, layout/allpass_core.tcl | follower (two units per device), and integrator (Q3 two units, Q4 four) with its capacitance at X in a fixed part c0 (two halves of 26.88 um square) and two sections c1 (24.72 um) and c2 (29.4 um) that NMOS switches join at their bottom plates, for 4.02 pF nominal, 2.18 pF in range_high and 6.62 pF in range_low. LV-cascoded PMOS feed and direct mirrors (cells/pmos_mirror.spice). The bias mirror, whose copies (follower bias, DC source, gate-stack source) take their gate through a 0.3/2 um PMOS resistor and 2 pF to vdd in two capacitors. The common-gate bias stack, in which the gate-stack source xmgatebias carries Io/2 beside a dummy into 16 NMOS diodes of 8/0.8 um and two npn diodes, and NMOS common-gate stages on its node ncg under Q1 and Q2. The cascode bias replica, whose voltage reaches the cascode gates through a filter into their 0.5 pF capacitor to vdd: two NMOS of 0.3/10 um in series with their gates on vdd, in parallel with a 0.3/2 um PMOS with its gate on vss. A 40 fF lead capacitor from in to out. A second lead of 7 x 8 um cap_cmim (about 85 fF) from in, switched to out by a PMOS in a well of its own on out. Its gate is driven between out and vss from lead_on, a NOR of range_low and high_n, so the lead is in only while range_high is high and range_low low, and a second PMOS on lead_on shorts the capacitor outside range_high. Drawn in Magic with the follower and integrator arrays and the capacitor sections in common centroid, the mirrors interdigitated and substrate rings around the arrays |
| model | model/timephase.sv | real-number SystemVerilog model for the chip's simulations, with real input and output currents in uA, code[3:0], range_low, range_high and a parameter file. It evaluates I_PTAT = VT ln 8 / R(T), the DAC ratio with each bit's measured weight, the gain-cell error, the integrator's large-signal law dI3/dt = I3 (Io + k_f i - I3) / (C_eff VT), the direct path's gain and delay and the 2x output, at the fixed step that the parameter file states. C_eff, k_f and the direct path's gain and delay are those of the range that the pins select. It leaves out the gate filter of the bias mirror, so after a code step its copies of Io follow Io at once, where the transistors' copies lag (signoff/pending, row model_gate_filter) |
| timephase | cells/timephase.spice, layout/timephase.tcl | top-level wiring of the four blocks, included by the testbenches, and the macro's layout, whose straps come into every whole-circuit run by extraction |

The PTAT mirror has its diode on the 32-unit side, because with the diode on the small side the loop gain around the cell is +3.1 and the operating point cannot hold, although .op finds it. R is set by the default of the parameter lres (4 legs of 34.96 um), trimmed for a measured 90 deg crossing of 2.00 MHz at tt on the whole circuit with all four blocks extracted. R1 reads 1.990 MHz there after the stack rework, the cascode filter and the second lead, and R was not trimmed again. The layout of the PTAT source takes the same lres.

The 40 fF lead was added when the pad routes of the drawn blocks took band_phase_low at fast_hot from 49.07 to 48.97 deg, and it was raised from 20 to 40 fF when the macro's straps took range_high at code 5 to 48.62 deg. It lowers f_o by about 2.5 %, which the retrim took back. The second lead was added when the whole macro read 48.93 deg at 2 f_o in range_high at ss MOS, bcs passives and wcs npn, 1.14 V and 0 C. Its switch sits in a well on out and its gate moves between out and vss, because a gate on high_n brought vdd into out and, through the lead, into in. The short keeps lead_high from being held by the off switch's leakage alone, on which operating points failed.

The gate filter of the bias mirror keeps supply ripple on Io, from the PTAT source and from the current that the supply drives through Q4g's collector capacitance, off the follower bias and the DC source, which no longer cancel above f_o. The common-gate bias stack was reworked because at 1.14 V and 0 C xmgatebias had fallen into triode with the drawn stack NMOS, and ncg, the follower collectors and the replica current followed vdd. The cascode filter keeps the ripple that is left on the replica off the cascode gates, and its PMOS lets the cascode gates follow the replica when the core snaps on after an IB2 ramp. The servo hold lets the translinear loop leave the clamp from low Io when IB2 returns, so an IB2 ramp from zero in 10 us peaks at 1.13 to 1.56 times the supply current in operation (R1 bias_fault). The design review is kept in doc/design_review.rst and the design failures met on the way in doc/design_notes.md, with the attempts on each row that stays missed. doc/attempts holds the three records of each row that carries out_of_reach: gain_flatness_mismatch, main_mismatch and headroom.

## Layout

![layout of the macro](timephase_layout.png)

The macro is drawn in Magic with the kit's device generators. Each block has a script of its own (layout/allpass_core.tcl, layout/ptat_source.tcl, layout/gain_cell.tcl and layout/bias_dac.tcl), and layout/timephase.tcl places the four block layouts and joins them. The core sits top left, the DAC, turned by 180 degrees, top right, the gain cell bottom left and the PTAT source bottom right. The nets between the blocks run on Metal4 tracks in the channel between the rows, each block pad reaching its track with a straight Metal3 strap. The picture is drawn by `make plot` from build/gds/timephase.gds.

| block | matching | area (um2) | DRC, LVS | run |
|---|---|---|---|---|
| allpass_core | follower and integrator arrays and the capacitor sections in common centroid between dummies, mirrors interdigitated, substrate rings around the arrays | 11625 | 0 errors, match | R2 |
| ptat_source | the 4 : 32 delta-VBE array in common centroid with dummies and a substrate ring, the rppd legs side by side with a dummy leg at each end, the 4 pF decoupling capacitor beside the mirror gate | 7997 | 0 errors, match | R5 |
| gain_cell | the 4, 32, 32 and 4 unit loop array in common centroid with a ring of dummies and a substrate ring, the servo's compensation capacitor and the 1 pF shunts of ib1 and iptat beside the array | 7219 | 0 errors, match | R5 |
| bias_dac | the unit PMOS sources in one row in an order that spreads each bit over the row, with a dummy at each end, and the code slices at its left | 1981 | 0 errors, match | R5 |
| timephase (macro) | the four blocks and their straps | 44062 | 0 errors, match, LEF passes | R6 |

![layout of the allpass core](allpass_core_layout.png)

The allpass core alone, as `make plot` draws it from build/gds/allpass_core.gds.

### Macro size and pins

The macro is 217.92 x 202.06 um with its origin at the lower left corner. The pin shapes are those of build/lef/timephase.lef, as `make layout` writes it (R6 checks it), in um from the origin. Each pin reaches the macro's edge. in, out and the range pins are the Metal4 tracks of the channel. in and out run to the left edge, short and clear of the other tracks, the range pins run to the right edge, and vdd and vss are 2 um wide Metal4 tracks from the left edge. The LEF lists the rest of the macro as obstruction on GatPoly, Metal1 to Metal5 and TopMetal1, which carry the MIM capacitors, so only TopMetal2 may cross the macro.

| pin | layer | edge | x from | x to | y from | y to |
|---|---|---|---|---|---|---|
| vdd | Metal4 | left | 0.000 | 47.400 | 94.260 | 96.260 |
| vss | Metal4 | left | 0.000 | 53.900 | 90.060 | 92.060 |
| in | Metal4 | left | 0.000 | 37.930 | 100.860 | 101.260 |
| out | Metal4 | left | 0.000 | 69.800 | 99.660 | 100.060 |
| range_low | Metal4 | right | 80.500 | 217.920 | 98.460 | 98.860 |
| range_high | Metal4 | right | 90.500 | 217.920 | 97.260 | 97.660 |
| ibias | Metal3 | right | 216.720 | 217.920 | 108.860 | 109.860 |
| code3 | Metal3 | right | 216.720 | 217.920 | 112.260 | 113.260 |
| code2 | Metal3 | right | 216.720 | 217.920 | 115.360 | 116.360 |
| code1 | Metal3 | right | 216.720 | 217.920 | 118.460 | 119.460 |
| code0 | Metal3 | right | 216.720 | 217.920 | 121.560 | 122.560 |

### Layout rules

layout/rules.py (R4) measures on every GDS the largest distance from an N+ area outside a well to a substrate tie (LU.b) and the spacing beside wide metal.

| figure | allpass_core | ptat_source | gain_cell | bias_dac | timephase | limit |
|---|---|---|---|---|---|---|
| LU.b | 12.20 um | 4.88 um | 2.33 um | 1.66 um | 12.20 um | at most 20 um |
| Metal1 space beside a line wider than 0.3 um | 0.355 um | 0.375 um | 0.375 um | no neighbour within 2.2 um | 0.355 um | at least 0.22 um |
| Metal2 space beside a line wider than 0.39 um | 0.245 um | no neighbour within 2.4 um | no neighbour within 2.4 um | 2.035 um | 0.245 um | at least 0.24 um |
| Metal3 space beside a wide line | no neighbour within 2.4 um | 1.550 um | no neighbour within 2.4 um | 2.050 um | 1.550 um | at least 0.24 um |
| Metal4 space beside a wide line | 0.800 um | no neighbour within 2.4 um | no neighbour within 2.4 um | not drawn | 0.800 um | at least 0.24 um |
| Metal5 space beside a wide line | no neighbour within 2.4 um | no neighbour within 2.4 um | no neighbour within 2.4 um | not drawn | no neighbour within 2.4 um | at least 0.24 um |
| space where width and run pass 10 um, Metal1 to Metal5 | no such line, or no neighbour within 6 um | the same | the same | no such line | the same | at least 0.6 um |
| TopMetal2 wide-line space | not drawn | not drawn | not drawn | not drawn | not drawn | at least 5 um |

## Sign-off status

| configuration | command | verdict |
|---|---|---|
| signoff/timephase.toml | `signoff run signoff/timephase.toml --release` | SIGNOFF FAIL |
| signoff/allpass_core.toml | `signoff run signoff/allpass_core.toml --release` | SIGNOFF PASS |
| signoff/ptat_source.toml | `signoff run signoff/ptat_source.toml --release` | SIGNOFF PASS |
| signoff/gain_cell.toml | `signoff run signoff/gain_cell.toml --release` | SIGNOFF PASS |
| signoff/bias_dac.toml | `signoff run signoff/bias_dac.toml --release` | SIGNOFF PASS |
| signoff/macro.toml | `signoff run signoff/macro.toml --release` | SIGNOFF PASS |

In the release run of signoff/timephase.toml (R1) the lock and the three planted faults pass, and the spec check fails on four rows. headroom is unmet and stays open as out of reach. main_mismatch also carries out_of_reach, but the pending list that R1 read did not yet hold it, so it is reported as failed. gain_flatness_mismatch ends in an error, because sample 25 gives no value. section_ripple_20meg is a project row on the pending list without out_of_reach, and a release leaves open only rows that carry out_of_reach. R1 therefore ends in SIGNOFF FAIL and not SIGNOFF OPEN. Every other row is met, model_agreement at 0.016 deg or less, and the stretch rows of drift and THD are met while phase_2fo_codes is missed. The release runs of the other five configurations pass their lock, DRC, LVS, extraction, spec and planted fault checks, and that of the macro its LEF check as well, with the stretch row of macro_phase_high_inband met. signoff/bias_dac.toml holds no planted fault of its own, since the macro's fault swaps the DAC's outputs where they meet the gain cell.
