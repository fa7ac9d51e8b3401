# main_mismatch, attempt 1

## Design

The whole circuit with unit arrays in the bias chain, which gave a chain Io sigma of 7.4 % over mismatch, and the allpass core simulated from its schematic with junction areas and the estimated wire loads of its time (before the core was drawn and before the range sections). This is attempt 1 of the table in doc/design_notes.md, section "Attempts on unmet limits".

## Command

    signoff sim signoff/timephase.toml tran --corner tt

This runs the tran testbench at tt (1.20 V, 27 C) without mismatch and in 30 mismatch samples with signoff's fixed seeds. The figure is tran.phase_deg, the phase of the output against a 2.0 MHz input carrier at code 5, against 65 to 115 deg in every sample.

## Result

The printed lines of this run were not kept. The figures below are those recorded at the time in doc/design_notes.md: the 30 samples spanned 62.7 to 138.4 deg, and 3 lay outside 65 to 115 deg.
