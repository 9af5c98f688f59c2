| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bitline droop | at most 150 | 0 | mV | hot | 0 | 0 | met on the schematic |
