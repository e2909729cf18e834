| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 10 to 90 % of a 0.2 to 1.6 V input step into the load | at least 2 | 2.6441 | V/us | tt_27 | 2.6441 | 2.6441 | met on the schematic |
| 90 to 10 % of a 1.6 to 0.2 V input step into the load | at least 2 | 5.5644 | V/us | tt_27 | 5.5644 | 5.5644 | met on the schematic |
