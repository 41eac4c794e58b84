| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which every output is below 10 %, above the top of the band | at least 0.04 | 0.099501 | V | fast_hot | 0.099501 | 0.099733 | met on the schematic |
| Largest output after the cut, in % of its running value | at most 1 | 0.17788 | % | fast_hot | 0.017904 | 0.17788 | met on the schematic |
