# Model settling after code steps

Written by `make model-settle` (`python3 -m model settle --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_settle.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core, the PTAT source, the gain cell and the DAC extracted.

The code steps through 1 to 15 and back to 0, 4 us a code. The output is settled once I3 stays within 1 % of the new Io, so the output within 2 % of Io.

| step | from | to | Io (uA) | largest output (uA) | settling (us) |
|---|---|---|---|---|---|
| 0 | 0 | 1 | 0.8768 | 0.2922 | 0.380 |
| 1 | 1 | 2 | 1.0229 | 0.2921 | 0.306 |
| 2 | 2 | 3 | 1.1691 | 0.2923 | 0.253 |
| 3 | 3 | 4 | 1.3151 | 0.2919 | 0.214 |
| 4 | 4 | 5 | 1.4614 | 0.2923 | 0.183 |
| 5 | 5 | 6 | 1.6073 | 0.2916 | 0.159 |
| 6 | 6 | 7 | 1.7532 | 0.2916 | 0.140 |
| 7 | 7 | 8 | 1.8984 | 0.2901 | 0.124 |
| 8 | 8 | 9 | 2.0442 | 0.2915 | 0.111 |
| 9 | 9 | 10 | 2.1900 | 0.2913 | 0.100 |
| 10 | 10 | 11 | 2.3358 | 0.2913 | 0.090 |
| 11 | 11 | 12 | 2.4814 | 0.2909 | 0.082 |
| 12 | 12 | 13 | 2.6272 | 0.2912 | 0.075 |
| 13 | 13 | 14 | 2.7729 | 0.2910 | 0.069 |
| 14 | 14 | 15 | 2.9185 | 0.2910 | 0.063 |
| 15 | 15 | 0 | 0.7306 | 4.3701 | 0.661 |
