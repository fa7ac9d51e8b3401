# headroom, attempt 2

## Design

The committed core: the cascode replica PMOS at 0.3/0.5 um, the gate-stack NMOS at 32/0.4 um, the LV-cascoded 1:1 PMOS mirrors with 1/0.2 um cascodes, the bias and feed mirrors at 2/0.4 um and the direct mirror at 2/0.2 um. This is attempt 2 of the table in doc/design_notes.md, section "Attempts on unmet limits", and it is the design. The run below was made on the design as committed with this record, which also holds the range sections and the gate filter of the bias mirror's copies, with the allpass core extracted and the other blocks from their schematics.

## Command

    signoff sim signoff/timephase.toml headroom --corner fast_hot,slow_cold,tt --samples 0

The testbench benches/headroom.py finds the operating point at codes 0, 5 and 15 and prints the smallest VDS - VDSAT of every MOS that is meant to saturate, against at least 50 mV at every corner.

## Result

The lines as printed:

    headroom fast_hot: margin_code0_mv=-36.461, margin_code5_mv=-12.896, margin_code15_mv=-17.189, margin_min_mv=-36.461
    headroom slow_cold: margin_code0_mv=-38.197, margin_code5_mv=-28.02, margin_code15_mv=-45.307, margin_min_mv=-45.307
    headroom tt: margin_code0_mv=-35.61, margin_code5_mv=-18.552, margin_code15_mv=1.58, margin_min_mv=-35.61
    row headroom, missed on the schematic: -45.307 mV (at least 50) at slow_cold; 3 values from -45.307 to -35.61, 3 outside

The testbench's log at slow_cold names the devices, by their extracted names:

    worst device at code 0: xdut.xcore.x13 at -38.2 mV
    worst device at code 5: xdut.xcore.x13 at -28.0 mV
    worst device at code 15: xdut.xcore.x1 at -45.3 mV

x1 is one half of the gate-stack source (xmgatebias) and x13 a half of the DC source's main device. When this attempt was first made, before the range sections, the worst figure was -36 mV at fast_hot and code 0 on the schematic and -45.5 mV at slow_cold and code 15 with the core extracted.
