| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline dip | at most 150 | 161 | mV | cold sample 2 | 70.2 | 161 | missed on the schematic |
| Write data to read output | at most 2 |  | ns |  |  |  | not measured: 1 of 1 runs gave no value: at cold, ngspice: exit code 1 |
