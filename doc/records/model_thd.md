# Model THD against input amplitude

Written by `make model-thd` (`python3 -m model thd --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_thd.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core, the PTAT source, the gain cell and the DAC extracted.

The model's f_o at code 5 is 2.0026 MHz, and every sine runs there.

| amplitude (uA peak) | THD (%) | HD2 (%) | HD3 (%) |
|---|---|---|---|
| 0.05 | 0.831 | 0.831 | 0.005 |
| 0.10 | 1.662 | 1.662 | 0.019 |
| 0.20 | 3.324 | 3.323 | 0.076 |
| 0.30 | 4.985 | 4.982 | 0.170 |
| 0.50 | 8.300 | 8.286 | 0.469 |
| 0.70 | 11.602 | 11.566 | 0.911 |
| 1.00 | 16.515 | 16.412 | 1.823 |
