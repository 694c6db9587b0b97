| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sense amp input offset with its output latch, sigma of the samples | at most 8 | 1.414 | mV | ss_0C_1v00 | 1.414 | 1.414 | met on the schematic |
| SAE at 50 % to the deciding output at 50 %, 40 mV either way, every sample | at most 6 | 6.5 | ns | ss_0C_1v00 sample 2 | 5.5 | 6.5 | missed on the schematic |
