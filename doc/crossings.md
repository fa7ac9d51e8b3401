# Crossings

The corners of the sign-off (tt, slow_cold and fast_hot) pair slow devices with cold and low supply, and fast devices with hot and high supply. The block testbenches, the whole-circuit ripple, tuning and start-up testbenches and the whole macro's sweep of range_high were also run at the ten crossings that the specified ranges allow, outside CI, by

    make crossings

which runs `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER` for each testbench at each crossing, then `signoff sim benches/blocks/macro_crossings.toml macro_tuning --corner CORNER`, and leaves each log in build/crossings/. Every block is simulated from its extracted layout, and the macro's sweep from the whole extracted macro with its straps. Each block is loaded by a copy of its next stage. The tables below are from the committed design, with the common-gate bias stack reworked for 1.14 V, the cascode filter and the switched range_high lead in place. The PTAT source, DAC, gain cell and core tables come from one run of `make crossings`. The whole-circuit and macro tables come from the same commands run five or six at a time, each with an output folder of its own (`--out`), the whole-circuit ones with the fixture's gmin of 1e-13. In the run of `make crossings` the core testbench gave no value at ff_wcs_bcs_1v26_85c, because its operating point stopped on a singular matrix in the load follower, and the tuning testbench none at ff_1v14_85c, because its operating point failed in the gain cell at one setting. The core testbench now sets a starting guess at in and at the load, and the whole-circuit fixture a lower gmin (doc/design_notes.md, section Margins at 1.14 V), and both cases were run again.

Every row was met at every crossing except the section's ripple at 20 MHz (whole_section_ripple_20meg, 1.3 uA/V), which reads 1.43 to 1.60 uA/V, like its row at the sign-off corners, and stands on the pending list (crossing_section_ripple_20meg). The supply ripple at code 15 in range_low, which read 3.12 and 3.63 uA/V at ss MOS with bcs passives at 1.14 V and 0 C before the stack was reworked, now reads 1.58 and 1.60 uA/V there. The whole macro holds 49 deg in band in range_high at every crossing, with 0.12 deg to spare at ss_bcs_wcs_1v14_0c, while the stretch figure of 49.5 deg that the three corners meet is not reached at the cold crossings with bcs passives.

## Crossing corners

| corner | process | supply | temperature | res, cap | hbt |
|---|---|---|---|---|---|
| ss_1v14_0c | ss | 1.14 V | 0 C | typ | typ |
| ff_1v14_85c | ff | 1.14 V | 85 C | typ | typ |
| ss_1v14_85c | ss | 1.14 V | 85 C | typ | typ |
| ss_bcs_1v14_0c | ss | 1.14 V | 0 C | bcs | typ |
| ss_bcs_1v14_85c | ss | 1.14 V | 85 C | bcs | typ |
| ff_wcs_1v26_0c | ff | 1.26 V | 0 C | wcs | typ |
| ff_wcs_1v26_85c | ff | 1.26 V | 85 C | wcs | typ |
| ss_1v26_0c | ss | 1.26 V | 0 C | typ | typ |
| ss_bcs_wcs_1v14_0c | ss | 1.14 V | 0 C | bcs | wcs |
| ff_wcs_bcs_1v26_85c | ff | 1.26 V | 85 C | wcs | bcs |

benches/blocks/crossing_corners.toml holds these corners for both benches/blocks/crossings.toml and benches/blocks/macro_crossings.toml, a configuration of kind analog for the whole macro, which adds a typical corner that its kind asks for and `make crossings` does not run.

## PTAT source

benches/blocks/ptat.sp ramps the supply from zero over 10 us and loads I_PTAT with an npn diode array, as the gain cell does. The row ptat_startup holds the settling to 2 % at 20 us.

| corner | I_PTAT (uA) | settling (us) | row |
|---|---|---|---|
| ss_1v14_0c | 1.344 | 10.00 | met |
| ss_1v26_0c | 1.351 | 10.02 | met |
| ff_1v14_85c | 1.784 | 10.50 | met |
| ss_1v14_85c | 1.768 | 9.06 | met |
| ss_bcs_1v14_0c | 1.491 | 8.49 | met |
| ss_bcs_1v14_85c | 1.962 | 9.13 | met |
| ff_wcs_1v26_0c | 1.236 | 10.05 | met |
| ff_wcs_1v26_85c | 1.632 | 9.78 | met |
| ss_bcs_wcs_1v14_0c | 1.488 | 8.50 | met |
| ff_wcs_bcs_1v26_85c | 1.635 | 9.76 | met |

## Bias DAC

benches/blocks/dac.sp draws IB2 with the host's 1.3 uA sink and 10 MOhm and loads IB1 and IB2 with npn diodes at the gain cell's levels. The row dac_ratio holds IB1/IB2 to 0.5 + 0.1 code within 2 % at codes 0, 1, 2, 4, 5, 8 and 15.

| corner | worst ratio error (%) | row |
|---|---|---|
| ss_1v14_0c | 0.090 | met |
| ss_1v26_0c | 0.068 | met |
| ff_1v14_85c | 0.102 | met |
| ss_1v14_85c | 0.090 | met |
| ss_bcs_1v14_0c | 0.090 | met |
| ss_bcs_1v14_85c | 0.090 | met |
| ff_wcs_1v26_0c | 0.050 | met |
| ff_wcs_1v26_85c | 0.098 | met |
| ss_bcs_wcs_1v14_0c | 0.090 | met |
| ff_wcs_bcs_1v26_85c | 0.098 | met |

## Gain cell

benches/blocks/gain.sp feeds IB1, IB2 and I_PTAT from bench currents and loads Io with the allpass core. The row gain_ratio holds Io to I_PTAT IB1/IB2 within 2 % at codes 0, 5 and 15. The error is largest hot, where the base currents of the loop are largest. The testbench allows 500 iterations for an operating point (itl1), since at ff_wcs_1v26_85c the first one, at code 0, failed within ngspice's 100.

| corner | Io at code 5 (uA) | worst error (%) | row |
|---|---|---|---|
| ss_1v14_0c | 1.292 | 0.74 | met |
| ss_1v26_0c | 1.292 | 0.68 | met |
| ff_1v14_85c | 1.277 | 1.95 | met |
| ss_1v14_85c | 1.288 | 1.02 | met |
| ss_bcs_1v14_0c | 1.292 | 0.74 | met |
| ss_bcs_1v14_85c | 1.288 | 1.02 | met |
| ff_wcs_1v26_0c | 1.292 | 0.71 | met |
| ff_wcs_1v26_85c | 1.278 | 1.89 | met |
| ss_bcs_wcs_1v14_0c | 1.286 | 1.18 | met |
| ff_wcs_bcs_1v26_85c | 1.283 | 1.45 | met |

## Allpass core

benches/blocks/core_ac.sp biases the extracted core with a PTAT bench current (1.43 uA at 27 C, code 5) and loads it with a follower copy. Its rows are the specification's phase, gain and ripple limits applied to the core alone. The pole moves with the passives, as the tuning range does at the sign-off corners.

| corner | f_o (MHz) | phase at 2 f_o (deg) | gain error (dB) | ripple (uA/V) | rows |
|---|---|---|---|---|---|
| ss_1v14_0c | 1.929 | 50.72 | 0.206 | 1.43 | met |
| ss_1v26_0c | 1.946 | 50.71 | 0.090 | 1.41 | met |
| ff_1v14_85c | 1.912 | 50.63 | 0.205 | 1.40 | met |
| ss_1v14_85c | 1.900 | 50.64 | 0.177 | 1.42 | met |
| ss_bcs_1v14_0c | 2.127 | 50.47 | 0.206 | 1.44 | met |
| ss_bcs_1v14_85c | 2.094 | 50.39 | 0.177 | 1.42 | met |
| ff_wcs_1v26_0c | 1.793 | 50.89 | 0.048 | 1.40 | met |
| ff_wcs_1v26_85c | 1.757 | 50.84 | 0.156 | 1.38 | met |
| ss_bcs_wcs_1v14_0c | 2.108 | 50.38 | 0.284 | 1.45 | met |
| ff_wcs_bcs_1v26_85c | 1.771 | 50.93 | 0.086 | 1.36 | met |

## Whole circuit, tuning

benches/tuning.sp runs the whole circuit at the 48 settings (16 codes in 3 ranges). Its rows are those of the range mode: some setting reaches 1 MHz and 4 MHz, and every setting with f_o from 1 to 4 MHz holds the phase at 2 f_o within 49 to 57 deg and the gain within 0.8 dB.

| corner | lowest f_o (MHz) | highest f_o (MHz) | lowest in-band phase at 2 f_o (deg) | highest in-band phase (deg) | largest in-band gain error (dB) | rows |
|---|---|---|---|---|---|---|
| ss_1v14_0c | 0.630 | 5.98 | 49.70 | 51.65 | 0.359 | met |
| ss_1v26_0c | 0.641 | 6.07 | 49.72 | 51.65 | 0.297 | met |
| ff_1v14_85c | 0.632 | 5.81 | 49.80 | 51.55 | 0.600 | met |
| ss_1v14_85c | 0.625 | 5.79 | 49.80 | 51.56 | 0.646 | met |
| ss_bcs_1v14_0c | 0.773 | 7.19 | 49.37 | 51.51 | 0.333 | met |
| ss_bcs_1v14_85c | 0.767 | 6.95 | 49.47 | 51.45 | 0.473 | met |
| ff_wcs_1v26_0c | 0.539 | 5.17 | 49.96 | 51.72 | 0.437 | met |
| ff_wcs_1v26_85c | 0.530 | 4.96 | 50.08 | 51.68 | 0.637 | met |
| ss_bcs_wcs_1v14_0c | 0.761 | 7.09 | 49.22 | 51.45 | 0.379 | met |
| ff_wcs_bcs_1v26_85c | 0.538 | 5.02 | 50.19 | 51.74 | 0.635 | met |

## Whole circuit, supply ripple

benches/ripple.sp runs the whole circuit at code 5, at code 15 and at code 15 in range_low and range_high, and each band end on its own. The row whole_supply_ripple holds the largest of code 5, code 15 and code 15 in range_low from 10 kHz to 20 MHz to the specification's 3 uA/V. The section rows take the same settings and the two band ends, whole_section_ripple from 10 kHz to 10 MHz against 1.2 uA/V and whole_section_ripple_20meg at 20 MHz against 1.3 uA/V. Code 15 of range_high lies above the band and is printed alone. Every figure below is the largest from 10 kHz to 20 MHz unless its column says otherwise.

| corner | code 5 (uA/V) | code 15 (uA/V) | code 15, range_low (uA/V) | code 15, range_high (uA/V) | 10 kHz to 10 MHz, worst of the section settings (uA/V) | at 20 MHz, worst (uA/V) | rows 3 uA/V and 1.2 uA/V | row 1.3 uA/V at 20 MHz |
|---|---|---|---|---|---|---|---|---|
| ss_1v14_0c | 1.43 | 1.44 | 1.54 | 1.18 | 0.97 | 1.54 | met | missed |
| ss_1v26_0c | 1.40 | 1.38 | 1.48 | 1.10 | 0.92 | 1.48 | met | missed |
| ff_1v14_85c | 1.40 | 1.38 | 1.50 | 1.05 | 0.95 | 1.50 | met | missed |
| ss_1v14_85c | 1.41 | 1.37 | 1.48 | 1.05 | 0.89 | 1.48 | met | missed |
| ss_bcs_1v14_0c | 1.43 | 1.45 | 1.58 | 1.13 | 1.02 | 1.58 | met | missed |
| ss_bcs_1v14_85c | 1.41 | 1.37 | 1.51 | 0.99 | 0.94 | 1.51 | met | missed |
| ff_wcs_1v26_0c | 1.40 | 1.39 | 1.48 | 1.16 | 0.95 | 1.48 | met | missed |
| ff_wcs_1v26_85c | 1.38 | 1.34 | 1.44 | 1.07 | 0.89 | 1.44 | met | missed |
| ss_bcs_wcs_1v14_0c | 1.45 | 1.47 | 1.60 | 1.15 | 1.03 | 1.60 | met | missed |
| ff_wcs_bcs_1v26_85c | 1.36 | 1.33 | 1.43 | 1.05 | 0.88 | 1.43 | met | missed |

Below 10 MHz every setting keeps under 1.03 uA/V, and the largest ripple of every setting sits at 20 MHz, where capacitive feed-through from nodes that follow vdd into in and out sets a floor that the three attempts recorded in doc/design_notes.md did not bring to 1.3 uA/V.

## Whole circuit, start-up

benches/startup.sp ramps the supply over 10 us at code 15, the code with the most Io, and measures the settling of the core's copies of Io to 2 % from the start of the ramp. The row whole_startup holds it to 20 us.

| corner | settling at code 15 (us) | row |
|---|---|---|
| ss_1v14_0c | 10.97 | met |
| ss_1v26_0c | 11.27 | met |
| ff_1v14_85c | 11.04 | met |
| ss_1v14_85c | 11.54 | met |
| ss_bcs_1v14_0c | 12.18 | met |
| ss_bcs_1v14_85c | 11.62 | met |
| ff_wcs_1v26_0c | 10.64 | met |
| ff_wcs_1v26_85c | 10.55 | met |
| ss_bcs_wcs_1v14_0c | 12.04 | met |
| ff_wcs_bcs_1v26_85c | 10.51 | met |

## Whole macro, range_high

benches/macro_tuning.sp sweeps the 16 codes of range_high on the whole extracted macro with its straps, and the row macro_phase_high_inband of benches/blocks/macro_crossings.toml holds the lowest phase at 2 f_o over the codes with f_o from 1 to 4 MHz at 49 deg.

| corner | f_o at code 0 (MHz) | f_o at code 15 (MHz) | in-band codes | lowest in-band phase at 2 f_o (deg) | largest in-band gain error (dB) | row |
|---|---|---|---|---|---|---|
| ss_1v14_0c | 1.644 | 5.96 | 8 | 49.61 | 0.329 | met |
| ss_1v26_0c | 1.671 | 6.04 | 8 | 49.62 | 0.298 | met |
| ff_1v14_85c | 1.634 | 5.78 | 9 | 49.70 | 0.615 | met |
| ss_1v14_85c | 1.620 | 5.76 | 9 | 49.71 | 0.660 | met |
| ss_bcs_1v14_0c | 1.994 | 7.15 | 6 | 49.26 | 0.281 | met |
| ss_bcs_1v14_85c | 1.963 | 6.91 | 6 | 49.37 | 0.485 | met |
| ff_wcs_1v26_0c | 1.418 | 5.14 | 11 | 49.88 | 0.438 | met |
| ff_wcs_1v26_85c | 1.385 | 4.94 | 11 | 50.00 | 0.652 | met |
| ss_bcs_wcs_1v14_0c | 1.961 | 7.05 | 6 | 49.12 | 0.321 | met |
| ff_wcs_bcs_1v26_85c | 1.406 | 5.00 | 11 | 50.12 | 0.650 | met |

The lowest in-band phase sits at the highest in-band codes at the cold crossings with bcs passives, where Io is lowest for the pole. At ss_bcs_wcs_1v14_0c it keeps 0.12 deg above 49 deg. The switch's well on out is not in the extraction or the device models, and the kit's deep-well figures put it near 5 fF, which at about 0.03 deg per fF on out would take most of that margin, so the margin at that crossing is unproven. The largest in-band gain error of range_high reads up to 0.66 dB at the hot crossings with the second lead, against 0.8 dB.

## Earlier crossing results

Before the stack was reworked, `make crossings` found the supply ripple at code 15 in range_low at 3.12 uA/V at ss_bcs_1v14_0c and 3.63 uA/V at ss_bcs_wcs_1v14_0c, against 3 uA/V, and the whole macro at 48.93 and 48.96 deg in range_high at ss_bcs_wcs_1v14_0c and ss_bcs_1v14_85c. Earlier runs on the drawn blocks found the gain cell's operating point at ff_wcs_1v26_85c, the ripple at code 15 at ss_bcs_wcs_1v14_0c with 1 pF on biasf, and the in-band phase with the 20 fF lead, and doc/design_notes.md keeps each with its cause and fix.

The first transistor cut was run at ss, 1.14 V and 85 C in its review, where the servo lost regulation (loop gain at 1 kHz of 5.3 dB with typical passives and -0.6 dB with res bcs, a code-0 tuning error of +3.2 and +5.7 %). The servo was widened, and the case is kept as the row loop_gain_hot of the sign-off, which reads 46 to 47 dB there.
