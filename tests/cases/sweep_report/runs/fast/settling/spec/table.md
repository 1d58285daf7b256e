| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Residue settling | at most 0.4 | 0.12 | mV | fast | 0.12 | 0.12 | met on the schematic |
