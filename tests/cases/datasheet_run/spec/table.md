| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Regulated level | at least -1.025, at most -0.975 | -0.99 | V | ss_m40_1v62 | -1.01 | -0.99 | met on the schematic |
| Ripple | at most 60 | 51 | mV | ff_85_1v98 | 22 | 51 | met on the schematic |
| Divider current | at most 2 | 1.9 | uA | ss_m40_1v62 | 1.3 | 1.9 | met on the schematic |
| Output current | at least 80 | 89 | uA | ss_m40_1v62 temp=85 | 89 | 93 | met on the schematic |
| Model level | at most 8 |  | mV |  |  |  | not measured |
