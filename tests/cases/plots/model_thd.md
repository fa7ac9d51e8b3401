# Model sweep

A short case of the record that make model-thd writes.

| amplitude (uA peak) | THD (%) |
|---|---|
| 0.05 | 1.0 |
| 0.1 | 2.0 |
| 1.0 | 20.0 |
