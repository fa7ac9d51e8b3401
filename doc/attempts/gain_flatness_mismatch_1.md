# gain_flatness_mismatch, attempt 1

## Design

The allpass core with one npn13G2 unit per follower device (Q0, Q1 and Q2), which also makes the bench's load follower a single-unit copy. The integrator has Q3 of two units and Q4 of four, and the mirrors are the LV-cascoded 1:1 PMOS mirrors of the core. The run used cells/follower.spice with the second units xq0b, xq1b and xq2b removed, every other cell as committed with this record, on the schematic with junction areas and the estimated wire loads.

## Command

    signoff sim signoff/timephase.toml ac --corner tt

This runs the ac testbench at tt (1.20 V, 27 C) without mismatch and then in 30 mismatch samples with signoff's fixed seeds. The figure is ac.gain_error_db, the largest absolute gain from f_o/20 to 5 f_o at code 5, against at most 0.8 dB in every sample.

## Result

The worst sample is 7.63 dB and 28 of 30 samples lie outside 0.8 dB. The phase at 2 f_o at tt is 51.30 deg without mismatch.

The summary lines as printed:

    ac tt mismatch: io_ua=0.86141..2.2205(sigma 0.335), fo_mhz=0.87395..3.748(sigma 0.692), gain_error_db=0.22925..7.6333(sigma 1.65), phase_2fo_deg=49.177..56.419(sigma 1.42)
    row gain_flatness_mismatch, missed on the schematic: 7.63326 dB (at most 0.8) at tt sample 5; 30 values from 0.22925 to 7.6333, 28 outside

The 30 values as written to spec/values.csv of the run:

| sample | gain_error_db |
|---|---|
| 1 | 3.00448 |
| 2 | 1.21182 |
| 3 | 2.48997 |
| 4 | 2.43567 |
| 5 | 7.63326 |
| 6 | 1.58789 |
| 7 | 4.00279 |
| 8 | 3.65413 |
| 9 | 2.91977 |
| 10 | 3.08422 |
| 11 | 0.720809 |
| 12 | 2.95327 |
| 13 | 0.975722 |
| 14 | 1.85831 |
| 15 | 0.229247 |
| 16 | 1.09376 |
| 17 | 4.59578 |
| 18 | 3.18922 |
| 19 | 0.929357 |
| 20 | 1.50098 |
| 21 | 3.98553 |
| 22 | 0.853496 |
| 23 | 3.16537 |
| 24 | 2.23919 |
| 25 | 3.34627 |
| 26 | 3.60806 |
| 27 | 4.39252 |
| 28 | 6.23021 |
| 29 | 2.36524 |
| 30 | 4.00975 |
