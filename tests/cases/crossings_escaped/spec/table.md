| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gap to vdd - \|Vtp\| of the PMOS | at least 100 | 141.7 | ps | ff_cold_rc_low | 141.7 | 141.7 | met on the schematic |
