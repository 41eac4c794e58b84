| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply at which every output is below 10 %, above the top of the band | at least 0.04 | 0.14779 | V | fast_hot | 0.14779 | 0.14804 | met on the schematic |
| Largest output after the cut, in % of its running value | at most 1 | 0.17665 | % | fast_hot | 0.018426 | 0.17665 | met on the schematic |
