| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which the hold releases the IP, rising | at most 3 | 2.8192 | V | sf temp=-40 | 1.6453 | 2.8192 | met on the schematic |
| Rising less falling threshold of the hold | at least 20, at most 50 | 29 | mV | fs temp=-40 | 29 | 38 | met on the schematic |
| Falling threshold of the hold less the top of the ringing band | at least 0 | 0.03475 | V | fs temp=125 | 0.03475 | 0.87275 | met on the schematic |
| Supply at which the hold releases the IP, rising, 27 C | at most 3 | 2.3668 | V | tt | 2.3668 | 2.3668 | met on the schematic |
| Rising less falling threshold of the hold, 27 C | at least 20, at most 50 | 34.5 | mV | tt | 34.5 | 34.5 | met on the schematic |
| Falling threshold of the hold less the top of the ringing band, 27 C | at least 0 | 0.60225 | V | tt | 0.60225 | 0.60225 | met on the schematic |
| pd level at which down rises, at most 0.7 vdd at 3.0 V | at most 2.1 | 1.9683 | V | fast_hot temp=-40 | 1.6182 | 1.9683 | met on the schematic |
| pd level at which down falls, at least 0.3 vdd at 3.6 V | at least 1.08 | 1.3128 | V | fs temp=125 | 1.3128 | 1.6073 | met on the schematic |
| Rising less falling threshold of the pd trigger | at least 0.25, at most 0.45 | 0.288 | V | ff_highres temp=125 | 0.288 | 0.3665 | met on the schematic |
