# gain_flatness_mismatch, attempt 3

## Design

The allpass core with two units per follower device, as attempt 2, with the integrator doubled to Q3 of four units and Q4 of eight (q4 q3 q4 q4 q3 q4, twice), so that the 2(e4 - e3) term, the largest weight of the low-frequency gain error, averages over twice the instances. The run used cells/integrator.spice with xq4e, xq3c, xq4f, xq4g, xq3d and xq4h added beside the first six units, every other cell as committed with this record, on the schematic with junction areas and the estimated wire loads.

## Command

    signoff sim signoff/timephase.toml ac --corner tt

This runs the ac testbench at tt (1.20 V, 27 C) without mismatch and then in 30 mismatch samples with signoff's fixed seeds. The figure is ac.gain_error_db, the largest absolute gain from f_o/20 to 5 f_o at code 5, against at most 0.8 dB in every sample.

## Result

The worst sample is 3.72 dB and 24 of 30 samples lie outside 0.8 dB. The phase at 2 f_o at tt is 50.70 deg without mismatch, and the larger integrator adds junction capacitance to node x. The gain is 0.13 dB better in the worst sample than attempt 2, against a required factor of about 5, so the attempt was not kept.

The summary lines as printed:

    ac tt mismatch: io_ua=0.50219..1.058(sigma 0.157), fo_mhz=1.2305..3.5088(sigma 0.568), gain_error_db=0.16313..3.7182(sigma 0.83), phase_2fo_deg=48.525..51.995(sigma 0.789)
    row gain_flatness_mismatch, missed on the schematic: 3.71818 dB (at most 0.8) at tt sample 8; 30 values from 0.16313 to 3.7182, 24 outside

The 30 values as written to spec/values.csv of the run:

| sample | gain_error_db |
|---|---|
| 1 | 1.7615 |
| 2 | 1.06416 |
| 3 | 0.794587 |
| 4 | 0.563794 |
| 5 | 0.695366 |
| 6 | 2.24367 |
| 7 | 2.05787 |
| 8 | 3.71818 |
| 9 | 2.08524 |
| 10 | 0.681168 |
| 11 | 2.58037 |
| 12 | 2.83914 |
| 13 | 1.11809 |
| 14 | 2.04895 |
| 15 | 1.85271 |
| 16 | 2.49945 |
| 17 | 0.163129 |
| 18 | 1.66828 |
| 19 | 1.46656 |
| 20 | 1.19092 |
| 21 | 0.550669 |
| 22 | 1.36247 |
| 23 | 1.8677 |
| 24 | 2.30246 |
| 25 | 2.9667 |
| 26 | 2.01375 |
| 27 | 2.32588 |
| 28 | 2.55916 |
| 29 | 1.20663 |
| 30 | 1.65488 |
