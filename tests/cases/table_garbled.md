| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband edge against the corner-scaled reference ladder | at least -3, at most 3 | 0.73918 | % | ss_3v0_m40 |
