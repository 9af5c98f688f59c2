| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Write data to read output | at most 2 | 2.31 | ns | hot | 2.31 | 2.31 | missed on the schematic |
| Hold margin | at least 200 | 512 | mV | hot | 512 | 512 | met on the schematic |
| Bitline dip | at most 150 | 75.1 | mV | hot | 75.1 | 75.1 | met on the schematic |
