| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1 when the transistor loop reaches and holds lock from preset codes and a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when the transistor loop reaches and holds lock from preset codes and a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| 1 when the transistor loop reaches and holds lock from preset codes and a phase error | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
