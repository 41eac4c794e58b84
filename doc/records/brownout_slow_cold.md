| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which every output is below 10 %, above the top of the band | at least 0.04 | 0.83947 | V | slow_cold | 0.83947 | 0.83958 | met on the schematic |
| Largest output after the cut, in % of its running value | at most 1 | 0.09026 | % | slow_cold | 0.009327 | 0.09026 | met on the schematic |
