| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold margin | at least 200 | 512 | mV | hot | met on the schematic |
