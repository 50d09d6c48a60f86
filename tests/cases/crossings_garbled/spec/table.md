| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Read access, clock to data out, after trim (whole macro, extracted column) | at most 3.5 | 2.1048 | ns | tt | 2.1048 | 2.1048 | met on the schematic |
| Read access | at most 3.5 | 2.1 | ns |
