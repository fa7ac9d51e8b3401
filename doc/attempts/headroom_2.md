# headroom, attempt 2

## Design

The committed core: the cascode replica PMOS at 0.3/0.5 um, the LV-cascoded 1:1 PMOS mirrors with 1/0.2 um cascodes, the bias and feed mirrors at 2/0.4 um and the direct mirror at 2/0.2 um. This is attempt 2 of the table in doc/design_notes.md, section "Attempts on unmet limits", and it is the design. When this attempt was first made the common-gate bias stack was a 32/0.4 um NMOS fed by a copy of Io. Since then the stack has been reworked for its margin at 1.14 V and 0 C (16 NMOS of 8/0.8 um fed by a copy of Io/2, section "Margins at 1.14 V"), which does not touch the mirrors where the row is missed. The run below was made on the design as committed with this record, with all four blocks extracted.

## Command

    signoff sim signoff/timephase.toml headroom --corner fast_hot,slow_cold,tt --samples 0

The testbench benches/headroom.py finds the operating point at codes 0, 5 and 15 and prints the smallest VDS - VDSAT of every MOS that is meant to saturate, against at least 50 mV at every corner.

## Result

The lines as printed:

    headroom fast_hot: margin_code0_mv=-34.566, margin_code5_mv=-10.466, margin_code15_mv=-21.336, margin_min_mv=-34.566
    headroom slow_cold: margin_code0_mv=-35.535, margin_code5_mv=-22.915, margin_code15_mv=-7.958, margin_min_mv=-35.535
    headroom tt: margin_code0_mv=-33.543, margin_code5_mv=-15.661, margin_code15_mv=6.081, margin_min_mv=-33.543
    row headroom, missed: -35.5353 mV (at least 50) at slow_cold; 3 values from -35.535 to -33.543, 3 outside

The testbench's log names the devices by their extracted names:

    slow_cold, worst device at code 0: xdut.xcore.x19 at -35.5 mV
    slow_cold, worst device at code 15: xdut.xcore.x4 at -8.0 mV
    fast_hot, worst device at code 0: xdut.xcore.x53 at -34.6 mV

x19 is the DC source's main device, x4 the follower bias's main device and x53 the main device on the direct mirror's diode side, all on the diode-side pattern that the design notes describe. Before the stack was reworked, the worst figure was -48.0 mV at slow_cold and code 15 on xmgatebias, the stack's source, with all four blocks extracted. When this attempt was first made, before the range sections, it was -36 mV at fast_hot and code 0 on the schematic and -45.5 mV at slow_cold and code 15 with the core extracted.
