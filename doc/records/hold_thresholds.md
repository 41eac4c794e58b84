| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which the hold releases the IP, rising | at most 3 | 2.8192 | V | sf temp=-40 | 1.6453 | 2.8192 | met on the schematic |
| Rising less falling threshold of the hold | at least 20, at most 50 | 29 | mV | fs temp=-40 | 29 | 38 | met on the schematic |
| Falling threshold of the hold less the top of the ringing band | at least 0 | 0.03475 | V | fs temp=125 | 0.03475 | 0.87275 | met on the schematic |
| Supply at which the hold releases the IP, rising, 27 C | at most 3 | 2.3668 | V | tt | 2.3668 | 2.3668 | met on the schematic |
| Rising less falling threshold of the hold, 27 C | at least 20, at most 50 | 34.5 | mV | tt | 34.5 | 34.5 | met on the schematic |
| Falling threshold of the hold less the top of the ringing band, 27 C | at least 0 | 0.60225 | V | tt | 0.60225 | 0.60225 | met on the schematic |
