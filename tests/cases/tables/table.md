| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR, 64-point record | at least 66 | 80.5 | dB | ss_hot | 80.5 | 101 | met extracted |
| model distance | at most 3 |  | dB |  |  |  | not measured |
| held output common-mode drift | at most 1 | 0.07 | mV | ff_hot | 0.01 | 0.07 | met extracted |
