# Crossings

The corners of the sign-off (tt, slow_cold and fast_hot) pair slow devices with cold and low supply, and fast devices with hot and high supply. The block testbenches were also run once at the crossings that the specified ranges allow, outside CI, by

    make crossings

which runs `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER` for each block testbench at each crossing and leaves its log in build/crossings/. The allpass core is simulated from its extracted layout, the other blocks from their schematics. Each block is loaded by a copy of its next stage. The tables of the PTAT source, the DAC, the gain cell and the core alone come from a run at the first seven crossings, made before the range sections and the gate filter of the core's bias mirror were added, and every block row was met there. They were not run again on the committed design. The whole-circuit ripple was run on the committed design at all ten crossings.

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

## PTAT source

benches/blocks/ptat.sp ramps the supply from zero over 10 us and loads I_PTAT with an npn diode array, as the gain cell does. The row ptat_startup holds the settling to 2 % at 20 us.

| corner | I_PTAT (uA) | settling (us) | row |
|---|---|---|---|
| ss_1v14_0c | 1.294 | 8.47 | met |
| ff_1v14_85c | 1.718 | 10.51 | met |
| ss_1v14_85c | 1.702 | 9.09 | met |
| ss_bcs_1v14_0c | 1.437 | 7.96 | met |
| ss_bcs_1v14_85c | 1.890 | 9.00 | met |
| ff_wcs_1v26_0c | 1.190 | 7.44 | met |
| ff_wcs_1v26_85c | 1.570 | 9.85 | met |

## Bias DAC

benches/blocks/dac.sp draws IB2 with the host's 1.3 uA sink and 10 MOhm and loads IB1 and IB2 with npn diodes at the gain cell's levels. The row dac_ratio holds IB1/IB2 to 0.5 + 0.1 code within 2 % at codes 0, 1, 2, 4, 5, 8 and 15.

| corner | worst ratio error (%) | IB2 (uA) | row |
|---|---|---|---|
| ss_1v14_0c | 0.090 | 1.357 | met |
| ff_1v14_85c | 0.102 | 1.374 | met |
| ss_1v14_85c | 0.090 | 1.362 | met |
| ss_bcs_1v14_0c | 0.090 | 1.357 | met |
| ss_bcs_1v14_85c | 0.090 | 1.362 | met |
| ff_wcs_1v26_0c | 0.050 | 1.383 | met |
| ff_wcs_1v26_85c | 0.098 | 1.387 | met |

## Gain cell

benches/blocks/gain.sp feeds IB1, IB2 and I_PTAT from bench currents and loads Io with the allpass core. The row gain_ratio holds Io to I_PTAT IB1/IB2 within 2 % at codes 0, 5 and 15. The error is largest hot, where the base currents of the loop are largest.

| corner | Io at code 5 (uA) | worst error (%) | row |
|---|---|---|---|
| ss_1v14_0c | 1.292 | 0.74 | met |
| ff_1v14_85c | 1.277 | 1.95 | met |
| ss_1v14_85c | 1.288 | 1.02 | met |
| ss_bcs_1v14_0c | 1.292 | 0.74 | met |
| ss_bcs_1v14_85c | 1.288 | 1.02 | met |
| ff_wcs_1v26_0c | 1.292 | 0.71 | met |
| ff_wcs_1v26_85c | 1.278 | 1.89 | met |

## Allpass core

benches/blocks/core_ac.sp biases the extracted core with a PTAT bench current (1.43 uA at 27 C, code 5) and loads it with a follower copy. Its rows are the specification's phase, gain and ripple limits applied to the core alone. The pole moves with the passives, as the tuning range does at the sign-off corners.

| corner | f_o (MHz) | phase at 2 f_o (deg) | gain error (dB) | ripple (uA/V) | rows |
|---|---|---|---|---|---|
| ss_1v14_0c | 2.006 | 50.77 | 0.217 | 1.31 | met |
| ff_1v14_85c | 1.998 | 50.69 | 0.101 | 1.18 | met |
| ss_1v14_85c | 1.986 | 50.71 | 0.164 | 1.22 | met |
| ss_bcs_1v14_0c | 2.216 | 50.53 | 0.217 | 1.34 | met |
| ss_bcs_1v14_85c | 2.193 | 50.45 | 0.164 | 1.25 | met |
| ff_wcs_1v26_0c | 1.865 | 50.94 | 0.092 | 1.17 | met |
| ff_wcs_1v26_85c | 1.833 | 50.90 | 0.078 | 1.12 | met |

## Whole circuit, supply ripple

benches/ripple.sp runs the whole circuit, with the core extracted and the bias blocks from their schematics, at codes 5 and 15, and prints the larger of the two. The row whole_supply_ripple holds it to the specification's 3 uA/V. The figures below are from `signoff sim benches/blocks/crossings.toml ripple --corner CORNER --samples 0` at the ten crossings, with the gate filter of the bias mirror in place.

| corner | Io at code 5 (uA) | ripple at code 5 (uA/V) | Io at code 15 (uA) | ripple at code 15 (uA/V) | row |
|---|---|---|---|---|---|
| ss_1v14_0c | 1.283 | 1.34 | 2.559 | 2.08 | met |
| ss_1v26_0c | 1.291 | 1.29 | 2.578 | 1.48 | met |
| ff_1v14_85c | 1.689 | 1.28 | 3.368 | 1.50 | met |
| ss_1v14_85c | 1.686 | 1.25 | 3.363 | 1.42 | met |
| ss_bcs_1v14_0c | 1.424 | 1.41 | 2.841 | 2.53 | met |
| ss_bcs_1v14_85c | 1.872 | 1.31 | 3.734 | 1.51 | met |
| ff_wcs_1v26_0c | 1.179 | 1.26 | 2.354 | 1.47 | met |
| ff_wcs_1v26_85c | 1.545 | 1.20 | 3.081 | 1.39 | met |
| ss_bcs_wcs_1v14_0c | 1.415 | 1.44 | 2.822 | 2.91 | met |
| ff_wcs_bcs_1v26_85c | 1.554 | 1.19 | 3.101 | 1.37 | met |

Code 15 at ss MOS with bcs passives and wcs npn, 1.14 V and 0 C keeps the least margin. benches/blocks/ripple_path.sp, which gives each block a supply of its own, splits that case into 0.19 uA/V from the PTAT source's supply and 2.91 uA/V from the core's own, against 1.74 and 3.88 uA/V before the gate filter.

## Earlier crossing results

The first transistor cut was run at ss, 1.14 V and 85 C in its review, where the servo lost regulation (loop gain at 1 kHz of 5.3 dB with typical passives and -0.6 dB with res bcs, a code-0 tuning error of +3.2 and +5.7 %). The servo was widened, and the case is kept as the row loop_gain_hot of the sign-off, which reads 46 to 47 dB there.
