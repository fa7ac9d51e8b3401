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
| ptat_source | I_PTAT = VT ln(8) / R from a 4 and 32 unit npn13G2 pair with an rppd R of 38.0 kOhm, with its own start-up |
| bias_dac | IB2 and IB1 = (0.5 + 0.1 code) IB2 from unit PMOS sources of 0.1 IB2, mirrored from the current drawn at ibias |
| gain_cell | Io = I_PTAT IB1 / IB2 from an alternating translinear loop with an NMOS servo, and a clamp that holds Io off while IB2 is absent |
| allpass_core | npn13G2 current follower, integrator of Q3, Q4 and a 4 pF cap_cmim, LV-cascoded PMOS mirrors and the DC source |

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

The capacitances are the design values. The drawn sections were sized on the extracted core so that the factors hold with the junctions and wiring at X included. At tt the model testbench (`signoff sim signoff/timephase.toml model --corner tt`) measures an effective capacitance at X of 4.27, 6.90 and 2.61 pF in the nominal, low and high ranges on the extracted core alone, and f_o at code 5 of 1.966, 1.231 and 3.143 MHz on the whole circuit with the extracted core, which are factors of 0.626 and 1.598. The real-number model takes its capacitance, path gains and delay in each range from the core alone in that range.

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
| R1 | `signoff run signoff/timephase.toml --release` | whole circuit, allpass core extracted from its layout, PTAT source, gain cell and DAC from their schematics with junction areas and estimated wire loads |
| R2 | `signoff run signoff/allpass_core.toml --release` | allpass core alone, extracted, with a PTAT bench bias, and its DRC and LVS |
| R3 | `make plots` | the testbenches of benches/datasheet.toml through `signoff sim`, on the same netlists as R1, and benches/blocks/fixed_bias.sp on the extracted core alone |
| R4 | `make rules` | layout/rules.py on the GDS built by `make layout` |

The source column of the tables reads "extracted" for the whole circuit with the extracted core of R1 and R3, and "extracted core" for the core alone. Note that signoff labels the figures of R1 "schematic" in its spec/values.csv, because the bias blocks are simulated from their schematics there. Figures marked "model" come from the real-number model (model/timephase.sv) with the parameters that the model testbench (benches/model.py) took from the block runs of R1 at the same corner.

## Electrical characteristics

Unless stated, the code is 5, the input and load are those of the operating conditions, and each figure is the one printed at the corner. Min and max are taken over the three corners, and typ is the tt figure. The limit is the specification's, or the project's where marked.

| parameter | conditions | min | typ | max | unit | limit | source | run |
|---|---|---|---|---|---|---|---|---|
| pole frequency f_o | phase through 90 deg | 1.596 | 1.966 | 2.431 | MHz | 1.90 to 2.10 at tt | extracted | R1 ac, main_typical |
| f_o drift | 0 to 85 C, from the 27 C value | 1.10 | 1.10 | 1.20 | % | at most 4 (stretch 2) | extracted | R1 drift |
| gain error | largest of abs(gain), f_o/20 to 5 f_o | 0.070 | 0.095 | 0.284 | dB | at most 0.8 | extracted | R1 ac |
| phase at 2 f_o | | 50.55 | 50.81 | 51.00 | deg | 49 to 57 | extracted | R1 ac |
| phase at 2 f_o, core alone | | 50.62 | 50.80 | 50.94 | deg | 49 to 57 (project) | extracted core | R2 core_ac |
| phase at a 2.0 MHz carrier | transient, 0.1 uA peak | 76.67 | 88.99 | 101.46 | deg | 65 to 115 | extracted | R1 tran, main_corners |
| gain at a 2.0 MHz carrier | transient, 0.1 uA peak | -0.193 | -0.041 | 0.009 | dB | | extracted | R1 tran |
| supply ripple to output | 10 kHz to 20 MHz | 1.293 | 1.293 | 1.321 | uA/V | at most 3 | extracted | R1 ripple |
| supply ripple to output, larger of codes 5 and 15 | 10 kHz to 20 MHz | 1.491 | 1.491 | 1.998 | uA/V | at most 3 (project) | extracted | R1 ripple |
| supply ripple to output at the band ends | range_low code 0, range_high at the first code that reaches 4 MHz | 1.146 | 1.308 | 1.382 | uA/V | at most 3 (project) | extracted | R1 ripple |
| THD at f_o | 0.1 uA peak | 1.26 | 1.68 | 2.01 | % | at most 3 (stretch 2) | extracted | R1 thd |
| f_o at code 0 | nominal range | 0.805 | 0.995 | 1.236 | MHz | | extracted | R1 tuning |
| f_o at code 15 | nominal range | 3.133 | 3.862 | 4.756 | MHz | | extracted | R1 tuning |
| lowest f_o | range_low, code 0 | 0.502 | 0.621 | 0.774 | MHz | at most 1.0 (project) | extracted | R1 tuning |
| highest f_o | range_high, code 15 | 4.997 | 6.134 | 7.505 | MHz | at least 4.0 (project) | extracted | R1 tuning |
| phase at 2 f_o, every setting with f_o in 1 to 4 MHz | 48 settings | 49.07 | | 51.76 | deg | 49 to 57 (project) | extracted | R1 tuning |
| gain error, every setting with f_o in 1 to 4 MHz | 48 settings | | 0.167 | 0.388 | dB | at most 0.8 (project) | extracted | R1 tuning |
| f_o at code 5, range_low against 0.625 times nominal | | | +0.19 | | % | within 3 at tt (project) | extracted | R1 tuning |
| f_o at code 5, range_high against 1.6 times nominal | | | -0.10 | | % | within 3 at tt (project) | extracted | R1 tuning |
| phase at 2 f_o, codes 0, 5 and 15 | nominal range | 49.91 | | 51.23 | deg | 51 to 55 (stretch, project) | extracted | R1 ac |
| code 0 against half of code 5 | | | 1.18 | | % | within 8 at tt | extracted | R1 tuning |
| code 15 against twice code 5 | | | -1.80 | | % | within 8 at tt | extracted | R1 tuning |
| codes 1, 2, 4 and 8 against (0.5 + 0.1 code) times code 5 | largest abs(error) of the four | | 0.92 | | % | within 8 at tt (project) | extracted | R1 tuning |
| integrator bias Io | | 1.159 | 1.418 | 1.896 | uA | | extracted | R1 ac |
| DC output current | no mismatch | 18.4 | 23.4 | 31.6 | nA | | extracted | R1 ac |
| supply current | | 22.25 | 25.67 | 31.76 | uA | | extracted | R1 bias_fault |
| power, largest over codes 0 to 15 | code 15 | | 47.7 | | uW | at most 80 at tt | extracted | R1 power |
| servo phase margin | codes 0 and 15 | 76.72 | 77.10 | 77.80 | deg | at least 45 | extracted | R1 loop |
| servo loop gain at 1 kHz | codes 0 and 15 | 48.65 | 49.80 | 49.80 | dB | at least 20 (project) | extracted | R1 loop |
| servo loop gain at 1 kHz, ss, 1.14 V, 85 C | codes 0 and 15 | | 47.17 | | dB | at least 20 (project) | extracted | R1 loop |
| start-up, the core's copies of Io within 2 % | from the start of a 10 us supply ramp | 9.19 | 10.26 | 10.83 | us | at most 20 | extracted | R1 startup |
| start-up at codes 0 and 15 | as above | 9.28 | 10.22 | 11.12 | us | at most 20 (project) | extracted | R1 startup |
| start-up at the band ends | as above | 9.16 | 10.22 | 10.99 | us | at most 20 (project) | extracted | R1 startup |
| smallest VDS - VDSAT of a saturated MOS | codes 0, 5 and 15 | -45.3 | -35.6 | -35.6 | mV | at least 50 (project) | extracted | R1 headroom |
| f_o of the real-number model | code 5, sine at its own 2 f_o | | 1.970 | | MHz | 1.90 to 2.10 at tt (project) | model | R1 model, model_fo |
| model against transistors, phase at 2 f_o | code 5, absolute difference | 0.0019 | 0.0019 | 0.0025 | deg | at most 3 | model against extracted | R1 model, model_agreement |

The power is run at tt alone, where the specification holds it. At tt it rises with the code from 22.2 uW at code 0 to 47.7 uW at code 15. The code 15 error is negative at every corner, so its max is the tt figure.

### Bias faults

The ratios are the supply current in each case over the supply current in operation, from R1 bias_fault on the extracted whole circuit. All limits are the project's.

| case | min | typ | max | limit |
|---|---|---|---|---|
| host sink off, its 10 MOhm left on ibias | 0.338 | 0.355 | 0.368 | at most 0.5 |
| ibias open | 0.309 | 0.325 | 0.339 | at most 1 |
| IB2 at half its value | 0.910 | 0.922 | 0.935 | at most 1 |
| IB2 at twice its value | 1.127 | 1.156 | 1.180 | not bound |
| peak while IB2 ramps from zero in 10 us | 1.016 | 1.386 | 1.386 | at most 2 |
| peak while IB2 ramps from zero in 100 us | 1.000 | 1.000 | 1.000 | at most 2 |

The current at twice IB2 is printed and not bound, because the DAC branches carry twice their current there while Io keeps its value.

### Mismatch

The mismatch run draws 30 samples with signoff's fixed seeds at tt, on the whole circuit with the extracted core. R1 and R3 print the same samples.

| parameter | min | mean | max | sigma | unit | limit | run |
|---|---|---|---|---|---|---|---|
| gain error, f_o/20 to 5 f_o | 0.46 | 1.84 | 6.45 | 1.20 | dB | at most 0.8 in every sample | R1 ac, R3 |
| phase at a 2.0 MHz carrier | 64.45 | 90.95 | 108.46 | 12.60 | deg | 65 to 115 in every sample (project) | R1 tran, R3 |
| f_o | 1.252 | 2.076 | 2.775 | 0.427 | MHz | | R3 ac |
| phase at 2 f_o | 49.88 | 50.84 | 53.23 | 0.71 | deg | | R3 ac |
| DC output current | -729 | -41 | 703 | 368 | nA | | R3 ac |
| integrator bias Io | 1.225 | 1.405 | 1.603 | 0.104 | uA | | R3 ac |

The spread comes from the npn13G2 units and PMOS mirrors of the core. The kit draws a 10 % area deviation for each npn13G2 instance, whatever its size. The DC output current has a sigma of 368 nA, 26 % of Io. It adds to the follower bias of a following section, so a cascaded section has its pole moved by the same ratio as its follower bias.

## Limits not met

The following rows are measured in every run and stay on the pending list of the project (signoff/pending).

| row | limit | figure | where | state |
|---|---|---|---|---|
| gain error under mismatch | at most 0.8 dB in every one of 30 samples | 6.45 dB worst, 27 of 30 outside | tt, sample 14, R1 | out of reach |
| carrier phase under mismatch | 65 to 115 deg in every one of 30 samples | 64.45 deg worst, 1 of 30 outside | tt, sample 14, R1 | out of reach |
| saturation margin (headroom) | at least 50 mV | -45.3 mV | slow_cold, code 15, R1 | out of reach |
| phase at 2 f_o at codes 0, 5 and 15, stretch | 51 to 55 deg | 49.91 deg, 7 of 9 outside | fast_hot, code 15, R1 | missed |
| THD, stretch | at most 2 % | 2.01 % | slow_cold, R1 | missed |

**Gain error under mismatch.** The low-frequency gain error of the core is 2 e1 - e0 - e2 + 2 (e4 - e3) plus the mirror terms, where e is the area error of each npn13G2 device. Its sigma is about 10 % sqrt(6/nf + 4/n3 + 4/n4), with nf units per follower device and n3 and n4 units in the integrator, plus the PMOS mirrors. An error of 0.8 dB is about 9 % in gain, and holding it in every one of 30 samples needs a sigma near 3 %. That takes at least 67 units per follower device even with an unlimited integrator, and so much capacitance at the input node breaks the phase at 2 f_o. The npn arrays alone cannot reach it, because the PMOS mirror terms stay near 8 % with infinite npn arrays. Three designs were run on the schematic with `signoff sim signoff/timephase.toml ac --corner tt`, and each is kept as an attempt record of gain_flatness_mismatch with its design, its command and its 30 values.

| attempt | design | worst of 30 samples |
|---|---|---|
| 1 | one unit per follower device, Q3 two units, Q4 four | 7.63 dB, 28 outside |
| 2 | two units per follower device (the design) | 3.85 dB, 24 outside |
| 3 | as 2, with Q3 four units and Q4 eight | 3.72 dB, 24 outside |

The row is marked out of reach in the locked limits of the specification and is printed as unmet in every run.

**Carrier phase under mismatch.** The same path-gain mismatch moves the 90 deg crossing. A gain error of 2 delta between the two paths moves the crossing by about delta, so the carrier phase spreads with the gain error in the mismatch table, and f_o has a sigma of 21 % against 7 % for Io. A design with the bias, DC and feed mirrors at four times the area still left 1 of 30 samples outside and raised the nominal gain error at tt from 0.09 to 0.41 dB, so it was not kept. The row carries out_of_reach with three attempt records.

**Saturation margin.** On the diode side of each LV-cascoded mirror the main device and its cascode share the main device's VSG. Both keep 50 mV only while VSG - VDSAT(main) - VDSAT(cascode) exceeds 100 mV, and at fast_hot that window is -75 to -95 mV. A lower W/L would raise VSG but takes the diode nodes below the headroom of the common-gate stages at slow_cold. The worst device is a half of the gate-stack source (xdut.xcore.x1 in the extracted core) at slow_cold and code 15. A direct mirror whose diode side has no cascode reached -34.5 mV on the schematic but broke the mirror ratio. The circuit meets every other row with these margins, and the row carries out_of_reach with three attempt records.

**Phase at 2 f_o at codes 0, 5 and 15.** The stretch row asks for 51 to 55 deg. The phase sits 1.9 to 3.2 deg below the ideal 53.13 deg, lowest at code 15 and fast_hot. Most of the excess lies in the node poles at in and out, which the specified source and load set together with the follower and Q4 arrays. Resizing the direct mirror gained at most 0.23 deg, and a lead capacitor from in to out 0.8 deg at the cost of f_o and gain flatness, so neither was kept.

**THD.** The distortion is almost all second harmonic and grows in proportion to the amplitude, so the stretch row of 2 % at 0.1 uA peak is missed by 0.01 % at slow_cold and met at tt and fast_hot.

## Curves

All curves are drawn by `make plots` (R3), which runs the simulations into build/plots and then doc/plots/plot.py. The PNG files are generated and committed with their generator.

### Frequency response

![gain and phase against frequency at code 5](response.png)

Gain and phase at code 5 at the three corners, whole circuit with the extracted core (R3, benches/ac.sp). The dotted lines mark 0.8 dB. The fall above 20 MHz lies outside the band f_o/20 to 5 f_o.

### Tuning

![f_o against code](tuning.png)

f_o against the code in the three ranges at the three corners, whole circuit with the extracted core (R3, benches/tuning.sp over the 48 settings). The band marks 1 to 4 MHz, which some setting reaches at each end at every corner. The code steps are linear in every range and match the figures of R1 tuning.

### Temperature

![f_o against temperature](drift.png)

f_o at code 5 from 0 to 85 C at tt (R3). The compensated curve is the whole circuit with the extracted core (benches/ac.sp), whose drift is -1.10 % at 85 C. The fixed-bias curve is the extracted core alone with a constant 1.43 uA bench current in place of the PTAT bias (benches/blocks/fixed_bias.sp), whose drift is +10.1 % at 0 C and -16.8 % at 85 C. The band marks 4 % of the compensated 27 C value.

| temperature (C) | 0 | 15 | 27 | 45 | 65 | 85 |
|---|---|---|---|---|---|---|
| compensated f_o (MHz) | 1.9727 | 1.9696 | 1.9664 | 1.9606 | 1.9531 | 1.9447 |
| fixed-bias f_o (MHz) | 2.1833 | 2.0671 | 1.9821 | 1.8661 | 1.7513 | 1.6491 |

### Distortion

![THD against input amplitude](thd.png)

THD at f_o and code 5 against the input amplitude, whole circuit with the extracted core (R3). The line is benches/thd_amplitude.sp at tt over 0.05 to 1 uA peak, and the squares are benches/thd.sp at 0.1 uA peak at each corner. The dotted line marks 3 % and the dashed line 2 %.

| amplitude (uA peak) | 0.05 | 0.1 | 0.2 | 0.5 | 1 |
|---|---|---|---|---|---|
| THD at tt (%) | 0.840 | 1.68 | 3.36 | 8.41 | 16.9 |

The dashed curve is the real-number model with the tt parameters of the extracted core, from doc/records/model_thd.md (`make model-thd`). It gives 0.87 % at 0.05 uA, 1.74 % at 0.1 uA and 17.3 % at 1 uA peak, almost all of it second harmonic, within 3 % of the transistor figures over the whole sweep.

### Mismatch

![histograms of f_o, carrier phase and DC output current](mismatch.png)

The 30 mismatch samples at tt, whole circuit with the extracted core (R3, benches/ac.sp and benches/tran.sp). The dotted lines on the carrier phase mark 65 and 115 deg.

## Layout

![layout of the allpass core](allpass_core_layout.png)

The allpass core is drawn in Magic from layout/allpass_core.tcl with the kit's device generators. The follower and integrator arrays are in common centroid between dummies, the mirrors are interdigitated, and substrate rings surround the arrays. The picture is drawn by `make plot`.

| figure | value | limit | run |
|---|---|---|---|
| area | 11207 um2 | | R2 (allpass_core.area_um2 = 11207) |
| DRC (kit deck) | 0 errors | 0 | R2 |
| LVS against cells/allpass_core.spice | match | match | R2 |
| largest distance of N+ outside a well to a substrate tie (LU.b) | 9.70 um | at most 20 um | R4 |
| Metal1 space beside a line wider than 0.3 um | 0.375 um | at least 0.22 um | R4 |
| Metal2 space beside a line wider than 0.39 um | 0.245 um | at least 0.24 um | R4 |
| Metal3 to Metal5 space beside a wide line | no neighbour within 2.4 um | at least 0.24 um | R4 |
| space where width and run pass 10 um, Metal1 to Metal5 | no such line, or no neighbour within 6 um | at least 0.6 um | R4 |
| TopMetal2 wide-line space | not drawn | at least 5 um | R4 |

## Sign-off status

| configuration | command | verdict |
|---|---|---|
| signoff/timephase.toml | `signoff run signoff/timephase.toml --release` | SIGNOFF FAIL |
| signoff/allpass_core.toml | `signoff run signoff/allpass_core.toml --release` | SIGNOFF PASS |

In the release run of signoff/timephase.toml the lock and the three planted faults pass, and the spec check fails on three rows: gain_flatness_mismatch (out of reach, 5.01 dB), headroom (-45.3 mV) and main_mismatch (62.43 deg), the rows of the section Limits not met. model_agreement is met at 0.015 deg or less. A release run does not accept pending rows, so this configuration cannot be released while any of them stands. Without --release it ends in SIGNOFF OPEN, because each failing row is on the pending list. The release run of signoff/allpass_core.toml passes its lock, LVS, extraction, spec, DRC and planted fault checks.
