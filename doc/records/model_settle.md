# Model settling after code steps

Written by `make model-settle` (`python3 -m model settle --parameters build/model_tt/spec/model/tt/timephase.par --output doc/records/model_settle.md`) from the real-number model, with the parameter file build/model_tt/spec/model/tt/timephase.par.
The parameter file was written by `signoff sim signoff/timephase.toml model --corner tt --samples 0` at tt, with the allpass core extracted.

The code steps through 1 to 15 and back to 0, 4 us a code. The output is settled once I3 stays within 1 % of the new Io, so the output within 2 % of Io.

| step | from | to | Io (uA) | largest output (uA) | settling (us) |
|---|---|---|---|---|---|
| 0 | 0 | 1 | 0.8525 | 0.2841 | 0.379 |
| 1 | 1 | 2 | 0.9946 | 0.2841 | 0.305 |
| 2 | 2 | 3 | 1.1368 | 0.2842 | 0.252 |
| 3 | 3 | 4 | 1.2788 | 0.2839 | 0.213 |
| 4 | 4 | 5 | 1.4210 | 0.2843 | 0.183 |
| 5 | 5 | 6 | 1.5629 | 0.2836 | 0.159 |
| 6 | 6 | 7 | 1.7048 | 0.2836 | 0.139 |
| 7 | 7 | 8 | 1.8460 | 0.2821 | 0.123 |
| 8 | 8 | 9 | 1.9878 | 0.2834 | 0.111 |
| 9 | 9 | 10 | 2.1296 | 0.2833 | 0.099 |
| 10 | 10 | 11 | 2.2714 | 0.2833 | 0.090 |
| 11 | 11 | 12 | 2.4129 | 0.2828 | 0.082 |
| 12 | 12 | 13 | 2.5547 | 0.2831 | 0.075 |
| 13 | 13 | 14 | 2.6963 | 0.2830 | 0.068 |
| 14 | 14 | 15 | 2.8380 | 0.2830 | 0.063 |
| 15 | 15 | 0 | 0.7104 | 4.2495 | 0.660 |
