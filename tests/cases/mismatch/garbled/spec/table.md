| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input offset after trim | at most 1 | 0.3 | mV | tt sample 2 | 0.1 | 0.3 | met |
