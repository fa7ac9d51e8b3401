# main_mismatch, attempt 2

## Design

As attempt 1, with the allpass core simulated from its extracted layout. This is attempt 2 of the table in doc/design_notes.md, section "Attempts on unmet limits", and it is the design. The run below was made on the design as committed with this record, which also holds the range sections and the gate filter of the bias mirror's copies. The added devices change the random draws, so its samples are not those of the first run of this attempt, which gave 62.6 to 113.4 deg with 2 outside.

## Command

    signoff sim signoff/timephase.toml tran --corner tt

This runs the tran testbench at tt (1.20 V, 27 C) without mismatch and in 30 mismatch samples with signoff's fixed seeds, with the core extracted and the other blocks from their schematics. The figure is tran.phase_deg, the phase of the output against a 2.0 MHz input carrier at code 5, against 65 to 115 deg in every sample.

## Result

The lines as printed:

    tran tt: io_ua=1.4185, phase_deg=88.987, gain_db=-0.041316
    tran tt mismatch: io_ua=1.225..1.6034(sigma 0.104), phase_deg=64.452..108.46(sigma 12.6), gain_db=-2.4786..2.8326(sigma 1.19)
    row main_corners, met on the schematic: 88.9875 deg (at least 65, at most 115) at tt
    row main_mismatch, missed on the schematic: 64.4518 deg (at least 65, at most 115) at tt sample 14; 30 values from 64.452 to 108.46, 1 outside

signoff prints "on the schematic" for the blocks that it simulates from their schematics; the core in this run is extracted. The 30 values as written to spec/values.csv of the run:

| sample | phase_deg |
|---|---|
| 1 | 84.057 |
| 2 | 102.628 |
| 3 | 96.3326 |
| 4 | 105.43 |
| 5 | 86.2967 |
| 6 | 90.6229 |
| 7 | 108.327 |
| 8 | 89.5462 |
| 9 | 94.807 |
| 10 | 67.2964 |
| 11 | 97.2598 |
| 12 | 84.5605 |
| 13 | 98.3264 |
| 14 | 64.4518 |
| 15 | 104.173 |
| 16 | 102.113 |
| 17 | 103.279 |
| 18 | 76.0669 |
| 19 | 108.46 |
| 20 | 82.0625 |
| 21 | 88.8156 |
| 22 | 95.458 |
| 23 | 90.9193 |
| 24 | 69.5423 |
| 25 | 105.451 |
| 26 | 68.0769 |
| 27 | 80.6496 |
| 28 | 94.7222 |
| 29 | 90.7135 |
| 30 | 97.9964 |
