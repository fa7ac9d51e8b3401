# Crossings

The corners of the sign-off (tt, slow_cold and fast_hot) pair slow devices with cold and low supply, and fast devices with hot and high supply. The block testbenches and two whole-circuit testbenches were also run at the ten crossings that the specified ranges allow, outside CI, by

    make crossings

which runs `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER` for each testbench at each crossing and leaves its log in build/crossings/. Every block is simulated from its extracted layout: the allpass core, the PTAT source, the gain cell and the DAC. Each block is loaded by a copy of its next stage. The tables below are from one run of `make crossings` on the committed design, with all four blocks drawn, the core's 40 fF lead capacitor and its 2 pF decoupling of biasf in place. That run ended in an error. The whole-circuit ripple gave no value at ss_1v14_0c, because the operating point failed from the fixture's starting guess, and it missed its row at two crossings in range_low at code 15. The first was repaired in the fixture (doc/design_notes.md), and that case alone was run again with `signoff sim benches/blocks/crossings.toml ripple --corner ss_1v14_0c`. The misses stand and are on the pending list (crossing_ripple_range_low).

Two earlier runs of `make crossings` on the drawn blocks found further failures, which were repaired: the gain cell's operating point at ff_wcs_1v26_85c, the ripple at code 15 at ss_bcs_wcs_1v14_0c (3.07 uA/V with 1 pF on biasf), and, with the tuning testbench not yet among the crossings, a design review found the in-band phase at 48.93 and 48.95 deg at ss_bcs_wcs_1v14_0c and ss_bcs_1v14_85c with the 20 fF lead. doc/design_notes.md keeps each failure with its cause and fix.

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

| corner | worst ratio error (%) | IB2 (uA) | row |
|---|---|---|---|
| ss_1v14_0c | 0.090 | 1.357 | met |
| ss_1v26_0c | 0.068 | 1.371 | met |
| ff_1v14_85c | 0.102 | 1.374 | met |
| ss_1v14_85c | 0.090 | 1.362 | met |
| ss_bcs_1v14_0c | 0.090 | 1.357 | met |
| ss_bcs_1v14_85c | 0.090 | 1.362 | met |
| ff_wcs_1v26_0c | 0.050 | 1.383 | met |
| ff_wcs_1v26_85c | 0.098 | 1.387 | met |
| ss_bcs_wcs_1v14_0c | 0.090 | 1.357 | met |
| ff_wcs_bcs_1v26_85c | 0.098 | 1.387 | met |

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
| ss_1v14_0c | 1.935 | 50.85 | 0.217 | 1.37 | met |
| ss_1v26_0c | 1.955 | 50.85 | 0.084 | 1.31 | met |
| ff_1v14_85c | 1.922 | 50.79 | 0.159 | 1.28 | met |
| ss_1v14_85c | 1.910 | 50.80 | 0.166 | 1.31 | met |
| ss_bcs_1v14_0c | 2.134 | 50.62 | 0.217 | 1.39 | met |
| ss_bcs_1v14_85c | 2.106 | 50.56 | 0.166 | 1.32 | met |
| ff_wcs_1v26_0c | 1.801 | 51.02 | 0.063 | 1.28 | met |
| ff_wcs_1v26_85c | 1.765 | 50.99 | 0.110 | 1.23 | met |
| ss_bcs_wcs_1v14_0c | 2.115 | 50.53 | 0.298 | 1.42 | met |
| ff_wcs_bcs_1v26_85c | 1.779 | 51.08 | 0.038 | 1.21 | met |

## Whole circuit, tuning

benches/tuning.sp runs the whole circuit at the 48 settings (16 codes in 3 ranges). Its rows are those of the range mode: some setting reaches 1 MHz and 4 MHz, and every setting with f_o from 1 to 4 MHz holds the phase at 2 f_o within 49 to 57 deg and the gain within 0.8 dB.

| corner | lowest f_o (MHz) | highest f_o (MHz) | lowest in-band phase at 2 f_o (deg) | highest in-band phase (deg) | largest in-band gain error (dB) | rows |
|---|---|---|---|---|---|---|
| ss_1v14_0c | 0.632 | 6.01 | 49.49 | 51.73 | 0.345 | met |
| ss_1v26_0c | 0.642 | 6.13 | 49.49 | 51.73 | 0.243 | met |
| ff_1v14_85c | 0.633 | 5.96 | 49.36 | 51.69 | 0.335 | met |
| ss_1v14_85c | 0.628 | 5.92 | 49.36 | 51.66 | 0.381 | met |
| ss_bcs_1v14_0c | 0.775 | 7.25 | 49.19 | 51.59 | 0.359 | met |
| ss_bcs_1v14_85c | 0.770 | 7.14 | 49.13 | 51.56 | 0.362 | met |
| ff_wcs_1v26_0c | 0.541 | 5.21 | 49.66 | 51.79 | 0.275 | met |
| ff_wcs_1v26_85c | 0.532 | 5.06 | 49.64 | 51.78 | 0.243 | met |
| ss_bcs_wcs_1v14_0c | 0.763 | 7.12 | 49.06 | 51.53 | 0.455 | met |
| ff_wcs_bcs_1v26_85c | 0.539 | 5.14 | 49.77 | 51.83 | 0.241 | met |

The lowest in-band phase is range_high at code 5 wherever it is near its floor, and the crossing of ss MOS, bcs passives and wcs npn at 1.14 V and 0 C keeps 0.06 deg.

## Whole circuit, supply ripple

benches/ripple.sp runs the whole circuit at code 5, at code 15 and at code 15 in range_low, and prints the largest. The row whole_supply_ripple holds it to the specification's 3 uA/V.

| corner | Io at code 5 (uA) | ripple at code 5 (uA/V) | Io at code 15 (uA) | ripple at code 15 (uA/V) | ripple at code 15, range_low (uA/V) | row |
|---|---|---|---|---|---|---|
| ss_1v14_0c | 1.332 | 1.37 | 2.657 | 1.98 | 2.53 | met |
| ss_1v26_0c | 1.341 | 1.31 | 2.676 | 1.36 | 1.47 | met |
| ff_1v14_85c | 1.754 | 1.29 | 3.498 | 1.34 | 1.46 | met |
| ss_1v14_85c | 1.751 | 1.30 | 3.493 | 1.33 | 1.45 | met |
| ss_bcs_1v14_0c | 1.478 | 1.40 | 2.948 | 2.42 | 3.12 | missed |
| ss_bcs_1v14_85c | 1.944 | 1.32 | 3.876 | 1.37 | 1.51 | met |
| ff_wcs_1v26_0c | 1.225 | 1.28 | 2.445 | 1.34 | 1.43 | met |
| ff_wcs_1v26_85c | 1.605 | 1.23 | 3.201 | 1.26 | 1.36 | met |
| ss_bcs_wcs_1v14_0c | 1.468 | 1.44 | 2.928 | 2.82 | 3.63 | missed |
| ff_wcs_bcs_1v26_85c | 1.615 | 1.21 | 3.222 | 1.24 | 1.34 | met |

Code 15 in range_low (f_o near 3 MHz) misses the row at ss MOS with bcs passives at 1.14 V and 0 C, by 0.12 uA/V with typical npn and by 0.63 uA/V with wcs npn. It is the in-band setting with the most Io and the lowest f_o, so the core passes supply ripple on its bias to out over more of the band. At the three sign-off corners it reads at most 2.43 uA/V. With 1 pF on biasf it read 3.58 uA/V at the second crossing, and an ideal capacitor from biasf to vdd gave 4.38, 3.58, 3.34 and 3.22 uA/V for 1 to 4 pF in all (design review, case 41), so more decoupling alone does not reach 3 uA/V. Code 15 of the nominal range keeps 2.82 uA/V at that crossing, where with 1 pF on biasf it read 3.07 uA/V. `signoff sim benches/blocks/crossings.toml ripple_path --corner ss_bcs_wcs_1v14_0c`, which gives each block a supply of its own, found 3.08 uA/V from the core's own supply alone against 3.07 uA/V from every supply, through biasf, the filtered gate of the bias mirror's copies (design review, case 37).

## Earlier crossing results

The first transistor cut was run at ss, 1.14 V and 85 C in its review, where the servo lost regulation (loop gain at 1 kHz of 5.3 dB with typical passives and -0.6 dB with res bcs, a code-0 tuning error of +3.2 and +5.7 %). The servo was widened, and the case is kept as the row loop_gain_hot of the sign-off, which reads 46 to 47 dB there.
