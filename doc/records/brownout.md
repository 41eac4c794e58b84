| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which every output is below 10 %, above the band's top of 1.91 V | at least 1.95 | 1.5395 | V | fast_hot | 1.5395 | 2.7002 | missed on the schematic |
| Supply at which every output is below 10 %, above the band's top of 1.44 V | at least 1.48 | 1.5395 | V | fast_hot | 1.5395 | 2.7002 | met on the schematic |
| Largest output after the cut, in % of its running value | at most 1 | 0.17788 | % | fast_hot | 0.0092877 | 0.17788 | met on the schematic |
