# gain_flatness_mismatch, attempt 2

## Design

The allpass core with two npn13G2 units per follower device, placed q0 q1 q2 q2 q1 q0, with Q3 of two units and Q4 of four. This is the committed core. The run used every cell as committed with this record, on the schematic with junction areas and the estimated wire loads.

## Command

    signoff sim signoff/timephase.toml ac --corner tt

This runs the ac testbench at tt (1.20 V, 27 C) without mismatch and then in 30 mismatch samples with signoff's fixed seeds. The figure is ac.gain_error_db, the largest absolute gain from f_o/20 to 5 f_o at code 5, against at most 0.8 dB in every sample.

## Result

The worst sample is 3.85 dB and 24 of 30 samples lie outside 0.8 dB. The phase at 2 f_o at tt is 50.88 deg without mismatch.

The summary lines as printed:

    ac tt mismatch: io_ua=0.962..2.1521(sigma 0.322), fo_mhz=1.1784..3.6189(sigma 0.597), gain_error_db=0.37645..3.8519(sigma 0.895), phase_2fo_deg=49.122..52.224(sigma 0.73)
    row gain_flatness_mismatch, missed on the schematic: 3.85191 dB (at most 0.8) at tt sample 8; 30 values from 0.37645 to 3.8519, 24 outside

The 30 values as written to spec/values.csv of the run:

| sample | gain_error_db |
|---|---|
| 1 | 2.34167 |
| 2 | 0.957784 |
| 3 | 2.32287 |
| 4 | 1.6036 |
| 5 | 0.727992 |
| 6 | 3.65871 |
| 7 | 2.05879 |
| 8 | 3.85191 |
| 9 | 2.0286 |
| 10 | 0.651974 |
| 11 | 2.87006 |
| 12 | 0.797104 |
| 13 | 1.83129 |
| 14 | 2.01695 |
| 15 | 2.77762 |
| 16 | 1.84172 |
| 17 | 0.376455 |
| 18 | 2.54939 |
| 19 | 1.68854 |
| 20 | 0.699695 |
| 21 | 0.953494 |
| 22 | 1.88183 |
| 23 | 1.15868 |
| 24 | 2.30626 |
| 25 | 2.16831 |
| 26 | 2.07646 |
| 27 | 2.63214 |
| 28 | 2.69595 |
| 29 | 0.584767 |
| 30 | 2.34948 |
