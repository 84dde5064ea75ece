| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| falling trip at the rail | at least 1.45, at most 1.55 | 1.5264 | V | ff_hot | met |
