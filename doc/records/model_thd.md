# Model THD against input amplitude

Written by `make model-thd` (`python3 -m model thd --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_thd.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core, the PTAT source, the gain cell and the DAC extracted.

The model's f_o at code 5 is 2.0024 MHz, and every sine runs there.

| amplitude (uA peak) | THD (%) | HD2 (%) | HD3 (%) |
|---|---|---|---|
| 0.05 | 0.842 | 0.842 | 0.005 |
| 0.10 | 1.684 | 1.684 | 0.019 |
| 0.20 | 3.367 | 3.366 | 0.078 |
| 0.30 | 5.049 | 5.046 | 0.174 |
| 0.50 | 8.407 | 8.393 | 0.481 |
| 0.70 | 11.752 | 11.714 | 0.934 |
| 1.00 | 16.726 | 16.619 | 1.867 |
