# Model settling after code steps

Written by `make model-settle` (`python3 -m model settle --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_settle.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core, the PTAT source, the gain cell and the DAC extracted.

The code steps through 1 to 15 and back to 0, 4 us a code. The output is settled once I3 stays within 1 % of the new Io, so the output within 2 % of Io.

| step | from | to | Io (uA) | largest output (uA) | settling (us) |
|---|---|---|---|---|---|
| 0 | 0 | 1 | 0.8852 | 0.2950 | 0.381 |
| 1 | 1 | 2 | 1.0328 | 0.2950 | 0.306 |
| 2 | 2 | 3 | 1.1804 | 0.2951 | 0.253 |
| 3 | 3 | 4 | 1.3278 | 0.2947 | 0.214 |
| 4 | 4 | 5 | 1.4755 | 0.2951 | 0.183 |
| 5 | 5 | 6 | 1.6228 | 0.2945 | 0.159 |
| 6 | 6 | 7 | 1.7702 | 0.2945 | 0.140 |
| 7 | 7 | 8 | 1.9167 | 0.2929 | 0.124 |
| 8 | 8 | 9 | 2.0640 | 0.2943 | 0.111 |
| 9 | 9 | 10 | 2.2112 | 0.2941 | 0.100 |
| 10 | 10 | 11 | 2.3584 | 0.2941 | 0.090 |
| 11 | 11 | 12 | 2.5054 | 0.2937 | 0.082 |
| 12 | 12 | 13 | 2.6526 | 0.2940 | 0.075 |
| 13 | 13 | 14 | 2.7997 | 0.2938 | 0.069 |
| 14 | 14 | 15 | 2.9468 | 0.2938 | 0.063 |
| 15 | 15 | 0 | 0.7377 | 4.4124 | 0.662 |
