| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| falling trip at the rail | at least 1.45, at most 1.55 | 1.5264 | V | ff_hot | 1.4962 | 1.5264 | met on the schematic |
| rail current | at most 20 | 21.5 | uA | tt | 21.5 | 21.5 | missed |
| box-method drift | at most 150 | 64.252 | ppm/C | ff_hot | 22.032 | 64.252 | met (stretch) |
| offset before calibration | no limit | -0.79 | mV | tt sample 1 | -5.8 | 8.7 | measured on the schematic (stretch) |
| modelled yield | at least 99.9 |  | % |  |  |  | not measured (stretch) |
| rail current | at most 20 | 9.1 | uA | tt | 9.1 | 9.1 | met |
