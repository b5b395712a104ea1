| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| both rails, locked at 3.0 GHz (transistors) | at most 70 | 47.22 | mW | tt | 47.22 | 47.22 | met |
| highest frequency reached by the bands (transistors) | at least 3.2 | 3.566 | GHz | slow
