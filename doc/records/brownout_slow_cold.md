| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which every output is below 10 %, above the top of the band | at least 0.04 | 0.79005 | V | slow_cold | 0.79005 | 0.79016 | met on the schematic |
| Largest output after the cut, in % of its running value | at most 1 | 0.090015 | % | slow_cold | 0.0092877 | 0.090015 | met on the schematic |
