# headroom, attempt 4

## Design

The committed core, with the direct mirror's input side changed so that its main device no longer shares one VSG with a cascode: the input node direct carries a plain PMOS diode of two 1/0.2 um halves (no cascode), and the copy keeps its LV cascode (xdirectcopy, a pmos_branch of 2/0.2 um with the shared cascode gate). The diode side then keeps VSD = VSG, about 160 mV above its VDSAT. The direct mirror held the worst margin in attempt 2 at fast_hot and code 0 on the schematic. The change, applied to cells/allpass_core.spice as committed with this record:

    xdirectdiode direct direct vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
    + as=0.34p ad=0.34p ps=2.68u pd=2.68u
    xdirectdiodeb direct direct vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
    + as=0.34p ad=0.34p ps=2.68u pd=2.68u
    xdirectcopy vdd direct cascode out pmos_branch wm=2u lm=0.2u

in place of `xdirect vdd direct out cascode pmos_mirror wm=2u lm=0.2u`.

## Command

    signoff sim signoff/timephase.toml headroom --schematic --corner fast_hot,slow_cold,tt --samples 0
    signoff sim signoff/allpass_core.toml core_ac --schematic --corner fast_hot,tt,slow_cold --samples 0 --at iscale=0.5,1,2

both on the schematic, the first on the whole circuit, the second on the core alone with its bias from the bench at the currents of codes 0, 5 and 15.

## Result

The headroom lines as printed:

    headroom fast_hot: margin_code0_mv=-34.545, margin_code5_mv=-14.413, margin_code15_mv=12.696, margin_min_mv=-34.545
    headroom slow_cold: margin_code0_mv=-33.124, margin_code5_mv=-21.581, margin_code15_mv=-9.348, margin_min_mv=-33.124
    headroom tt: margin_code0_mv=-31.228, margin_code5_mv=-15.701, margin_code15_mv=4.418, margin_min_mv=-31.228
    row headroom, missed on the schematic: -34.545 mV (at least 50) at fast_hot; 3 values from -34.545 to -31.228, 3 outside

The core-alone lines as printed:

    core_ac fast_hot iscale=0.5: ripple_max=0.5306, supply_ua_per_v=0.5306, io_ua=0.86018, fo_mhz=1.464, gain_error_db=2.1791, phase_2fo_deg=51.499
    core_ac fast_hot iscale=1.0: ripple_max=0.64402, supply_ua_per_v=0.64402, io_ua=1.7131, fo_mhz=2.7882, gain_error_db=1.962, phase_2fo_deg=51.004
    core_ac fast_hot iscale=2.0: ripple_max=0.79845, supply_ua_per_v=0.79845, io_ua=3.4166, fo_mhz=5.2863, gain_error_db=1.8922, phase_2fo_deg=50.197
    core_ac tt iscale=0.5: ripple_max=0.55437, supply_ua_per_v=0.55437, io_ua=0.71528, fo_mhz=1.3394, gain_error_db=2.5457, phase_2fo_deg=51.801
    core_ac tt iscale=1.0: ripple_max=0.6569, supply_ua_per_v=0.6569, io_ua=1.4266, fo_mhz=2.5853, gain_error_db=2.3666, phase_2fo_deg=51.337
    core_ac tt iscale=2.0: ripple_max=0.8083, supply_ua_per_v=0.8083, io_ua=2.847, fo_mhz=4.9402, gain_error_db=2.267, phase_2fo_deg=50.595
    core_ac slow_cold iscale=0.5: ripple_max=0.57819, supply_ua_per_v=0.57819, io_ua=0.64552, fo_mhz=1.2405, gain_error_db=3.0276, phase_2fo_deg=52.094
    core_ac slow_cold iscale=1.0: ripple_max=0.67335, supply_ua_per_v=0.67335, io_ua=1.2886, fo_mhz=2.4106, gain_error_db=2.8643, phase_2fo_deg=51.647
    core_ac slow_cold iscale=2.0: ripple_max=0.83094, supply_ua_per_v=0.83094, io_ua=2.5724, fo_mhz=4.6215, gain_error_db=2.768, phase_2fo_deg=50.914

The worst margin, -34.5 mV on the schematic, compares with -36 mV for attempt 2 on the schematic when that attempt was made and -45.3 mV for the committed design with the core extracted. It still missed 50 mV by 85 mV, since the other LV-cascoded mirrors and the gate-stack source keep their windows. The diode at VSD = VSG and the copy at a VSD near 0.2 V no longer carry the same current: the direct path's gain rose, the gain error reached 1.9 to 3.0 dB against 0.8 dB and f_o moved by about 28 %. The attempt was not kept.
