| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hold static noise margin, mean minus 3 sigma, extracted cell | at least 150 | 140.5 | mV | ss_70C_0v80 | 140.5 | 140.5 | missed on the schematic |
| read static noise margin, read wordline low, mean minus 3 sigma, extracted cell | at least 150 | 351.66 | mV | ss_70C_0v80 | 351.66 | 351.66 | met on the schematic |
