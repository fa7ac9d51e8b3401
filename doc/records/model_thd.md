# Model THD against input amplitude

Written by `make model-thd` (`python3 -m model thd --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_thd.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core extracted.

The model's f_o at code 5 is 2.0038 MHz, and every sine runs there.

| amplitude (uA peak) | THD (%) | HD2 (%) | HD3 (%) |
|---|---|---|---|
| 0.05 | 0.870 | 0.870 | 0.005 |
| 0.10 | 1.740 | 1.740 | 0.021 |
| 0.20 | 3.479 | 3.478 | 0.083 |
| 0.30 | 5.217 | 5.213 | 0.186 |
| 0.50 | 8.685 | 8.670 | 0.513 |
| 0.70 | 12.139 | 12.098 | 0.996 |
| 1.00 | 17.273 | 17.155 | 1.988 |
