| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| booster phase margin, core alone | at least 45 | 62.2 | deg | tt | 62.2 | 62.2 | met |
