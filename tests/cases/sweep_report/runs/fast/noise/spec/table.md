| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Noise at 85 C | at most 250 | 231 | uV | fast | 231 | 231 | met on the schematic |
| Noise margin | at most 225 | 231 | uV | fast | 231 | 231 | missed on the schematic |
