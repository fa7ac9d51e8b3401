# main_mismatch, attempt 3

## Design

As attempt 1, with the bias, DC and feed mirrors of the core at 4/0.8 um, four times their area, to cut the PMOS part of the path-gain mismatch. This is attempt 3 of the table in doc/design_notes.md, section "Attempts on unmet limits".

## Command

The tran testbench on the core's schematic without wire loads, at tt, 30 mismatch samples with signoff's fixed seeds, once with these mirrors and once with the committed mirrors of its time, in the form

    signoff sim signoff/timephase.toml tran --corner tt --schematic

The exact command line of that run was not kept.

## Result

The printed lines of this run were not kept. The figures below are those recorded at the time in doc/design_notes.md:

- with the larger mirrors, 60.6 to 110.1 deg, 1 sample outside 65 to 115 deg;
- the same testbench with the committed mirrors, 62.1 to 123.5 deg, 3 outside;
- the nominal gain error at tt rose from 0.09 to 0.41 dB, because the larger feed mirror delays the integrator path.

The attempt was not kept. Even the quadrupled mirrors left one sample outside, since the npn13G2 units carry most of the path-gain mismatch.
