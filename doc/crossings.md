# Crossings

The corners of the sign-off (tt, slow_cold and fast_hot) pair slow devices with cold and low supply, and fast devices with hot and high supply. The block testbenches were also run at the ten crossings that the specified ranges allow, outside CI, by

    make crossings

which runs `signoff sim benches/blocks/crossings.toml BENCH --corner CORNER` for each block testbench at each crossing and leaves its log in build/crossings/. Every block is simulated from its extracted layout: the allpass core, the PTAT source, the gain cell and the DAC. Each block is loaded by a copy of its next stage. The tables below are from one run of `make crossings` on the committed design, with all four blocks drawn, the core's 20 fF lead capacitor and its 2 pF decoupling of biasf in place, and every row was met there.

An earlier run of `make crossings`, with the four blocks drawn but 1 pF on biasf and ngspice's default iteration limit, ended in an error on two cases. The gain cell at ff, wcs passives, 1.26 V and 85 C gave no value, since its first operating point failed, and the whole-circuit ripple at code 15 read 3.07 uA/V against 3 uA/V at ss MOS, bcs passives and wcs npn, 1.14 V and 0 C. Both were repaired (the sections Gain cell and Whole circuit, supply ripple), and doc/design_notes.md keeps both failures.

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
| ss_1v14_0c | 1.331 | 10.00 | met |
| ss_1v26_0c | 1.338 | 10.03 | met |
| ff_1v14_85c | 1.767 | 10.50 | met |
| ss_1v14_85c | 1.751 | 9.03 | met |
| ss_bcs_1v14_0c | 1.477 | 8.52 | met |
| ss_bcs_1v14_85c | 1.943 | 9.11 | met |
| ff_wcs_1v26_0c | 1.224 | 10.06 | met |
| ff_wcs_1v26_85c | 1.616 | 9.78 | met |
| ss_bcs_wcs_1v14_0c | 1.473 | 8.53 | met |
| ff_wcs_bcs_1v26_85c | 1.620 | 9.76 | met |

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

benches/blocks/gain.sp feeds IB1, IB2 and I_PTAT from bench currents and loads Io with the allpass core. The row gain_ratio holds Io to I_PTAT IB1/IB2 within 2 % at codes 0, 5 and 15. The error is largest hot, where the base currents of the loop are largest.

In the earlier run the first operating point at ff_wcs_1v26_85c, at code 0, failed after gmin and source stepping, so the case gave no value. The testbench now allows 500 iterations for an operating point (itl1) in place of ngspice's 100, and the case reads 1.89 %.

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
| ss_1v14_0c | 1.952 | 50.81 | 0.217 | 1.36 | met |
| ss_1v26_0c | 1.972 | 50.81 | 0.084 | 1.30 | met |
| ff_1v14_85c | 1.941 | 50.73 | 0.159 | 1.26 | met |
| ss_1v14_85c | 1.929 | 50.75 | 0.166 | 1.29 | met |
| ss_bcs_1v14_0c | 2.153 | 50.58 | 0.217 | 1.38 | met |
| ss_bcs_1v14_85c | 2.127 | 50.50 | 0.166 | 1.31 | met |
| ff_wcs_1v26_0c | 1.817 | 50.98 | 0.068 | 1.26 | met |
| ff_wcs_1v26_85c | 1.783 | 50.94 | 0.109 | 1.21 | met |
| ss_bcs_wcs_1v14_0c | 2.133 | 50.48 | 0.298 | 1.41 | met |
| ff_wcs_bcs_1v26_85c | 1.797 | 51.03 | 0.056 | 1.20 | met |

## Whole circuit, supply ripple

benches/ripple.sp runs the whole circuit with the four blocks extracted at codes 5 and 15, and prints the larger of the two. The row whole_supply_ripple holds it to the specification's 3 uA/V.

| corner | Io at code 5 (uA) | ripple at code 5 (uA/V) | Io at code 15 (uA) | ripple at code 15 (uA/V) | row |
|---|---|---|---|---|---|
| ss_1v14_0c | 1.319 | 1.36 | 2.632 | 1.95 | met |
| ss_1v26_0c | 1.328 | 1.30 | 2.650 | 1.38 | met |
| ff_1v14_85c | 1.738 | 1.27 | 3.465 | 1.36 | met |
| ss_1v14_85c | 1.735 | 1.29 | 3.459 | 1.35 | met |
| ss_bcs_1v14_0c | 1.464 | 1.39 | 2.920 | 2.39 | met |
| ss_bcs_1v14_85c | 1.925 | 1.31 | 3.839 | 1.39 | met |
| ff_wcs_1v26_0c | 1.213 | 1.26 | 2.422 | 1.35 | met |
| ff_wcs_1v26_85c | 1.590 | 1.21 | 3.171 | 1.28 | met |
| ss_bcs_wcs_1v14_0c | 1.454 | 1.43 | 2.900 | 2.78 | met |
| ff_wcs_bcs_1v26_85c | 1.599 | 1.19 | 3.191 | 1.26 | met |

Code 15 at ss MOS with bcs passives and wcs npn, 1.14 V and 0 C keeps the least margin, 2.78 uA/V. With 1 pF on biasf it read 3.07 uA/V once the four blocks were drawn, against 2.91 uA/V before. `signoff sim benches/blocks/crossings.toml ripple_path --corner ss_bcs_wcs_1v14_0c`, which gives each block a supply of its own (with the blocks extracted and 3 to 5 fF estimates for the nets between them), split that case into 3.08 uA/V at 5.0 MHz from the core's own supply, 0.23 uA/V from the PTAT source's, 0.05 uA/V from the DAC's and under 0.01 uA/V from the gain cell's. Io at code 15 there was 2.7 % higher than before R was retrimmed for the drawn blocks. The core's share comes through biasf, the filtered gate of the bias mirror's copies (design review, case 37): an ideal 2 fF added from biasf to vss in the testbench raised the case by 0.10 uA/V, 2 fF on the cascode net or 20 fF on ncg moved it by under 0.01 uA/V, and an ideal 1 pF from biasf to vdd lowered it to 2.67 uA/V. The drawn second capacitor gives 2.78 uA/V, since its plate edges and TopMetal1 strap take biasf from 4.8 to 9.05 fF to vss.

## Earlier crossing results

The first transistor cut was run at ss, 1.14 V and 85 C in its review, where the servo lost regulation (loop gain at 1 kHz of 5.3 dB with typical passives and -0.6 dB with res bcs, a code-0 tuning error of +3.2 and +5.7 %). The servo was widened, and the case is kept as the row loop_gain_hot of the sign-off, which reads 46 to 47 dB there.
