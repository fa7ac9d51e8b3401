.subckt timephase vdd vss in out ibias code3 code2 code1 code0 range_low range_high

xdac vdd vss ibias code3 code2 code1 code0 ib1 ib2 isense bias_dac
xptat vdd vss iptat ipull ptat_source
xgain vdd vss ib1 ib2 iptat io isense ipull gain_cell
xcore vdd vss in out io range_low range_high allpass_core

.ends timephase
