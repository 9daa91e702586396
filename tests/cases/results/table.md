| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
