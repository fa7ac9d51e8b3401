# headroom, attempt 3

## Design

As attempt 2 (the committed core of its time, before the range sections), with the replica PMOS at 0.3/0.3 um, the cascodes of every mirror at 8/0.2 um in four fingers, and the direct mirror at L = 0.4 um. The shorter replica raises the cascode gate, and the wide cascodes lower their VDSAT, so that more of the diode side's VSG is left to the main devices.

## Command

The core alone with its bias from a bench current, on the schematic, at tt, slow_cold and fast_hot: the core testbench of its time, which drove the bias net with an ideal PTAT current in the way that benches/blocks/core_ac.sp now does, and read VDS - VDSAT of each MOS from the operating point. The exact command line of that run was not kept.

## Result

The printed lines of this run were not kept. The figures below are those recorded at the time in doc/design_notes.md, section "Attempts on unmet limits":

- worst margin +1 mV, on the core alone with a bench bias;
- supply ripple to out rose to 2.0 to 2.2 uA/V;
- the phase at 2 f_o at fast_hot fell to 50.0 deg.

The attempt spent half of the ripple margin and most of the phase margin for a project row and was reverted. Even here the margin stayed 49 mV short of the limit.
